aaf1m settle check, transient after a supply ramp or a common-mode step

${header}
.include ${ota}
.include ${bias}
.include ${aaf1m}

* Gear integration, because the trapezoidal rule rings on the supply current's
* share through the ladder capacitors at half the step rate
.option method=gear

.param vstart=${vstart} ramp=${ramp} delay=${delay}
.param kick_n1=${kick_n1} kick_x2=${kick_x2} kick_n3=${kick_n3} kick_x4=${kick_x4} kick_out=${kick_out}
.include ${circuit}

.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
let idd_ua = -i(vsup)*1e6
let cm_n1_v = (v(xdut.n1p) + v(xdut.n1n))/2
let cm_x2_v = (v(xdut.x2p) + v(xdut.x2n))/2
let cm_n3_v = (v(xdut.n3p) + v(xdut.n3n))/2
let cm_x4_v = (v(xdut.x4p) + v(xdut.x4n))/2
let cm_out_v = (v(outp) + v(outn))/2
wrdata trace.txt idd_ua cm_n1_v cm_x2_v cm_n3_v cm_x4_v cm_out_v
.endc
.end
