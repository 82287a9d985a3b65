mirror_n current ratio as the OTA tail

* the input pair's eight fingers, gates at VDD/2, set the output voltage
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
xpair1 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair2 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair3 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair4 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair5 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair6 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair7 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
xpair8 vdd cm tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
vsense tail out 0
iin vdd in 5.6u
xdut in out 0 mirror_n

.control
op
let ratio_error_pct = (i(vsense)/5.6u - 1)*100
print ratio_error_pct
.endc

.end
