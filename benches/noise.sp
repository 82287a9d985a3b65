aaf1m integrated differential output noise from 1 kHz to 1 MHz

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
ep inp mid din 0 0.5
en inn mid din 0 -0.5
vdin din 0 dc 0 ac 1
xdut inp inn outp outn vdd 0 aaf1m
cloadp outp 0 50f
cloadn outn 0 50f

.control
noise v(outp, outn) vdin dec 20 1k 1meg
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms
.endc
.end
