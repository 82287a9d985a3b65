mirror_n input and output capacitance at 1 MHz

* 5.6 uA at the corner's bias current into in, output held at 0.4 V, near
* the common source of the input pair
* iac turns the input admittance into a voltage, so cin is read from 1/v(in);
* the second run drives the output alone
vsup vdd 0 {vdd}
iin vdd in {5.6u*iscale}
iac 0 in dc 0 ac {drive_in}
vout out 0 dc 0.4 ac {drive_out}
xdut in out 0 mirror_n
.param drive_in = 1
.param drive_out = 0

.control
ac lin 1 1meg 1meg
let cin_ff = imag(1/v(in))/(2*pi*1e6)*1e15
print cin_ff
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac lin 1 1meg 1meg
let cout_ff = imag(-i(vout))/(2*pi*1e6)*1e15
print cout_ff
.endc

.end
