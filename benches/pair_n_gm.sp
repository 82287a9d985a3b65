pair_n transconductance G and its mismatch between two pairs

* two pairs side by side, each with its own tail at the corner's bias current,
* inputs at VDD/2 with 1 V ac differential, drains held at VDD/2
* G is half the slope of Ia - Ib against the differential input
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vdiff dx 0 dc 0 ac 1
einp inp cm dx 0 0.5
einn inn cm dx 0 -0.5
voutp1 outp1 0 {vdd/2}
voutn1 outn1 0 {vdd/2}
itail1 tail1 0 {5.6u*iscale}
xdut1 inp inn outp1 outn1 tail1 0 pair_n
voutp2 outp2 0 {vdd/2}
voutn2 outn2 0 {vdd/2}
itail2 tail2 0 {5.6u*iscale}
xdut2 inp inn outp2 outn2 tail2 0 pair_n

.control
ac lin 1 1 1
let g1 = real(i(voutn1) - i(voutp1))/2
let g2 = real(i(voutn2) - i(voutp2))/2
let g_us = g1*1e6
let g_mismatch_pct = (g1/g2 - 1)*100
print g_us g_mismatch_pct
.endc

.end
