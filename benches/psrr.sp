aaf1m power-supply rejection at 10 kHz

* copy 1 gives the differential gain, copy 2 the gain from VDD to the
* differential output with its input held
vsup vdd 0 dc {vdd} ac 0
vsup2 vdd2 0 dc {vdd} ac 1
vmid mid 0 {vdd/2}
vmid2 mid2 0 {vdd/2}
ep inp mid din 0 0.5
en inn mid din 0 -0.5
vdin din 0 dc 0 ac 1
xdut1 inp inn outp1 outn1 vdd 0 aaf1m
xdut2 mid2 mid2 outp2 outn2 vdd2 0 aaf1m
cload1p outp1 0 50f
cload1n outn1 0 50f
cload2p outp2 0 50f
cload2n outn2 0 50f

.control
ac lin 1 10k 10k
let differential = abs(v(outp1) - v(outn1))
let supply = abs(v(outp2) - v(outn2))
let psrr_10khz_db = db(differential/supply)
print psrr_10khz_db
.endc
.end
