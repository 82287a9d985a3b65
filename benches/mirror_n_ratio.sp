mirror_n current ratio and output resistance as the OTA tail

* the eight fingers of the OTA's input pair (W 2.25, L 12, body on their
* common source), gates at VDD/2, set the output voltage
* the tail carries four bias currents, 5.172 uA at tt; copy 1 runs at the
* current that ngspice gives at this corner, with the resistor flat, and
* copy 2 at the current that silicon gives
* cbig holds the common source at ac ground, so the 1 Hz current through
* vsense1 is the output conductance alone
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
xpair1 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xpair2 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xpair3 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xpair4 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xpair5 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xpair6 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xpair7 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xpair8 vdd cm tail1 tail1 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
cbig tail1 0 1
vsense1 tail1 out1 dc 0 ac 1
iin1 vdd in1 {5.172u*iscale}
xdut1 in1 out1 0 mirror_n

xsilicon1 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xsilicon2 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xsilicon3 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xsilicon4 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xsilicon5 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xsilicon6 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xsilicon7 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
xsilicon8 vdd cm tail2 tail2 sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=12
vsense2 tail2 out2 0
iin2 vdd in2 {5.172u*iscale_si}
xdut2 in2 out2 0 mirror_n

.csparam iscale = {iscale}
.csparam iscale_si = {iscale_si}

.control
op
let ratio_error_pct = (i(vsense1)/(5.172u*iscale) - 1)*100
let ratio_error_si_pct = (i(vsense2)/(5.172u*iscale_si) - 1)*100
set current = $&i(vsense1)
let vout = v(out1)
print ratio_error_pct ratio_error_si_pct vout
ac lin 1 1 1
let rout_mohm = 1/abs(i(vsense1))/1e6
let va_v = rout_mohm*1e6*$current
print rout_mohm va_v
.endc

.end
