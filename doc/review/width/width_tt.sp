* device cells at tt with the finger width as drawn, doubled and halved
* written by make_deck.py in this folder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vsup vdd 0 3.3
vdrain d 0 1.65
iref_nmos_min vdd g_nmos_min 1.176e-06
xref_nmos_min g_nmos_min g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
v_nmos_min_drawn_f1 d d_nmos_min_drawn_f1 0
x_nmos_min_drawn_f1_0 d_nmos_min_drawn_f1 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
v_nmos_min_drawn_f4 d d_nmos_min_drawn_f4 0
x_nmos_min_drawn_f4_0 d_nmos_min_drawn_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
x_nmos_min_drawn_f4_1 d_nmos_min_drawn_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
x_nmos_min_drawn_f4_2 d_nmos_min_drawn_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
x_nmos_min_drawn_f4_3 d_nmos_min_drawn_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
v_nmos_min_doubled_f1 d d_nmos_min_doubled_f1 0
x_nmos_min_doubled_f1_0 d_nmos_min_doubled_f1 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
v_nmos_min_doubled_f4 d d_nmos_min_doubled_f4 0
x_nmos_min_doubled_f4_0 d_nmos_min_doubled_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
x_nmos_min_doubled_f4_1 d_nmos_min_doubled_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
x_nmos_min_doubled_f4_2 d_nmos_min_doubled_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
x_nmos_min_doubled_f4_3 d_nmos_min_doubled_f4 g_nmos_min 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
iref_nmos_large vdd g_nmos_large 1.75e-06
xref_nmos_large g_nmos_large g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=4.0
v_nmos_large_drawn_f1 d d_nmos_large_drawn_f1 0
x_nmos_large_drawn_f1_0 d_nmos_large_drawn_f1 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.0
v_nmos_large_drawn_f4 d d_nmos_large_drawn_f4 0
x_nmos_large_drawn_f4_0 d_nmos_large_drawn_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.0
x_nmos_large_drawn_f4_1 d_nmos_large_drawn_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.0
x_nmos_large_drawn_f4_2 d_nmos_large_drawn_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.0
x_nmos_large_drawn_f4_3 d_nmos_large_drawn_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.0
v_nmos_large_doubled_f1 d d_nmos_large_doubled_f1 0
x_nmos_large_doubled_f1_0 d_nmos_large_doubled_f1 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4.0
v_nmos_large_doubled_f4 d d_nmos_large_doubled_f4 0
x_nmos_large_doubled_f4_0 d_nmos_large_doubled_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4.0
x_nmos_large_doubled_f4_1 d_nmos_large_doubled_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4.0
x_nmos_large_doubled_f4_2 d_nmos_large_doubled_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4.0
x_nmos_large_doubled_f4_3 d_nmos_large_doubled_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4.0
v_nmos_large_halved_f1 d d_nmos_large_halved_f1 0
x_nmos_large_halved_f1_0 d_nmos_large_halved_f1 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4.0
v_nmos_large_halved_f4 d d_nmos_large_halved_f4 0
x_nmos_large_halved_f4_0 d_nmos_large_halved_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4.0
x_nmos_large_halved_f4_1 d_nmos_large_halved_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4.0
x_nmos_large_halved_f4_2 d_nmos_large_halved_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4.0
x_nmos_large_halved_f4_3 d_nmos_large_halved_f4 g_nmos_large 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4.0
iref_pmos_min g_pmos_min 0 1.176e-06
xref_pmos_min g_pmos_min g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
v_pmos_min_drawn_f1 d d_pmos_min_drawn_f1 0
x_pmos_min_drawn_f1_0 d_pmos_min_drawn_f1 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
v_pmos_min_drawn_f4 d d_pmos_min_drawn_f4 0
x_pmos_min_drawn_f4_0 d_pmos_min_drawn_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
x_pmos_min_drawn_f4_1 d_pmos_min_drawn_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
x_pmos_min_drawn_f4_2 d_pmos_min_drawn_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
x_pmos_min_drawn_f4_3 d_pmos_min_drawn_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
v_pmos_min_doubled_f1 d d_pmos_min_doubled_f1 0
x_pmos_min_doubled_f1_0 d_pmos_min_doubled_f1 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
v_pmos_min_doubled_f4 d d_pmos_min_doubled_f4 0
x_pmos_min_doubled_f4_0 d_pmos_min_doubled_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
x_pmos_min_doubled_f4_1 d_pmos_min_doubled_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
x_pmos_min_doubled_f4_2 d_pmos_min_doubled_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
x_pmos_min_doubled_f4_3 d_pmos_min_doubled_f4 g_pmos_min vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
iref_pmos_large g_pmos_large 0 1.75e-06
xref_pmos_large g_pmos_large g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=4.0
v_pmos_large_drawn_f1 d d_pmos_large_drawn_f1 0
x_pmos_large_drawn_f1_0 d_pmos_large_drawn_f1 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.0
v_pmos_large_drawn_f4 d d_pmos_large_drawn_f4 0
x_pmos_large_drawn_f4_0 d_pmos_large_drawn_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.0
x_pmos_large_drawn_f4_1 d_pmos_large_drawn_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.0
x_pmos_large_drawn_f4_2 d_pmos_large_drawn_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.0
x_pmos_large_drawn_f4_3 d_pmos_large_drawn_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.0
v_pmos_large_doubled_f1 d d_pmos_large_doubled_f1 0
x_pmos_large_doubled_f1_0 d_pmos_large_doubled_f1 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4.0
v_pmos_large_doubled_f4 d d_pmos_large_doubled_f4 0
x_pmos_large_doubled_f4_0 d_pmos_large_doubled_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4.0
x_pmos_large_doubled_f4_1 d_pmos_large_doubled_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4.0
x_pmos_large_doubled_f4_2 d_pmos_large_doubled_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4.0
x_pmos_large_doubled_f4_3 d_pmos_large_doubled_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4.0
v_pmos_large_halved_f1 d d_pmos_large_halved_f1 0
x_pmos_large_halved_f1_0 d_pmos_large_halved_f1 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4.0
v_pmos_large_halved_f4 d d_pmos_large_halved_f4 0
x_pmos_large_halved_f4_0 d_pmos_large_halved_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4.0
x_pmos_large_halved_f4_1 d_pmos_large_halved_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4.0
x_pmos_large_halved_f4_2 d_pmos_large_halved_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4.0
x_pmos_large_halved_f4_3 d_pmos_large_halved_f4 g_pmos_large vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4.0
.control
op
let id_nmos_min_drawn_f1 = abs(i(v_nmos_min_drawn_f1))*1e6
let id_nmos_min_drawn_f4 = abs(i(v_nmos_min_drawn_f4))*1e6
let id_nmos_min_doubled_f1 = abs(i(v_nmos_min_doubled_f1))*1e6
let id_nmos_min_doubled_f4 = abs(i(v_nmos_min_doubled_f4))*1e6
let id_nmos_large_drawn_f1 = abs(i(v_nmos_large_drawn_f1))*1e6
let id_nmos_large_drawn_f4 = abs(i(v_nmos_large_drawn_f4))*1e6
let id_nmos_large_doubled_f1 = abs(i(v_nmos_large_doubled_f1))*1e6
let id_nmos_large_doubled_f4 = abs(i(v_nmos_large_doubled_f4))*1e6
let id_nmos_large_halved_f1 = abs(i(v_nmos_large_halved_f1))*1e6
let id_nmos_large_halved_f4 = abs(i(v_nmos_large_halved_f4))*1e6
let id_pmos_min_drawn_f1 = abs(i(v_pmos_min_drawn_f1))*1e6
let id_pmos_min_drawn_f4 = abs(i(v_pmos_min_drawn_f4))*1e6
let id_pmos_min_doubled_f1 = abs(i(v_pmos_min_doubled_f1))*1e6
let id_pmos_min_doubled_f4 = abs(i(v_pmos_min_doubled_f4))*1e6
let id_pmos_large_drawn_f1 = abs(i(v_pmos_large_drawn_f1))*1e6
let id_pmos_large_drawn_f4 = abs(i(v_pmos_large_drawn_f4))*1e6
let id_pmos_large_doubled_f1 = abs(i(v_pmos_large_doubled_f1))*1e6
let id_pmos_large_doubled_f4 = abs(i(v_pmos_large_doubled_f4))*1e6
let id_pmos_large_halved_f1 = abs(i(v_pmos_large_halved_f1))*1e6
let id_pmos_large_halved_f4 = abs(i(v_pmos_large_halved_f4))*1e6
echo nmos_min_f1 drawn W=0.42 id_ua=$&id_nmos_min_drawn_f1
echo nmos_min_f4 drawn W=0.42 id_ua=$&id_nmos_min_drawn_f4
echo nmos_min_f1 doubled W=0.84 id_ua=$&id_nmos_min_doubled_f1
echo nmos_min_f4 doubled W=0.84 id_ua=$&id_nmos_min_doubled_f4
echo nmos_large_f1 drawn W=5 id_ua=$&id_nmos_large_drawn_f1
echo nmos_large_f4 drawn W=5 id_ua=$&id_nmos_large_drawn_f4
echo nmos_large_f1 doubled W=10 id_ua=$&id_nmos_large_doubled_f1
echo nmos_large_f4 doubled W=10 id_ua=$&id_nmos_large_doubled_f4
echo nmos_large_f1 halved W=2.5 id_ua=$&id_nmos_large_halved_f1
echo nmos_large_f4 halved W=2.5 id_ua=$&id_nmos_large_halved_f4
echo pmos_min_f1 drawn W=0.42 id_ua=$&id_pmos_min_drawn_f1
echo pmos_min_f4 drawn W=0.42 id_ua=$&id_pmos_min_drawn_f4
echo pmos_min_f1 doubled W=0.84 id_ua=$&id_pmos_min_doubled_f1
echo pmos_min_f4 doubled W=0.84 id_ua=$&id_pmos_min_doubled_f4
echo pmos_large_f1 drawn W=5 id_ua=$&id_pmos_large_drawn_f1
echo pmos_large_f4 drawn W=5 id_ua=$&id_pmos_large_drawn_f4
echo pmos_large_f1 doubled W=10 id_ua=$&id_pmos_large_doubled_f1
echo pmos_large_f4 doubled W=10 id_ua=$&id_pmos_large_doubled_f4
echo pmos_large_f1 halved W=2.5 id_ua=$&id_pmos_large_halved_f1
echo pmos_large_f4 halved W=2.5 id_ua=$&id_pmos_large_halved_f4
quit
.endc
.end
