* comparator: hysteretic NMOS pair, PMOS common-source stage and output buffer

.subckt comparator inp inn vbn out vdd vss

* input pair, 8 um2 each for 1.4 mV of VT sigma, wide for weak inversion so 50 mV switches the tail fully
xm1 a inp tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xm2 b inn tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* tail, 2x the bias diode for 20 uA
xm0 tail vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* diode loads, 4 um2 for matching
xm3 a a vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 b b vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled loads, 1.3x the diodes for about 10 mV of hysteresis
xm5 a b vdd vdd sg13_lv_pmos w=5.2u l=1u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
xm6 b a vdd vdd sg13_lv_pmos w=5.2u l=1u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u

* Output stage on node a, which falls as inp rises, so the strong PMOS edge
* makes the rising output and the 10 uA load only has to reset it.
xm7 c a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 c vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* buffer to the latch-bank stop input
xm9 d c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 d c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 out d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 out d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
