cascode_mirror_p current ratio and output resistance as the OTA load

* one load branch, output at VDD/2; copy 1 at the bias current that ngspice
* gives at this corner, copy 2 at the current that silicon gives
* the 1 Hz current through vout1 is the output conductance
vsup vdd 0 {vdd}
iin1 in1 0 {2.8u*iscale}
vout1 out1 0 dc {vdd/2} ac 1
xdut1 in1 out1 vdd cascode_mirror_p
iin2 in2 0 {2.8u*iscale_si}
vout2 out2 0 dc {vdd/2} ac 1
xdut2 in2 out2 vdd cascode_mirror_p
.csparam iscale = {iscale}
.csparam iscale_si = {iscale_si}

.control
op
let ratio_error_pct = (i(vout1)/(2.8u*iscale) - 1)*100
let ratio_error_si_pct = (i(vout2)/(2.8u*iscale_si) - 1)*100
print ratio_error_pct ratio_error_si_pct
ac lin 1 1 1
let rout_mohm = 1/abs(i(vout1))/1e6
let rout_si_mohm = 1/abs(i(vout2))/1e6
print rout_mohm rout_si_mohm
.endc

.end
