* c1 pair sizing sweep, tt 27 C, Id 2.55 uA, gate and drain at 1.5 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vg g 0 1.5
vd d 0 1.5
X4_0 d g s4_0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
I4_0 s4_0 0 2.55u
X4_1 d g s4_1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
I4_1 s4_1 0 2.55u
X4_2 d g s4_2 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4
I4_2 s4_2 0 2.55u
X4_3 d g s4_3 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
I4_3 s4_3 0 2.55u
X4_4 d g s4_4 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
I4_4 s4_4 0 2.55u
X4_5 d g s4_5 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
I4_5 s4_5 0 2.55u
X4_6 d g s4_6 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
I4_6 s4_6 0 2.55u
X4_7 d g s4_7 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
I4_7 s4_7 0 2.55u
X4_8 d g s4_8 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4
I4_8 s4_8 0 2.55u
X4_9 d g s4_9 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
I4_9 s4_9 0 2.55u
X4_10 d g s4_10 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4
I4_10 s4_10 0 2.55u
X4_11 d g s4_11 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
I4_11 s4_11 0 2.55u
X8_0 d g s8_0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
I8_0 s8_0 0 2.55u
X8_1 d g s8_1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
I8_1 s8_1 0 2.55u
X8_2 d g s8_2 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8
I8_2 s8_2 0 2.55u
X8_3 d g s8_3 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
I8_3 s8_3 0 2.55u
X8_4 d g s8_4 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
I8_4 s8_4 0 2.55u
X8_5 d g s8_5 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8
I8_5 s8_5 0 2.55u
X8_6 d g s8_6 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8
I8_6 s8_6 0 2.55u
X8_7 d g s8_7 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
I8_7 s8_7 0 2.55u
X8_8 d g s8_8 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8
I8_8 s8_8 0 2.55u
X8_9 d g s8_9 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8
I8_9 s8_9 0 2.55u
X8_10 d g s8_10 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8
I8_10 s8_10 0 2.55u
X8_11 d g s8_11 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=8
I8_11 s8_11 0 2.55u
.control
save all @m.x4_0.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_3.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_5.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_6.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_7.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_8.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_9.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_10.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4_11.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_0.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_3.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_5.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_6.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_7.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_8.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_9.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_10.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x8_11.msky130_fd_pr__nfet_g5v0d10v5[gm]
op
echo L=4 W=1 vs=$&v(s4_0) gm=$&@m.x4_0.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=2 vs=$&v(s4_1) gm=$&@m.x4_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=3 vs=$&v(s4_2) gm=$&@m.x4_2.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=4 vs=$&v(s4_3) gm=$&@m.x4_3.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=5 vs=$&v(s4_4) gm=$&@m.x4_4.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=6 vs=$&v(s4_5) gm=$&@m.x4_5.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=8 vs=$&v(s4_6) gm=$&@m.x4_6.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=10 vs=$&v(s4_7) gm=$&@m.x4_7.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=12 vs=$&v(s4_8) gm=$&@m.x4_8.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=16 vs=$&v(s4_9) gm=$&@m.x4_9.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=20 vs=$&v(s4_10) gm=$&@m.x4_10.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=4 W=24 vs=$&v(s4_11) gm=$&@m.x4_11.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=1 vs=$&v(s8_0) gm=$&@m.x8_0.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=2 vs=$&v(s8_1) gm=$&@m.x8_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=3 vs=$&v(s8_2) gm=$&@m.x8_2.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=4 vs=$&v(s8_3) gm=$&@m.x8_3.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=5 vs=$&v(s8_4) gm=$&@m.x8_4.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=6 vs=$&v(s8_5) gm=$&@m.x8_5.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=8 vs=$&v(s8_6) gm=$&@m.x8_6.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=10 vs=$&v(s8_7) gm=$&@m.x8_7.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=12 vs=$&v(s8_8) gm=$&@m.x8_8.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=16 vs=$&v(s8_9) gm=$&@m.x8_9.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=20 vs=$&v(s8_10) gm=$&@m.x8_10.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo L=8 W=24 vs=$&v(s8_11) gm=$&@m.x8_11.msky130_fd_pr__nfet_g5v0d10v5[gm]
quit
.endc
.end
