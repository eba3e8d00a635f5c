* latch_bank: sampling latches for one stop, with hit flag and late count sample

.subckt lb_inv a y vdd vss wn=0.4u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends lb_inv

.subckt lb_nand a b y vdd vss wn=0.6u wp=0.45u
xn1 y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.2u} ad={wn*0.34u} ps={wn+0.4u} pd={2*(wn+0.34u)}
xn2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.2u} ps={2*(wn+0.34u)} pd={wn+0.4u}
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends lb_nand

.subckt lb_nor a b y vdd vss wn=0.4u wp=1.2u
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.2u} ps={2*(wp+0.34u)} pd={wp+0.4u}
xp2 y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.2u} ad={wp*0.34u} ps={wp+0.4u} pd={2*(wp+0.34u)}
.ends lb_nor

.subckt latch_bank stop start t0 t1 t2 t3 t4 q0 q1 q2 f0 f1 f2 f3 f4 c0 c1 c2 l0 l1 l2 hit
+ cal ref_clk ref_en vdd vss

* stop selector, the comparator or a ref_clk edge that the logic passes in cal mode
* Every bank has its own copy, so the comparator and reference paths match in
* all three. Its two gates add about 2 LSB to the stop-to-clock path, which the
* decode's stamp offset takes out. The comparator's inverter sees one NAND
* input, 2.1 um of gate against the 4.2 um of the three gates it drove before.
xs0 cal caln vdd vss lb_inv wn=0.3u wp=0.45u
xs1 stop caln sela vdd vss lb_nand wn=1.2u wp=0.9u
xs2 ref_clk ref_en selb vdd vss lb_nand wn=1.2u wp=0.9u
xs3 sela selb sel vdd vss lb_nand wn=1.6u wp=2.4u

* Arm latch. While start is low it follows !sel, and once start is high it only
* sets, when sel is low. A stop still high from an earlier pulse as start rises
* leaves the bank disarmed until it falls, so its held level neither clocks the
* latches nor sets the flag. A stop that is low at start finds the bank armed
* already, with no start-to-arm delay.
xa1 sel armt arm vdd vss lb_nand
xa2 start arm armt vdd vss lb_nand
xa3 arm armb vdd vss lb_inv wn=0.3u wp=0.45u

* hit flag, set by an armed stop, cleared while start is low
xh0 sel arm gob vdd vss lb_nand
xh1 gob hitb seta vdd vss lb_nand
xh2 start seta hitb vdd vss lb_nand
xh3 hitb hit vdd vss lb_inv wn=0.3u wp=0.45u

* The clock is closed six gates after the flag sets, which leaves a clock pulse
* long enough for the latches at the slow corner. The last gate also closes it
* while the bank is disarmed.
xd1 hitb hd1 vdd vss lb_inv wn=0.2u wp=0.3u
xd2 hd1 hd2 vdd vss lb_inv wn=0.2u wp=0.3u
xd3 hd2 hd3 vdd vss lb_inv wn=0.2u wp=0.3u
xd4 hd3 hd4 vdd vss lb_inv wn=0.2u wp=0.3u
xd5 hd4 hd5 vdd vss lb_inv wn=0.2u wp=0.3u
xd6 hd5 armb holdb vdd vss lb_nor

* clock gate and driver, clk = sel & !hit & arm
* A NOR with stacked PMOS gave a 150 ps clock edge at tt, and the latches
* sampled a smeared phase. The NAND and a strong inverter give a sharp edge.
* Each latch loads clk with one small inverter, about 1.3 fF.
xg sel holdb clkb vdd vss lb_nand wn=1.2u wp=0.9u
xgd clkb clk vdd vss lb_inv wn=1.6u wp=3.2u

* late clock, four ring-like stages after clk, each with a tap-sized load
xk1 clk k1 vdd vss lb_inv wn=0.74u wp=1.12u
xk2 k1 k2 vdd vss lb_inv wn=0.74u wp=1.12u
xk3 k2 k3 vdd vss lb_inv wn=0.74u wp=1.12u
xk4 k3 clkl vdd vss lb_inv wn=1.2u wp=1.8u
xkt1 k1 k1x vdd vss lb_inv wn=0.3u wp=0.45u
xkt2 k2 k2x vdd vss lb_inv wn=0.3u wp=0.45u
xkt3 k3 k3x vdd vss lb_inv wn=0.3u wp=0.45u

* sampling latches
xf0 t0 clk f0 vdd vss latch
xf1 t1 clk f1 vdd vss latch
xf2 t2 clk f2 vdd vss latch
xf3 t3 clk f3 vdd vss latch
xf4 t4 clk f4 vdd vss latch
xc0 q0 clk c0 vdd vss latch
xc1 q1 clk c1 vdd vss latch
xc2 q2 clk c2 vdd vss latch
xl0 q0 clkl l0 vdd vss latch
xl1 q1 clkl l1 vdd vss latch
xl2 q2 clkl l2 vdd vss latch

* clock wires over eight and three latches, estimate
cwc clk vss 4f
cwl clkl vss 2f
.ends latch_bank
