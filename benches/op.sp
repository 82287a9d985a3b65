aaf1m supply current, bias block included

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
xdut mid mid outp outn vdd 0 aaf1m
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let idd_ua = -i(vsup)*1e6
let out_cm_mv = ((v(outp) + v(outn))/2 - v(xdut.vcm))*1e3
print idd_ua out_cm_mv
.endc
.end
