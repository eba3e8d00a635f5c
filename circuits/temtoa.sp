* temtoa: comparator bank and TDC, analog top level

.subckt temtoa vin vcm vset50 vset100 vset150 ibias start wrap
+ hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22
+ vdd vss
xbank vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd vss bank
xtdc start stop0 stop1 stop2 wrap
+ hit0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02
+ hit1 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12
+ hit2 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22
+ vdd vss tdc
.ends temtoa
