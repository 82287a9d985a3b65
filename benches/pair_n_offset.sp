pair_n input-referred offset

* tail 2 x 2.8 uA, inputs and drains at VDD/2
* bdiff closes a loop of about 3e4 that steers the differential input
* until both drain currents are equal
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
bdiff dm 0 v = 1e9*(i(voutp) - i(voutn))
einp inp cm dm 0 0.5
einn inn cm dm 0 -0.5
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
itail tail 0 5.6u
xdut inp inn outp outn tail 0 pair_n

.control
op
let offset_mv = v(dm)*1e3
print offset_mv
.endc

.end
