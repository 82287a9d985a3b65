.subckt mirror_n in out vss
XR1 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XR2 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XR3 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XR4 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XO1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XO2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XO3 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XO4 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XD1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XD2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
.ends mirror_n
