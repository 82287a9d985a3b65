pmos_min_f1 drain current at the OTA bias

* one finger of the cell's size at 1.4 uA per square sets the gate
vsup vdd 0 {vdd}
iref g 0 {1.4u*0.42/0.5}
xref g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
vdrain d 0 {vdd/2}
xdut d g vdd vdd pmos_min_f1

.control
op
let id_ua = abs(i(vdrain))*1e6
print id_ua
.endc

.end
