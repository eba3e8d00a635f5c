* ring: gated five-stage NAND ring oscillator with buffered taps

* tap buffer and dummy inverter
.subckt ring_inv a y vdd vss wn=1.0u wp=2.0u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends ring_inv

* Ring stage. Every stage is the same NAND so that the ten bins match, and all but
* the first have en tied high. en is static while the ring runs, so its NMOS is
* wide and its PMOS, which only holds p0 high at rest, is small.
.subckt ring_nand en fb y vdd vss
xn1 y fb mid vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.44p ad=0.748p ps=2.6u pd=5.08u
xn2 mid en vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 as=1.122p ad=0.66p ps=7.28u pd=3.7u
xp1 y fb vdd vdd sg13_lv_pmos w=2.75u l=0.13u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp2 y en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ring_nand

* non-inverting tap buffer
.subckt ring_tap p t vdd vss
x1 p pb vdd vss ring_inv wn=0.42u wp=0.8u
x2 pb t vdd vss ring_inv wn=1.22u wp=2.55u
.ends ring_tap

* copy of the prescaler's clock input (on t3), hung on the other taps
.subckt ring_dummy t vdd vss
x1 t tb vdd vss ring_inv wn=0.8u wp=0.8u
x2 tb tc vdd vss ring_inv wn=1.2u wp=2.4u
.ends ring_dummy

.subckt ring start t0 t1 t2 t3 t4 vdd vss

* ring
xg start p4 p0 vdd vss ring_nand
xi1 vdd p0 p1 vdd vss ring_nand
xi2 vdd p1 p2 vdd vss ring_nand
xi3 vdd p2 p3 vdd vss ring_nand
xi4 vdd p3 p4 vdd vss ring_nand

* taps
xt0 p0 t0 vdd vss ring_tap
xt1 p1 t1 vdd vss ring_tap
xt2 p2 t2 vdd vss ring_tap
xt3 p3 t3 vdd vss ring_tap
xt4 p4 t4 vdd vss ring_tap

xd0 t0 vdd vss ring_dummy
xd1 t1 vdd vss ring_dummy
xd2 t2 vdd vss ring_dummy
xd4 t4 vdd vss ring_dummy

* tap wires to the prescaler and the three banks, estimate (80 um of Metal2)
cw0 t0 vss 10f
cw1 t1 vss 10f
cw2 t2 vss 10f
cw3 t3 vss 10f
cw4 t4 vss 10f

* ring nodes, estimate
cp0 p0 vss 0.5f
cp1 p1 vss 0.5f
cp2 p2 vss 0.5f
cp3 p3 vss 0.5f
cp4 p4 vss 0.5f
.ends ring
