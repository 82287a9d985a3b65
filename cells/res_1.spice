.subckt res_1 a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
.ends res_1
