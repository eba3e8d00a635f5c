temtoa rest levels at the comparator gates against device leakage

.include ../circuits/bank.sp
.include ../circuits/slice.sp
.include ../circuits/level_net.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../circuits/latch.sp
.include ../circuits/latch_bank.sp

* supply and bench reference
vsupply vdd 0 {vdd}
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

* bias current with a finite output resistance
iref vdd ibias 10u
rref_out vdd ibias 10meg

* quiet envelope detector
vpulse vsrc 0 0
rsrc vsrc vin 50

xdut vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd 0 bank

* estimated wires and the latch banks as load
cws0 stop0 0 10f
cws1 stop1 0 10f
cws2 stop2 0 10f
xlb0 stop0 0 0 0 0 0 0 0 0 0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02 hit0 0 0 0 vdd 0 latch_bank
xlb1 stop1 0 0 0 0 0 0 0 0 0 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12 hit1 0 0 0 vdd 0 latch_bank
xlb2 stop2 0 0 0 0 0 0 0 0 0 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22 hit2 0 0 0 vdd 0 latch_bank

.control
set num_threads=1

* Each gate rests at its rhigh's far end, less the leakage of the gate and
* of the capacitor plate times the rhigh. Only the difference between the two
* inputs of one comparator moves its trip point.
op
let signal50 = (v(xdut.xs50.inp) - v(vset50))*1e6
let signal100 = (v(xdut.xs100.inp) - v(vset100))*1e6
let signal150 = (v(xdut.xs150.inp) - v(vset150))*1e6
let reference50 = (v(xdut.xs50.inn) - v(vcm))*1e6
let reference100 = (v(xdut.xs100.inn) - v(vcm))*1e6
let reference150 = (v(xdut.xs150.inn) - v(vcm))*1e6
let offset50 = signal50 - reference50
let offset100 = signal100 - reference100
let offset150 = signal150 - reference150
echo signal_shift_uv = $&signal50
echo signal_shift_uv = $&signal100
echo signal_shift_uv = $&signal150
echo reference_shift_uv = $&reference50
echo reference_shift_uv = $&reference100
echo reference_shift_uv = $&reference150
echo rest_offset_uv = $&offset50
echo rest_offset_uv = $&offset100
echo rest_offset_uv = $&offset150
.endc

.end
