* tdc: gated ring, prescaler and the three sampling-latch banks, digital supply

.subckt tdc start stop0 stop1 stop2 cal ref_clk ref_en0 ref_en1 ref_en2 wrap
+ hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22
+ vddd vssd
xring start t0 t1 t2 t3 t4 vddd vssd ring
xpre t3 start q0 q1 q2 wrap vddd vssd prescaler
xlb0 stop0 start t0 t1 t2 t3 t4 q0 q1 q2 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02 hit0
+ cal ref_clk ref_en0 vddd vssd latch_bank
xlb1 stop1 start t0 t1 t2 t3 t4 q0 q1 q2 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12 hit1
+ cal ref_clk ref_en1 vddd vssd latch_bank
xlb2 stop2 start t0 t1 t2 t3 t4 q0 q1 q2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22 hit2
+ cal ref_clk ref_en2 vddd vssd latch_bank
.ends tdc
