* latch: static master-slave flip-flop on the rising clock edge

.subckt latch_inv a y vdd vss wn=0.3u wp=0.45u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends latch_inv

* clocked inverter, drives y while en is high
.subckt latch_cinv a y en enb vdd vss wn=0.3u wp=0.45u
xn1 y en nm vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.2u} ad={wn*0.34u} ps={wn+0.4u} pd={2*(wn+0.34u)}
xn2 nm a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.2u} ps={2*(wn+0.34u)} pd={wn+0.4u}
xp1 y enb pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.2u} ad={wp*0.34u} ps={wp+0.4u} pd={2*(wp+0.34u)}
xp2 pm a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.2u} ps={2*(wp+0.34u)} pd={wp+0.4u}
.ends latch_cinv

.subckt latch d clk q vdd vss

* Local clock. The two extra inverters delay the master's cut by about the
* master's own d-to-m delay, so the latch samples d at its clock edge and not
* a stage before it.
xc3 clk ca vdd vss latch_inv wn=0.35u wp=0.55u
xc4 ca cb vdd vss latch_inv wn=0.35u wp=0.55u
xc1 cb clkb vdd vss latch_inv wn=0.5u wp=0.8u
xc2 clkb clkd vdd vss latch_inv wn=0.5u wp=0.8u

* Master, open while clk is low. The input stage's pull-up is cut by clkd and its
* pull-down by clkb, one inverter earlier, and the widths are set so that a rising
* and a falling d are sampled at the same instant (d is at most 1.4 fF).
xm1 d m clkb clkd vdd vss latch_cinv wn=0.35u wp=0.38u
xm2 m mn vdd vss latch_inv wn=0.2u wp=0.3u
xm3 mn m clkd clkb vdd vss latch_cinv wn=0.15u wp=0.22u

* slave, open while clk is high
xs1 mn s clkd clkb vdd vss latch_cinv wn=0.2u wp=0.3u
xs2 s sn vdd vss latch_inv wn=0.3u wp=0.45u
xs3 sn s clkb clkd vdd vss latch_cinv wn=0.2u wp=0.3u

xo s q vdd vss latch_inv wn=0.4u wp=0.6u
.ends latch
