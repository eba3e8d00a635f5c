temtoa comparator hysteresis, DC sweeps up and down of the 100 mV slice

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
vref100 ref100 0 0.65
rref100 ref100 vset100 1k
cref100 vset100 0 10p

* bias current with a finite output resistance
iref vdd ibias 10u
rref_out vdd ibias 10meg

* quiet envelope detector
vpulse vsrc 0 0
rsrc vsrc vin 50

xbias ibias vbn vdd 0 bias
xdut vin vset100 vcm vbn stop vdd 0 slice

* estimated wire and the latch bank as load
cws stop 0 10f
xlb stop 0 0 0 0 0 0 0 0 0 f0 f1 f2 f3 f4 c0 c1 c2 l0 l1 l2 hit 0 0 0 vdd 0 latch_bank

.csparam half={vdd/2}

.control
set num_threads=1

* Static trip points. In DC the rhigh holds inp at vset, so the rest level is
* swept through the gate. Each sweep starts 50 mV from vcm, outside the
* hysteresis, and every point starts from the last one, so the comparator
* keeps its state until it flips.
save vcm stop
dc vref100 0.70 0.80 0.1m
meas dc rising when v(stop)=$&half rise=1
meas dc cm_up find v(vcm) at=0.75
let up = (rising - cm_up)*1000
set up_mv = "$&up"

dc vref100 0.80 0.70 -0.1m
meas dc falling when v(stop)=$&half fall=1
meas dc cm_down find v(vcm) at=0.75
let down = (falling - cm_down)*1000
let width = $up_mv - down

echo trip_up_mv = $up_mv
echo trip_down_mv = $&down
echo width_mv = $&width
.endc

.end
