aaf1m f-3dB and output common mode under mismatch

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
ep inp mid din 0 0.5
en inn mid din 0 -0.5
vdin din 0 dc 0 ac 1
xdut inp inn outp outn vdd 0 aaf1m
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let vocm_offset_mv = ((v(outp) + v(outn))/2 - v(xdut.vcm))*1e3
print vocm_offset_mv
ac dec 100 10k 10meg
let gain = db(v(outp) - v(outn))
let relative = gain - gain[0] + 3
meas ac f3db_hz when relative = 0 fall=1
let f3db_mhz = f3db_hz/1e6
print f3db_mhz
.endc
.end
