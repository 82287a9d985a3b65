* f4 input pair intrinsic gain, tt 125 C, Id 1.69 / 0.85 x 2.55 uA
* written by make_decks.py in this folder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
vd d 0 1.5
vg g 0 1.5
X3_4 d g s3_4 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4
I3_4 s3_4 0 5.077e-06
X6_8 d g s6_8 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8
I6_8 s6_8 0 5.077e-06
.control
save all @m.x3_4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x3_4.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.x6_8.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x6_8.msky130_fd_pr__nfet_g5v0d10v5[gds]
op
echo f4_tt_125_rlow W/L=3/4 vs=$&v(s3_4) gm=$&@m.x3_4.msky130_fd_pr__nfet_g5v0d10v5[gm] gds=$&@m.x3_4.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo f4_tt_125_rlow W/L=6/8 vs=$&v(s6_8) gm=$&@m.x6_8.msky130_fd_pr__nfet_g5v0d10v5[gm] gds=$&@m.x6_8.msky130_fd_pr__nfet_g5v0d10v5[gds]
quit
.endc
.end
