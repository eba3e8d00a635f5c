* ring: gated NAND-inverter ring oscillator with buffered taps

* stage inverter, also used for the tap buffers and dummies
.subckt ring_inv a y vdd vss wn=1.0u wp=1.5u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends ring_inv

* gate NAND, start on the bottom device since it is static while the ring runs
.subckt ring_nand start fb y vdd vss wn=1.8u wp=1.7u
xn1 y fb mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.2u} ad={wn*0.34u} ps={wn+0.4u} pd={2*(wn+0.34u)}
xn2 mid start vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.2u} ps={2*(wn+0.34u)} pd={wn+0.4u}
xp1 y fb vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 y start vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends ring_nand

* non-inverting tap buffer
.subckt ring_tap p t vdd vss
x1 p pb vdd vss ring_inv wn=0.4u wp=0.6u
x2 pb t vdd vss ring_inv wn=1.6u wp=2.6u
.ends ring_tap

.subckt ring start t0 t1 t2 t3 t4 vdd vss

* ring
xg start p4 p0 vdd vss ring_nand
xi1 p0 p1 vdd vss ring_inv
xi2 p1 p2 vdd vss ring_inv
xi3 p2 p3 vdd vss ring_inv
xi4 p3 p4 vdd vss ring_inv

* taps
xt0 p0 t0 vdd vss ring_tap
xt1 p1 t1 vdd vss ring_tap
xt2 p2 t2 vdd vss ring_tap
xt3 p3 t3 vdd vss ring_tap
xt4 p4 t4 vdd vss ring_tap

* Dummy clock loads on t0..t3 copy the gate widths that the prescaler's three
* flip-flops hang on t4, so every tap carries the same load and the bins stay equal.
xd0 t0 d0 vdd vss ring_inv wn=5.4u wp=4.8u
xd1 t1 d1 vdd vss ring_inv wn=5.4u wp=4.8u
xd2 t2 d2 vdd vss ring_inv wn=5.4u wp=4.8u
xd3 t3 d3 vdd vss ring_inv wn=5.4u wp=4.8u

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
