thermal bench, bias block and the eleven OTAs of aaf1m

${header}
.include ${ota}
.include ${bias}

* every OTA takes its inputs at vcm, except gin at the front end's VDD/2 and
* gl, whose inputs carry the ac stimulus around vcm and whose outputs are
* shorted together, so the short carries G times the differential input
vsup vdd 0 {vdd}
vfe fe 0 {vdd/2}
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcm vdd 0 bias_thermal

vib ib1 ibgin 0
xgin fe fe gin_p gin_n vcm ibgin vdd 0 ota
xgs vcm vcm gs_p gs_n vcm ib2 vdd 0 ota
xg2a vcm vcm g2a_p g2a_n vcm ib3 vdd 0 ota
xg2b vcm vcm g2b_p g2b_n vcm ib4 vdd 0 ota
xg2c vcm vcm g2c_p g2c_n vcm ib5 vdd 0 ota
xg2d vcm vcm g2d_p g2d_n vcm ib6 vdd 0 ota
xg4a vcm vcm g4a_p g4a_n vcm ib7 vdd 0 ota
xg4b vcm vcm g4b_p g4b_n vcm ib8 vdd 0 ota
xg4c vcm vcm g4c_p g4c_n vcm ib9 vdd 0 ota
xg4d vcm vcm g4d_p g4d_n vcm ib10 vdd 0 ota

xgl gl_inp gl_inn gl_p gl_n vcm ib11 vdd 0 ota
egp gl_inp vcm dp 0 0.5
egn gl_inn vcm dp 0 -0.5
vdp dp 0 dc 0 ac 1
vshort gl_p gl_n 0

.control
op
let idd_ua = -i(vsup)*1e6
let ib_ua = i(vib)*1e6
let vcm_v = v(vcm)
let tail_gin_v = v(xgin.tail)
let tail_gs_v = v(xgs.tail)
let tail_g2a_v = v(xg2a.tail)
let tail_g2b_v = v(xg2b.tail)
let tail_g2c_v = v(xg2c.tail)
let tail_g2d_v = v(xg2d.tail)
let tail_g4a_v = v(xg4a.tail)
let tail_g4b_v = v(xg4b.tail)
let tail_g4c_v = v(xg4c.tail)
let tail_g4d_v = v(xg4d.tail)
let tail_gl_v = v(xgl.tail)
let gm_a1 = @m.xgl.xa1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_a2 = @m.xgl.xa2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_a3 = @m.xgl.xa3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_a4 = @m.xgl.xa4.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_side_us = (gm_a1 + gm_a2 + gm_a3 + gm_a4)*1e6
print idd_ua ib_ua vcm_v
print tail_gin_v tail_gs_v tail_g2a_v tail_g2b_v tail_g2c_v tail_g2d_v
print tail_g4a_v tail_g4b_v tail_g4c_v tail_g4d_v tail_gl_v
print gm_side_us

ac lin 1 1 1
let g_us = real(i(vshort))*1e6
print g_us

* gin again with its gates at 1.5 V, the front end's common mode at 3.0 V
alter vfe dc=1.5
op
let tail_gin_1v5_v = v(xgin.tail)
print tail_gin_1v5_v
.endc
.end
