.subckt ota5t inp inn out ibias vdd vss
* tail mirror, 4 fingers a device
XTR1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTR2 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTR3 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTR4 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTO1 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTO2 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTO3 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTO4 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTD1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XTD2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
* input pair, common centroid
XA1 x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XA2 x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XA3 x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XA4 x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB1 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB2 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB3 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XB4 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XPD1 tail tail tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XPD2 tail tail tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
* pmos load mirror
XLR1 x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLR2 x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLR3 x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLR4 x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLO1 out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLO2 out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLO3 out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLO4 out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLD1 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XLD2 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends ota5t
