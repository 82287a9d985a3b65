ota5t transconductance and DC gain

* copy 1 closes a DC loop from out to inn through 1 G and 1 F, so that its
* operating point settles while inn is at ac ground above a few mHz
* copy 2 sits at the same inputs with its output held at copy 1's level,
* so the ac current through vsense is G times the input
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib1 vdd ibias1 {5.6u*iscale}
vin1 inp1 cm dc 0 ac 1
xdut1 inp1 inn1 out1 ibias1 vdd 0 ota5t
rfb out1 inn1 1g
cfb inn1 0 1

ib2 vdd ibias2 {5.6u*iscale}
vin2 inp2 cm dc 0 ac 1
xdut2 inp2 inn1 out2 ibias2 vdd 0 ota5t
vsense out2 held 0
bheld held 0 v = v(inn1)

.csparam iscale = {iscale}

.control
op
let vout = v(out1)
print vout
ac lin 1 1 1
let gain_db = db(v(out1))
let g_us = abs(i(vsense))*1e6
print gain_db g_us
.endc

.end
