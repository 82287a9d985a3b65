ota G, G ro and port capacitances, biased by the bias block

* copy 1 holds both outputs at VDD/2, so the current out of outp for a unit
* differential input is G, and the current into inp at 1 MHz gives the
* differential input capacitance; G's phase there gives its lag as a delay
* copy 2 leaves its outputs open and closes each output to the opposite
* input through 1 G and 1 F, which sets the DC point and opens the loop at
* 1 Hz, so its differential gain there is G ro
* copy 3 drives its outputs differentially with the inputs at VDD/2, for the
* differential output capacitance
* the stimuli hang from an ideal mid, so that no test current reaches the bias
* block's vcm, which only the OTAs' own pins load
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcm vdd 0 bias
vspare4 ib4 0 1.0
vspare5 ib5 0 1.0
vspare6 ib6 0 1.0
vspare7 ib7 0 1.0
vspare8 ib8 0 1.0
vspare9 ib9 0 1.0
vspare10 ib10 0 1.0
vspare11 ib11 0 1.0

ep1 inp1d mid dp 0 0.5
en1 inn1 mid dp 0 -0.5
vip inp1d inp1 0
vdp dp 0 dc 0 ac 1
xdut1 inp1 inn1 outp1 outn1 vcm ib1 vdd 0 ota
vhp outp1 mid 0
vhn outn1 mid 0

xdut2 inp2 inn2 outp2 outn2 vcm ib2 vdd 0 ota
rfp outn2 inp2 1g
rfn outp2 inn2 1g
cfp inp2 sp2 1
cfn inn2 sn2 1
esp sp2 mid dp 0 0.5
esn sn2 mid dp 0 -0.5

xdut3 mid mid outp3 outn3 vcm ib3 vdd 0 ota
eop outp3d mid do 0 0.5
vop outp3d outp3 0
eon outn3 mid do 0 -0.5
vdo do 0 dc 0 ac 0

.control
op
let ib_ua = abs(i(vspare4))*1e6
print ib_ua
ac lin 1 1 1
let g_us = real(i(vhp) - i(vhn))/2*1e6
let g_ro = abs(v(outp2) - v(outn2))
print g_us g_ro
ac lin 1 1meg 1meg
let cin_ff = imag(i(vip))/(2*pi*1e6)*1e15
let g_delay_ns = tan(-ph((i(vhp) - i(vhn))/2))/(2*pi*1e6)*1e9
print cin_ff g_delay_ns
alter vdp ac = 0
alter vdo ac = 1
ac lin 1 1meg 1meg
let cout_ff = imag(i(vop))/(2*pi*1e6)*1e15
print cout_ff
.endc
.end
