aaf1m third harmonic at 100 kHz, 100 mVpp differential at the input

* five periods settle the filter, and the harmonics are taken by a discrete
* Fourier sum over the next ten
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsig sig 0 dc 0 sin(0 0.05 100k)
ep inp mid sig 0 0.5
en inn mid sig 0 -0.5
xdut inp inn outp outn vdd 0 aaf1m
cloadp outp 0 50f
cloadn outn 0 50f

.control
* 2000 points over ten whole periods, without the end point that repeats the first
tran 50n 149.95u 50u
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let phase1 = 2*pi*1e5*time
let phase3 = 3*phase1
let fundamental = sqrt(mean(vd*cos(phase1))^2 + mean(vd*sin(phase1))^2)*2
let third = sqrt(mean(vd*cos(phase3))^2 + mean(vd*sin(phase3))^2)*2
let hd3_db = db(third/fundamental)
let out_mvpp = 2*fundamental*1e3
print hd3_db out_mvpp
.endc
.end
