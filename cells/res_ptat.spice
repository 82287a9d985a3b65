.subckt res_ptat a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XR4 n3 b vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
.ends res_ptat
