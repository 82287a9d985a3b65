* c1 pair source voltage, ss -40 C, Id 0.66 x 2.55 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
vd d 0 1.5
vg1p5 g1p5 0 1.5
X1p5_3_4 d g1p5 s1p5_3_4 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4
I1p5_3_4 s1p5_3_4 0 1.683u
X1p5_6_8 d g1p5 s1p5_6_8 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8
I1p5_6_8 s1p5_6_8 0 1.683u
vg1p65 g1p65 0 1.65
X1p65_3_4 d g1p65 s1p65_3_4 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4
I1p65_3_4 s1p65_3_4 0 1.683u
X1p65_6_8 d g1p65 s1p65_6_8 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8
I1p65_6_8 s1p65_6_8 0 1.683u
vg1p8 g1p8 0 1.8
X1p8_3_4 d g1p8 s1p8_3_4 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4
I1p8_3_4 s1p8_3_4 0 1.683u
X1p8_6_8 d g1p8 s1p8_6_8 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8
I1p8_6_8 s1p8_6_8 0 1.683u
.control
save all @m.x1p5_3_4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1p5_6_8.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1p65_3_4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1p65_6_8.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1p8_3_4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1p8_6_8.msky130_fd_pr__nfet_g5v0d10v5[gm]
op
echo pair_ss_m40_silicon vg=1.5 W/L=3/4 vs=$&v(s1p5_3_4) gm=$&@m.x1p5_3_4.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo pair_ss_m40_silicon vg=1.5 W/L=6/8 vs=$&v(s1p5_6_8) gm=$&@m.x1p5_6_8.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo pair_ss_m40_silicon vg=1.65 W/L=3/4 vs=$&v(s1p65_3_4) gm=$&@m.x1p65_3_4.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo pair_ss_m40_silicon vg=1.65 W/L=6/8 vs=$&v(s1p65_6_8) gm=$&@m.x1p65_6_8.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo pair_ss_m40_silicon vg=1.8 W/L=3/4 vs=$&v(s1p8_3_4) gm=$&@m.x1p8_3_4.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo pair_ss_m40_silicon vg=1.8 W/L=6/8 vs=$&v(s1p8_6_8) gm=$&@m.x1p8_6_8.msky130_fd_pr__nfet_g5v0d10v5[gm]
quit
.endc
.end
