temtoa standby power, ring gated off

.include ../circuits/temtoa.sp
.include ../circuits/tdc.sp
.include ../circuits/bank.sp
.include ../circuits/slice.sp
.include ../circuits/level_net.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../circuits/ring.sp
.include ../circuits/prescaler.sp
.include ../circuits/latch.sp
.include ../circuits/latch_bank.sp

* supplies and bench reference
vsupplya vdda 0 {vdd}
vsupplyd vdd 0 {vdd}
vref_cm refcm 0 0.75
rref_cm refcm vcm 1k
cref_cm vcm 0 10p
vref50 ref50 0 0.70
rref50 ref50 vset50 1k
cref50 vset50 0 10p
vref100 ref100 0 0.65
rref100 ref100 vset100 1k
cref100 vset100 0 10p
vref150 ref150 0 0.60
rref150 ref150 vset150 1k
cref150 vset150 0 10p

* reference current comes from the same supply, so it is counted
iref vdda ibias 10u
rref_out vdda ibias 10meg

* quiet envelope detector and gated ring
vpulse vsrc 0 0
rsrc vsrc vin 50
vstart startsrc 0 0
rstart startsrc start 1k

xdut vin vcm vset50 vset100 vset150 ibias start 0 0 0 0 0 wrap
+ hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22
+ vdda 0 vdd 0 temtoa

* logic inputs as the next stage
xload wrap hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22 vdd logic_inputs

.subckt logic_inputs wrap hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22 vdd
xw wrap_n wrap vdd 0 sg13g2_inv_1
xh0 hit0_n hit0 vdd 0 sg13g2_inv_1
xh1 hit1_n hit1 vdd 0 sg13g2_inv_1
xh2 hit2_n hit2 vdd 0 sg13g2_inv_1
xa0 y00 f00 vdd 0 sg13g2_inv_1
xa1 y01 f01 vdd 0 sg13g2_inv_1
xa2 y02 f02 vdd 0 sg13g2_inv_1
xa3 y03 f03 vdd 0 sg13g2_inv_1
xa4 y04 f04 vdd 0 sg13g2_inv_1
xa5 y05 c00 vdd 0 sg13g2_inv_1
xa6 y06 c01 vdd 0 sg13g2_inv_1
xa7 y07 c02 vdd 0 sg13g2_inv_1
xa8 y08 l00 vdd 0 sg13g2_inv_1
xa9 y09 l01 vdd 0 sg13g2_inv_1
xa10 y10 l02 vdd 0 sg13g2_inv_1
xb0 y20 f10 vdd 0 sg13g2_inv_1
xb1 y21 f11 vdd 0 sg13g2_inv_1
xb2 y22 f12 vdd 0 sg13g2_inv_1
xb3 y23 f13 vdd 0 sg13g2_inv_1
xb4 y24 f14 vdd 0 sg13g2_inv_1
xb5 y25 c10 vdd 0 sg13g2_inv_1
xb6 y26 c11 vdd 0 sg13g2_inv_1
xb7 y27 c12 vdd 0 sg13g2_inv_1
xb8 y28 l10 vdd 0 sg13g2_inv_1
xb9 y29 l11 vdd 0 sg13g2_inv_1
xb10 y30 l12 vdd 0 sg13g2_inv_1
xc0 y40 f20 vdd 0 sg13g2_inv_1
xc1 y41 f21 vdd 0 sg13g2_inv_1
xc2 y42 f22 vdd 0 sg13g2_inv_1
xc3 y43 f23 vdd 0 sg13g2_inv_1
xc4 y44 f24 vdd 0 sg13g2_inv_1
xc5 y45 c20 vdd 0 sg13g2_inv_1
xc6 y46 c21 vdd 0 sg13g2_inv_1
xc7 y47 c22 vdd 0 sg13g2_inv_1
xc8 y48 l20 vdd 0 sg13g2_inv_1
xc9 y49 l21 vdd 0 sg13g2_inv_1
xc10 y50 l22 vdd 0 sg13g2_inv_1
.ends logic_inputs

* Idle current is taken from a transient, after the reference filters have settled.
.tran 0.5n 400n
.meas tran analog_current avg i(vsupplya) from=200n to=400n
.meas tran digital_current avg i(vsupplyd) from=200n to=400n
.meas tran power_uw param='-(analog_current + digital_current)*vdd*1e6'

.end
