.subckt nmos_min_f4 d g s b
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends nmos_min_f4
