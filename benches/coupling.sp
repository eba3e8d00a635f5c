temtoa coupling network, small-signal corner and attenuation

.include ../circuits/bank.sp
.include ../circuits/slice.sp
.include ../circuits/level_net.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp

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
iref vdd ibias 10u
rref_out vdd ibias 10meg

* envelope detector, 50 ohm
vpulse vsrc 0 dc 0 ac 1
rsrc vsrc vin 50

xdut vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd 0 bank

* each comparator drives one latch-bank clock input, here a kit inverter
xl0 stopb0 stop0 vdd 0 sg13g2_inv_1
xl1 stopb1 stop1 vdd 0 sg13g2_inv_1
xl2 stopb2 stop2 vdd 0 sg13g2_inv_1

.control
set num_threads=1
ac dec 40 10k 200g
let gain = mag(v(xdut.xs100.inp))
meas ac passband find gain at=10e6
let corner = passband*0.70711
meas ac f_low when gain=corner rise=1
meas ac f_high when gain=corner fall=1
let tau_ns = 1e9/(2*3.14159265*f_low)
let attenuation = passband
let pole_ps = 1e12/(2*3.14159265*f_high)
echo tau_ns = $&tau_ns
echo attenuation = $&attenuation
echo pole_ps = $&pole_ps
.endc

.end
