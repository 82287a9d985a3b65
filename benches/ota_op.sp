ota and bias block operating point

* copy 1 takes its inputs at vcm from the bias block, copy 2 at 1.5 V, where
* Gin's gates sit at 3.0 V; each OTA and the bias block have supplies of their own,
* and the OTA's current counts the bias current that the bias block hands it
vsup vdd 0 {vdd}
vbias vddb vdd 0
vota1 vdda vdd 0
vota2 vddc vdd 0
vgin gin 0 1.5
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcm vddb 0 bias
vspare3 ib3 0 1.0
vspare4 ib4 0 1.0
vspare5 ib5 0 1.0
vspare6 ib6 0 1.0
vspare7 ib7 0 1.0
vspare8 ib8 0 1.0
vspare9 ib9 0 1.0
vspare10 ib10 0 1.0
vspare11 ib11 0 1.0
xdut1 vcm vcm outp1 outn1 vcm ib1 vdda 0 ota
xdut2 gin gin outp2 outn2 vcm ib2 vddc 0 ota

.control
op
let tail_v = v(xdut1.tail)
let tail_gin_v = v(xdut2.tail)
let out_cm_mv = ((v(outp1) + v(outn1))/2 - v(vcm))*1e3
let ib_ua = abs(i(vspare3))*1e6
let idd_ua = -i(vota1)*1e6 + ib_ua
let bias_own_ua = -i(vbias)*1e6 - 11*ib_ua
let vcm_mv = (v(vcm) - {vdd}/2)*1e3
print tail_v tail_gin_v out_cm_mv idd_ua ib_ua bias_own_ua vcm_mv
.endc
.end
