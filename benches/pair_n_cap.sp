pair_n differential input and output capacitance at 1 MHz

* tail at the corner's bias current, inputs and drains at VDD/2
* the first run drives the inputs differentially with the drains at ac
* ground, the second the drains with the inputs at ac ground
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vinp inp cm dc 0 ac {0.5*drive_in}
vinn inn cm dc 0 ac {-0.5*drive_in}
voutp outp 0 dc {vdd/2} ac {0.5*drive_out}
voutn outn 0 dc {vdd/2} ac {-0.5*drive_out}
itail tail 0 {5.6u*iscale}
xdut inp inn outp outn tail 0 pair_n
.param drive_in = 1
.param drive_out = 0

.control
ac lin 1 1meg 1meg
let cin_diff_ff = imag(-i(vinp))/(2*pi*1e6)*1e15
print cin_diff_ff
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac lin 1 1meg 1meg
let cout_diff_ff = imag(-i(voutp))/(2*pi*1e6)*1e15
print cout_diff_ff
.endc

.end
