.subckt res_divider top mid bottom vss
XU1 top u1 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XU2 u1 u2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XU3 u2 u3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XU4 u3 u4 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XU5 u4 u5 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XU6 u5 u6 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XU7 u6 u7 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XU8 u7 mid vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL1 mid l1 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL2 l1 l2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL3 l2 l3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL4 l3 l4 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL5 l4 l5 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL6 l5 l6 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL7 l6 l7 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XL8 l7 bottom vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=30
XD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=30
.ends res_divider
