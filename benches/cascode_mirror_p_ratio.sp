cascode_mirror_p current ratio as the OTA load

* one load branch at 2.8 uA, output at the output common mode VDD/2
vsup vdd 0 {vdd}
iin in 0 2.8u
vout out 0 {vdd/2}
xdut in out vdd cascode_mirror_p

.control
op
let ratio_error_pct = (i(vout)/2.8u - 1)*100
print ratio_error_pct
.endc

.end
