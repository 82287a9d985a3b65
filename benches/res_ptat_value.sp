res_ptat resistance at the drop of the PTAT core

* n UT ln(K) of about 75 mV across the chain, b and the substrate at ground
vdrop a 0 0.075
xdut a 0 0 res_ptat

.control
op
let r_kohm = -0.075/i(vdrop)/1e3
print r_kohm
.endc

.end
