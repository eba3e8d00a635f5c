temtoa comparator offset and delay, one mismatch sample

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

* envelope detector, 50 ohm, 100 mV/ns up to 0.4 V
vpulse vsrc 0 pwl(0 0 0.5n 0 0.6n 5m 4.4n 0.395 4.5n 0.4)
rsrc vsrc vin 50

* estimated wire of vin across the three slices
cwin vin 0 30f

xdut vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd 0 bank

* estimated wires from the comparators to the latch banks
cws0 stop0 0 10f
cws1 stop1 0 10f
cws2 stop2 0 10f

* next stage: one latch bank a comparator, ring and prescaler quiet
xlb0 stop0 0 0 0 0 0 0 0 0 0 f00 f01 f02 f03 f04 c00 c01 c02 l00 l01 l02 hit0 0 0 0 vdd 0 latch_bank
xlb1 stop1 0 0 0 0 0 0 0 0 0 f10 f11 f12 f13 f14 c10 c11 c12 l10 l11 l12 hit1 0 0 0 vdd 0 latch_bank
xlb2 stop2 0 0 0 0 0 0 0 0 0 f20 f21 f22 f23 f24 c20 c21 c22 l20 l21 l22 hit2 0 0 0 vdd 0 latch_bank

.csparam half={vdd/2}

.control
set num_threads=1

* delay and attenuation on the ramp
* The attenuation is read between 25 and 45 mV of vin, before the first
* comparator fires, so every input still sees its resting load.
save vsrc vin stop1 xdut.xs50.inp xdut.xs100.inp xdut.xs150.inp
* A 10 ps step limit moved the delay by 0.03 ps against 2 ps, in half the time.
tran 2p 3.8n 0 10p
meas tran d100 trig v(vsrc) val=0.10 rise=1 targ v(stop1) val=$&half rise=1
meas tran vin_a find v(vin) at=0.8n
meas tran vin_b find v(vin) at=1.0n
meas tran p50_a find v(xdut.xs50.inp) at=0.8n
meas tran p50_b find v(xdut.xs50.inp) at=1.0n
meas tran p100_a find v(xdut.xs100.inp) at=0.8n
meas tran p100_b find v(xdut.xs100.inp) at=1.0n
meas tran p150_a find v(xdut.xs150.inp) at=0.8n
meas tran p150_b find v(xdut.xs150.inp) at=1.0n
let delay = d100*1e12
let k50 = (p50_b - p50_a)/(vin_b - vin_a)
let k100 = (p100_b - p100_a)/(vin_b - vin_a)
let k150 = (p150_b - p150_a)/(vin_b - vin_a)
set k50 = "$&k50"
set k100 = "$&k100"
set k150 = "$&k150"
echo delay_ps = $&delay

* Gate-referred trip from a slow sweep of each rest level. The coupling
* capacitor blocks DC, so each trip is referred to vin through the
* attenuation read above: vin fires at (threshold + trip)/k.
* A 0.4 mV step, a tenth of the offset rows' limit, moved the three sigmas
* by 0.009, 0.003 and 0.042 mV against 0.2 mV over the 30 samples at tt
* (design notes, CI time on the KLU solver).
save vcm stop0 stop1 stop2
dc vref50 0.72 0.79 0.4m
meas dc t50 when v(stop0)=$&half rise=1
meas dc cm50 find v(vcm) at=0.75
let offset50 = ((0.05 + t50 - cm50)/$k50 - 0.05)*1000
echo offset50_mv = $&offset50

dc vref100 0.72 0.79 0.4m
meas dc t100 when v(stop1)=$&half rise=1
meas dc cm100 find v(vcm) at=0.75
let offset100 = ((0.10 + t100 - cm100)/$k100 - 0.10)*1000
echo offset100_mv = $&offset100

dc vref150 0.72 0.79 0.4m
meas dc t150 when v(stop2)=$&half rise=1
meas dc cm150 find v(vcm) at=0.75
let offset150 = ((0.15 + t150 - cm150)/$k150 - 0.15)*1000
echo offset150_mv = $&offset150
.endc

.end
