.subckt pair_n_iso inp inn outp outn tail body vdd vss
XA1 outp inp tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XA2 outp inp tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XA3 outp inp tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XA4 outp inp tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB1 outn inn tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB2 outn inn tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB3 outn inn tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB4 outn inn tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XD1 tail tail tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XD2 tail tail tail body sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
.ends pair_n_iso
