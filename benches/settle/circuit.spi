* aaf1m as every settle deck drives it, with vstart, ramp, delay and the five
* kick currents set by the deck

* the supply ramps from vstart to vdd, and its dc value equals the start of
* the ramp, because ngspice takes the dc value for the operating point that
* precedes a transient
vsup vdd 0 dc {vstart} pwl(0 {vstart} {ramp} {vdd})

* the input sits at VDD/2 of the supply, the front end's common mode, and
* each output carries 50 fF to ground
emid mid 0 vdd 0 0.5
xdut mid mid outp outn vdd 0 aaf1m
cloadp outp 0 50f
cloadn outn 0 50f

* junction leakage in the sense that holds the core off
ileakn xdut.xbias.vn 0 1n
ileakp vdd xdut.xbias.vp 1n

* common-mode step, a charge of kick times 1 ns into both nets of a pair
ikick_n1p 0 xdut.n1p pulse(0 {kick_n1} {delay} 0.2n 0.2n 0.8n 1)
ikick_n1n 0 xdut.n1n pulse(0 {kick_n1} {delay} 0.2n 0.2n 0.8n 1)
ikick_x2p 0 xdut.x2p pulse(0 {kick_x2} {delay} 0.2n 0.2n 0.8n 1)
ikick_x2n 0 xdut.x2n pulse(0 {kick_x2} {delay} 0.2n 0.2n 0.8n 1)
ikick_n3p 0 xdut.n3p pulse(0 {kick_n3} {delay} 0.2n 0.2n 0.8n 1)
ikick_n3n 0 xdut.n3n pulse(0 {kick_n3} {delay} 0.2n 0.2n 0.8n 1)
ikick_x4p 0 xdut.x4p pulse(0 {kick_x4} {delay} 0.2n 0.2n 0.8n 1)
ikick_x4n 0 xdut.x4n pulse(0 {kick_x4} {delay} 0.2n 0.2n 0.8n 1)
ikick_outp 0 outp pulse(0 {kick_out} {delay} 0.2n 0.2n 0.8n 1)
ikick_outn 0 outn pulse(0 {kick_out} {delay} 0.2n 0.2n 0.8n 1)
