res_divider halves and ratio across the supply

* top at VDD, bottom and the substrate at ground, mid unloaded as at the CMFB gates
vtop top 0 {vdd}
xdut top mid 0 0 res_divider

.control
op
let current = -i(vtop)
let upper_kohm = (v(top) - v(mid))/current/1e3
let lower_kohm = v(mid)/current/1e3
let ratio_error_pct = (upper_kohm/lower_kohm - 1)*100
let vcm_error_mv = (v(mid) - v(top)/2)*1e3
print upper_kohm lower_kohm ratio_error_pct vcm_error_mv
.endc

.end
