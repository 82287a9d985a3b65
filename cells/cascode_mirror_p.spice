.subckt cascode_mirror_p in out vdd
XM1_1 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM1_2 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM1_3 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM1_4 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM2_1 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM2_2 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM2_3 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM2_4 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM3_1 in in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM3_2 in in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM3_3 in in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM3_4 in in a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM4_1 out in b vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM4_2 out in b vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM4_3 out in b vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XM4_4 out in b vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD1 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD2 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD3 a a a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD4 a a a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD5 a a a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD6 a a a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD7 b b b vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XD8 b b b vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
.ends cascode_mirror_p
