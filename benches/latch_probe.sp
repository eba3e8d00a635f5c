temtoa sampling latch probe, sampling instant of a moving input

.include ../circuits/latch.sp

.param tdel=0
.param tslope=20p

* supply
vsupply vdd 0 {vdd}

* Clock as in a latch bank: a gate edge into the bank's clock driver, eight
* latches on clk and its wire. It loads d = 0 at 0.3 ns, then the probed
* edge rises at 1 ns.
vclk clksrc 0 pwl(0 0 0.3n 0 0.33n {vdd} 0.6n {vdd} 0.63n 0 1n 0 1.03n {vdd})
xcd1 clksrc clkb vdd 0 probe_inv wn=1.2u wp=1.8u
xcd2 clkb clk vdd 0 probe_inv wn=1.6u wp=3.2u
cwc clk 0 4f

* Moving input from a tap-sized buffer. Its edge crosses mid-supply about
* tdel after the clock's. The buffer inverts, so d rises for polarity 1.
.param polarity=1
vd dsrc 0 pwl(0 {polarity*vdd} {0.98n + tdel} {polarity*vdd} {0.98n + tdel + tslope} {(1 - polarity)*vdd})
xdb dsrc d vdd 0 probe_inv wn=0.74u wp=1.12u

xprobe d clk q vdd 0 latch
xload1 0 clk l1 vdd 0 latch
xload2 0 clk l2 vdd 0 latch
xload3 0 clk l3 vdd 0 latch
xload4 0 clk l4 vdd 0 latch
xload5 0 clk l5 vdd 0 latch
xload6 0 clk l6 vdd 0 latch
xload7 0 clk l7 vdd 0 latch

* two more latches on d, as the other banks on a ring tap
xtap1 d clk t1 vdd 0 latch
xtap2 d clk t2 vdd 0 latch

.subckt probe_inv a y vdd vss wn=0.4u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends probe_inv

.csparam half={vdd/2}
.csparam supply={vdd}

.control
set num_threads=1
save clk d q

* Bisection on the input's arrival for each polarity, bounded by count. A
* captured d leaves q at the new level, d's level after its edge.
foreach pol 1 0
  alterparam polarity = $pol
  set early = -150e-12
  set late = 150e-12
  repeat 11
    let mid = ($early + $late)/2
    set middle = "$&mid"
    alterparam tdel = $middle
    reset
    tran 2p 1.6n
    meas tran qend find v(q) at=1.55n
    if $pol = 1
      let captured = qend gt half
    else
      let captured = qend lt half
    end
    if captured
      set early = $middle
    else
      set late = $middle
    end
  end

  * sampling instant, from d's crossing to the clock's
  let edge = ($early + $late)/2
  set edge_s = "$&edge"
  alterparam tdel = $edge_s
  reset
  tran 2p 1.6n
  meas tran clk_mid when v(clk)=half rise=2
  if $pol = 1
    meas tran d_mid when v(d)=half rise=1
  else
    meas tran d_mid when v(d)=half fall=1
  end
  let instant = (d_mid - clk_mid)*1e12
  set instant_$pol = "$&instant"

  * 50 ps early: captured, clock-to-q and the final level
  let before = $edge_s - 50e-12
  set before_s = "$&before"
  alterparam tdel = $before_s
  reset
  tran 2p 1.6n
  meas tran clk_at when v(clk)=half rise=2
  meas tran q_end find v(q) at=1.55n
  if $pol = 1
    meas tran q_at when v(q)=half rise=1
    let rail = supply - q_end
  else
    meas tran q_at when v(q)=half fall=1
    let rail = q_end
  end
  let clk_to_q = (q_at - clk_at)*1e12
  set clk_to_q_$pol = "$&clk_to_q"
  set rail_early_$pol = "$&rail"

  * 50 ps late: the old level kept
  let after = $edge_s + 50e-12
  set after_s = "$&after"
  alterparam tdel = $after_s
  reset
  tran 2p 1.6n
  meas tran q_keep find v(q) at=1.55n
  if $pol = 1
    let rail = q_keep
  else
    let rail = supply - q_keep
  end
  set rail_late_$pol = "$&rail"
end

echo sample_rise_ps = $instant_1
echo sample_fall_ps = $instant_0
let skew = abs($instant_1 - $instant_0)
echo sample_skew_ps = $&skew
echo clk_to_q_ps = $clk_to_q_1
echo clk_to_q_ps = $clk_to_q_0
echo rail_error_v = $rail_early_1
echo rail_error_v = $rail_early_0
echo rail_error_v = $rail_late_1
echo rail_error_v = $rail_late_0
.endc

.end
