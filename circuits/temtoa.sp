* temtoa: comparator bank on the analog supply, TDC on the digital supply

.subckt temtoa vin vcm vset50 vset100 vset150 ibias start cal ref_clk ref_en0 ref_en1 ref_en2 wrap
+ hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22
+ vdda vssa vddd vssd
xbank vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdda vssa bank
xtdc start stop0 stop1 stop2 cal ref_clk ref_en0 ref_en1 ref_en2 wrap
+ hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22
+ vddd vssd tdc

* estimated wires, as in the delay bench: vin across the three slices, and
* each comparator to its latch bank
cwin vin vssa 30f
cws0 stop0 vssd 10f
cws1 stop1 vssd 10f
cws2 stop2 vssd 10f

* on-chip decoupling
* 10 pF on the digital domain and 5 pF on the analog one (82 and 58 um square
* of cmim). With 1 nH of package they resonate near 1.6 and 2.2 GHz, below the
* ring's 2.9 GHz at tt, so the ring's spikes are carried by the decap.
xdcd vddd vssd cap_cmim w=82u l=82u
xdca vdda vssa cap_cmim w=58u l=58u
.ends temtoa
