* comparator: hysteretic NMOS pair, PMOS common-source stage and output buffer

.subckt comparator inp inn vbn out vdd vss

* input pair
* 16 x 0.5 um (8 um2) for 1.4 mV of VT sigma, near weak inversion for gm.
* At slow_cold the conducting side rests at only 50 mV of VDS, but both sides
* are back in saturation around the trip point, where the delay is made.
xm1 a inp tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm2 b inn tail vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* tail, 4x the bias diode for 40 uA
xm0 tail vbn vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* PMOS loads
* Wide for a low VSG. With 2 um diodes the pair kept only 0.12 V of VDS at
* balance at slow, and its output conductance cancelled the cross-coupled
* gain. Short L keeps the capacitance on a and b, which sets the delay, small.
xm3 a a vdd vdd sg13_lv_pmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4 b b vdd vdd sg13_lv_pmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cross-coupled loads, 1.7x the diodes for 16 to 20 mV of hysteresis
xm5 a b vdd vdd sg13_lv_pmos w=5.1u l=0.25u ng=1 as=1.734p ad=1.734p ps=10.88u pd=10.88u
xm6 b a vdd vdd sg13_lv_pmos w=5.1u l=0.25u ng=1 as=1.734p ad=1.734p ps=10.88u pd=10.88u

* Output stage on node a, which falls as inp rises, so the PMOS makes the
* rising edge. The load is only 0.5x the bias (5 uA), so c rises as soon as
* a is one PMOS threshold below vdd, and it draws nothing at rest.
xm7 c a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8 c vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer to the latch-bank stop input
* The first inverter has the stronger NMOS, so it switches early on the slow
* rising edge of c.
xm9 d c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 d c vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xm11 out d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 out d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends comparator
