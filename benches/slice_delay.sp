temtoa drawn slice delay at its 100 mV threshold, 100 mV/ns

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
vref100 ref100 0 0.65
rref100 ref100 vset 1k
cref100 vset 0 10p

* bias current with a finite output resistance
iref vdd ibias 10u
rref_out vdd ibias 10meg
xbias ibias vbn vdd 0 bias

* envelope detector, 50 ohm, 100 mV/ns from 0 V to 0.4 V
vpulse vsrc 0 pwl(0 0 5n 0 5.1n 5m 8.9n 0.395 9n 0.4)
rsrc vsrc vin 50

* this slice's share of the vin wire
cwin vin 0 10f

xnet vin vset vcm inp inn 0 level_net
xcmp inp inn vbn stop vdd 0 comparator

* wire estimate to the latch bank, and the bank itself with ring and prescaler quiet
cws stop 0 10f
xlb stop 0 0 0 0 0 0 0 0 0 f0 f1 f2 f3 f4 c0 c1 c2 l0 l1 l2 hit 0 0 0 vdd 0 latch_bank

.option rshunt=1e12
.csparam half={vdd/2}

.control
set num_threads=1
save vsrc stop
tran 2p 12n
meas tran d100 trig v(vsrc) val=0.10 rise=1 targ v(stop) val=$&half rise=1
let delay = d100*1e9
echo delay_ns = $&delay
.endc

.end
