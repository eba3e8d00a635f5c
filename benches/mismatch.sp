temtoa probe
.include ../circuits/bias.sp
vsupply vdd 0 {vdd}
iref vdd ibias 10u
xb ibias vbn vdd 0 bias
.control
set num_threads=1
op
let x = v(vbn)
echo offset50_mv = $&x
echo offset100_mv = $&x
echo offset150_mv = $&x
echo delay_ps = $&x
.endc
.end
