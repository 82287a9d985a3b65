ota input-referred noise from 1 kHz to 1 MHz, flicker included

* the outputs are held at VDD/2, and bout carries the differential current
* that a short between them would take, so the noise referred to vdp is the
* OTA's input-referred noise
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcm vdd 0 bias
vspare2 ib2 0 1.0
vspare3 ib3 0 1.0
vspare4 ib4 0 1.0
vspare5 ib5 0 1.0
vspare6 ib6 0 1.0
vspare7 ib7 0 1.0
vspare8 ib8 0 1.0
vspare9 ib9 0 1.0
vspare10 ib10 0 1.0
vspare11 ib11 0 1.0
ep inp mid dp 0 0.5
en inn mid dp 0 -0.5
vdp dp 0 dc 0 ac 1
xdut inp inn outp outn vcm ib1 vdd 0 ota
vhp outp mid 0
vhn outn mid 0
bout no 0 v = (i(vhp) - i(vhn))/2*1e6
rout no 0 1g

.control
noise v(no) vdp dec 20 1k 1meg
setplot noise1
let density_1k_nv = inoise_spectrum[0]*1e9
let density_100k_nv = inoise_spectrum[40]*1e9
let density_1meg_nv = inoise_spectrum[60]*1e9
print density_1k_nv density_100k_nv density_1meg_nv
setplot noise2
let noise_nv = inoise_total/sqrt(1e6 - 1e3)*1e9
print noise_nv
.endc
.end
