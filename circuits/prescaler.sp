* prescaler: synchronous Gray divide-by-8 of the ring tap t3

* TSPC flip-flop on the rising clock, asynchronous reset to q = 0
.subckt pre_dff d ck rstb qb q vdd vss
xm1 a d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.16p ps=2.28u pd=1.2u
xm2 x ck a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.16p ad=0.272p ps=1.2u pd=2.28u
xm3 x d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm4 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm5 y x b vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.24p ad=0.408p ps=1.6u pd=3.08u
xm6 b ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.24p ps=3.08u pd=1.6u
xm7 qb y vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 qb ck c vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.2p ad=0.34p ps=1.4u pd=2.68u
xm9 c y vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.2p ps=2.68u pd=1.4u

* Reset pulls qb high. The clock is held low during reset, which precharges y
* and cuts qb's pull-down, so y needs no reset device, and one would fight the
* precharge while the ring is gated off.
xr2 qb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output and keeper
xo1 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xo2 q qb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xk1 qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends pre_dff

.subckt pre_inv a y vdd vss wn=0.4u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pre_inv

.subckt pre_nand a b y vdd vss
xn1 y a mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.16p ad=0.272p ps=1.2u pd=2.28u
xn2 mid b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.16p ps=2.28u pd=1.2u
xp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pre_nand

.subckt pre_nor a b y vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn2 y b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp1 mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.24p ps=3.08u pd=1.6u
xp2 y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.24p ad=0.408p ps=1.6u pd=3.08u
.ends pre_nor

* transmission gate, conducts while s is high
.subckt pre_tg a y s sb vdd vss
xn a s y vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp a sb y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pre_tg

* Clock gate, y = !(a & en). The a pair matches the first inverter of the tap
* dummies. en is static while the ring runs, so its NMOS is wide and its PMOS small.
.subckt pre_ckgate a en y vdd vss
xn1 y a mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.16p ad=0.272p ps=1.2u pd=2.28u
xn2 mid en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.48p ps=5.48u pd=2.8u
xp1 y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp2 y en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pre_ckgate

.subckt prescaler clk rstb q0 q1 q2 wrap vdd vss

* Clock buffer, gated by start. The ring still runs for a stage or two after
* start falls, and a clock edge during reset would leave a wrong count.
xc1 clk rstb clkb vdd vss pre_ckgate
xc2 clkb ck vdd vss pre_inv wn=1.2u wp=2.4u

* state
xf0 d0 ck rstb s0b s0 vdd vss pre_dff
xf1 d1 ck rstb s1b s1 vdd vss pre_dff
xf2 d2 ck rstb s2b s2 vdd vss pre_dff

* next state: with a = s1 & !s0 and b = s1 | s0, d1 = s2 ? a : b and d2 = s2 ? b : a
xa s1b s0 a vdd vss pre_nor
xb s1b s0b b vdd vss pre_nand
xm1a a d1 s2 s2b vdd vss pre_tg
xm1b b d1 s2b s2 vdd vss pre_tg
xm2a b d2 s2 s2b vdd vss pre_tg
xm2b a d2 s2b s2 vdd vss pre_tg
xm0a s1 d0 s2 s2b vdd vss pre_tg
xm0b s1c d0 s2b s2 vdd vss pre_tg

* xm0b passes s1 inverted again, not s1b. Through the pass gate s1b would also
* carry d0 in counts 0 to 3, and q1 would rise later than it falls.
xs1 s1 s1c vdd vss pre_inv

* outputs to the banks and the logic
xq0 s0b q0 vdd vss pre_inv wn=1.2u wp=1.2u
xq1 s1b q1 vdd vss pre_inv wn=1.2u wp=1.2u
xq2 s2b q2 vdd vss pre_inv wn=1.2u wp=1.2u
xw s2b wrap vdd vss pre_inv wn=0.4u wp=0.6u

* Dummy gates bring s0b and s1b to the gate load of s2b (six pass-gate devices and
* the wrap buffer), so that the three bits move equally late after the clock.
* Unequal loads had spread the bits' delays over 1.0 to 1.3 stages at slow.
xl0 s0b l0 vdd vss pre_inv wn=0.8u wp=1.8u
xl1 s1b l1 vdd vss pre_inv wn=0.4u wp=0.6u

* q wires to the three banks, estimate (80 um of Metal2)
cw0 q0 vss 10f
cw1 q1 vss 10f
cw2 q2 vss 10f
.ends prescaler
