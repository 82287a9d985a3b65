.subckt nmos_large_f1 d g s b
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
.ends nmos_large_f1
