mirror_n current ratio and output resistance as the OTA tail

* eight fingers of the input pair, gates at VDD/2, set the output voltage
* copy 1 runs at the bias current that ngspice gives at this corner, with the
* resistor flat, and copy 2 at the current that silicon gives
* cbig holds the common source at ac ground, so the 1 Hz current through
* vsense1 is the output conductance alone
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
xpair1 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair2 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair3 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair4 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair5 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair6 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair7 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair8 vdd cm tail1 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
cbig tail1 0 1
vsense1 tail1 out1 dc 0 ac 1
iin1 vdd in1 {5.6u*iscale}
xdut1 in1 out1 0 mirror_n

xsilicon1 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xsilicon2 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xsilicon3 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xsilicon4 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xsilicon5 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xsilicon6 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xsilicon7 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xsilicon8 vdd cm tail2 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
vsense2 tail2 out2 0
iin2 vdd in2 {5.6u*iscale_si}
xdut2 in2 out2 0 mirror_n

.csparam iscale = {iscale}
.csparam iscale_si = {iscale_si}

.control
op
let ratio_error_pct = (i(vsense1)/(5.6u*iscale) - 1)*100
let ratio_error_si_pct = (i(vsense2)/(5.6u*iscale_si) - 1)*100
set current = $&i(vsense1)
let vout = v(out1)
print ratio_error_pct ratio_error_si_pct vout
ac lin 1 1 1
let rout_mohm = 1/abs(i(vsense1))/1e6
let va_v = rout_mohm*1e6*$current
print rout_mohm va_v
.endc

.end
