* c3 res_xhigh_po 0.35 x 20 um, tt 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
v1 a 0 1
X1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
.control
op
let r_kohm = 1/(-i(v1))/1000
echo res tt 125 r_kohm=$&r_kohm
quit
.endc
.end
