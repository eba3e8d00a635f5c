# temtoa datasheet

temtoa stamps the rising edge of an envelope-detected UWB pulse at 50, 100
and 150 mV. Three continuous-time comparators fire at those levels, one gated
ring-oscillator TDC counts from start to each comparator edge in ring stages,
and a Gauss-Newton fit of A·(1 − exp(−2πB(t − ttoa))) to the three stamps
recovers the arrival time. The circuit uses sg13_lv devices of IHP SG13G2 on
an analog and a digital supply, each 1.08 to 1.32 V, from −40 to 85 °C.

Each comparator sees the pulse through a 1 pF cap_cmim, and a 1.2 MΩ rhigh
rests its signal input at VCM minus its threshold while its reference input
rests at VCM. All three comparators therefore fire with both gates near VCM,
at one operating point, and one delay law in the input slope serves them all.

The level network and the comparator are drawn (one slice, repeated three
times in the bank) and simulated from their extracted netlists with
capacitance only. The bias, the ring, the prescaler and the latch banks are
not drawn, so their figures come from the schematic with junction areas and
estimated wire loads. Every table says where its figures come from.

## Ports and supply domains

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V | analog domain: level networks, comparators, bias |
| vddd, vssd | supply | 1.08 to 1.32 V | digital domain: ring, prescaler, stop selectors, latch banks, logic |
| vin | in | 0 to 0.4 V | envelope-detected pulse from a 50 Ω source, ground referenced |
| vcm | in | 0.75 V | common mode of every reference input |
| vset50, vset100, vset150 | in | VCM − threshold | rest level of each signal input |
| ibias | in | 10 µA | bias mirror reference |
| start | in | CMOS, figures for a 50 ps ramp (0 to vddd) behind 1 kΩ | high for a measurement, low between measurements |
| rst_n | in | CMOS | logic reset, active low |
| cal, ref_clk, cal_edge[7:0] | in | CMOS | calibration mode, its reference clock (up to 200 MHz) and N |
| ts0, ts1, ts2 | out | 18 bit | stamps in LSB from start, for 50, 100 and 150 mV |
| valid[2:0] | out | CMOS | stamp written |
| overflow | out | CMOS | the measurement ran past 2^18 LSB |

Each reference-side Cc returns to vssa, so a bounce of the digital ground does
not reach the comparator inputs. The top level carries 10 pF of cap_cmim
decoupling on the digital domain and 5 pF on the analog one.

The TDC model and its bank latencies hold with vdda and vddd at one level.
Each stop leaves its comparator on the analog domain and enters its bank's
selector on the digital one. A difference between the two supplies therefore
moves the path of every stop into its bank, and every arrival time with it.
Calibration does not see this shift, because ref_clk enters the selector on
the digital side.

## Operation

Start is held low between measurements. Start low resets the prescaler and
gates its clock, stops the ring with its nodes at 1, 0, 1, 0, 1, clears the
three hit flags and clears the logic's wrap counter, synchronisers, valid and
overflow. Raising start releases the ring, whose first transition is the
NAND's.

The ring start, the TDC model's start latency and every stamp hold for the
start edge given in the Ports table. A slower edge starts the ring later and
moves every stamp, and so every arrival time, by as much.

Each latch bank arms only once it has seen its stop low with start high. A
comparator that is low when start rises finds its bank armed already, so
arming adds no delay. A comparator that is still high from an earlier pulse
leaves its bank disarmed until it falls, so it gives no stamp and its valid
stays low.

The first armed edge of a comparator clocks its latch bank once: five latches
take the ring taps, three take the Gray count q, and three more take q four
stages later (q_late). The bank's hit flag then blocks its clock, so ringing
or a second pulse cannot overwrite the code. The logic synchronises each flag
to the prescaler's wrap, picks q or q_late by the ring phase and writes

ts = 80·n + 10·bin(q) + f − 2

where n counts wraps, bin(q) is the Gray count in binary and f is the
bubble-corrected ring phase. The constant −2 refers the count, which runs from
the ring's first tap edge to the bank's sampling instant, to the time from
start to the comparator edge: the ring's first edge comes about 4 LSB after
start, and a bank samples about 4.8 LSB after its stop, through the stop
selector and the clock gate. A stamp that would come out below 0 reads 0. The
logic writes a stamp 280 to 360 LSB after its hit flag, sets valid and holds
both until start falls.

For example, at tt one LSB is about 35.5 ps, so a comparator edge 7.7 ns
after start reads about 217 LSB.

### Calibration

The ring's LSB moves with supply and temperature, so the user measures it
against ref_clk. With cal high, each bank's stop selector takes ref_clk
pulses that the logic lets through instead of its comparator: banks 0 and 2
take the first rising edge of ref_clk after start, and bank 1 the N-th, with
N = cal_edge. Then

LSB = (N − 1)·T_ref / (ts1 − ts0),

and ts2 − ts0 is the skew between banks 2 and 0. The logic bench checks this
with N = 2, 16 and 255 at 24 and 55.6 ps LSB, within one LSB of ts1 − ts0.

The LSB follows vddd steeply and temperature far less (slow and slow_cold,
which differ in temperature alone, give nearly one stage in the TDC section),
so a calibration holds only at the vddd at which it was made. vddd must stay
quiet and unchanged between calibration and measurement, or the calibration
must be repeated.

## Limits of use

| Condition | Limit |
|---|---|
| Measurement window | 262,143 LSB from start: 6.29 µs at fast (24.0 ps), 9.3 µs at tt, 14.6 µs at slow (55.6 ps); past it overflow is set and a later stamp reads 262,143 |
| Shortest start-to-stop time | none: a comparator edge from the start edge on decodes right (ring sweep from 0.2 LSB after the ring's first edge, which comes about 4 LSB after start) |
| Start high after the last comparator edge | the stamp is written up to 4.5 wraps after the flag: 13 ns at tt, 20 ns at slow_cold |
| Recovery after a held pulse | a 400 mV pulse held 100 ns leaves charge on Cc that moves the next 400 mV, 100 MHz pulse's ToA by more than 20 ps for 2.5 µs (3.1 µs at slow_cold), from the model |
| Power-up, or a change of vcm or a rest level | the gates settle through their rhigh with the coupling time constant (Comparator and level network), and until they have settled the comparators fire at the wrong thresholds, so the first measurement must wait several time constants |
| Comparator high at start | no stamp and no valid for that comparator until it falls and fires again |
| Second edge on one comparator | blocked by the hit flag from about 8 stages after the first |

## Specification

Every row of the specification, with its worst figure at each corner in the
sign-off run of `.ci/run` at commit 65405de (2026-12-26), and the model's
rows (systematic ToA error, model against transistors, precision) from the
clean-clone run of `.ci/run` at commit ff8dfd6 (2026-12-26). The comparator rows run on the
extracted level network and comparator, the TDC rows on the schematic with
estimated wire loads, and the model rows on the model fitted to the
extracted bank. The sections below give each figure's schematic value where
one was run.

| Row | Limit | tt | slow | slow_cold | fast | From |
|---|---|---|---|---|---|---|
| Offset sigma, 50/100/150 mV | ≤ 4 mV | 2.81/2.68/2.44 | | | | extracted, 30 samples |
| Propagation delay, 100 mV/ns | ≤ 2.5 ns | 1.61 | 1.88 | 1.81 | 1.43 | extracted |
| Delay spread, 50 and 150 mV against 100 mV | ≤ 10 % | 1.8 | 1.8 | 1.3 | 1.9 | extracted |
| TDC stage delay | ≤ 70 ps at slow | 35.5 | 55.6 | 55.1 | 24.0 | schematic |
| Systematic ToA error | ≤ 20 ps | 3.2 | 6.6 | 9.1 | 2.0 | model |
| Standby power, ring gated off | ≤ 240 µW at tt | 159.7 | | | | extracted bank, schematic TDC |
| Model against transistors on delay | ≤ 10 % | 2.2 | 0.6 | 0.7 | 2.1 | model and extracted |
| Whole circuit, each stamp against its comparator edge | ≤ 1.5 LSB | 0.96 | 0.64 | 0.77 | 0.93 | extracted bank, schematic TDC |
| Ring start | ≤ 150 ps | 40.9 | 57.3 | 60.5 | 30.4 | schematic |
| Logic bench and reset test | 0 failures | 0 | | | | Icarus |
| Flow setup and hold slack, 5 % derate, worst of slow and fast | ≥ 0 ns | 0.083/0.065 | | | | routed logic |
| Flow violations | 0 | 0 | | | | routed logic |
| ToA precision, stretch | ≤ 120 ps rms | 109.4 | 122.2 | 87.6 | 94.6 | model |
| Delay mismatch sigma, stretch | ≤ 40 ps | 32.3 | | | | extracted, 30 samples |

The whole-circuit row is the worst over the main pulse and cases 1 to 4. The
project adds its own rows: the coupling time constant (at least 600 ns), the
static hysteresis (at least 5 mV), the ring sweep's count, late-count and
hit errors (none), no stamp for a comparator high at start, the slice's
delay alone (at most 2.5 ns), and the model against the whole circuit over
40 start phases: each bank's clock path (at most 0.02 LSB), its stamps
against the model's for the same stop edges (mean absolute difference at
most 0.05 LSB), its mean stamp (at most 0.1 LSB), the systematic ToA error
on a channel with the whole circuit's TDC (at most 20 ps), and every code of
the model's own run given back by it. The estimator on the whole circuit's
stop edges and on the bank's own stop times between the law's nodes must
stay within 10 ps, and each systematic grid's last halving must move its
worst by at most 1 ps.

## Comparator and level network

Each comparator input is coupled through a 26 × 26 µm cap_cmim (about 1 pF),
and a 1.2 MΩ rhigh rests the signal input at VCM minus the threshold. The
reference input sees the same capacitor, to vssa, and the same resistor to
VCM, and both gates sit on a capacitor's bottom plate. The pair is 16 µm /
0.5 µm with a 40 µA tail, with 3 µm diode and 5.1 µm cross-coupled PMOS loads
(a ratio of 1.7) at 0.25 µm, a PMOS common-source stage with a 5 µA load and
an inverter buffer. Its stop drives one NAND input of its bank's selector.

| Figure | tt sch | tt ext | slow sch | slow ext | slow_cold sch | slow_cold ext | fast sch | fast ext |
|---|---|---|---|---|---|---|---|---|
| Delay at 100 mV/ns, 50/100/150 mV (ns) | 1.39/1.42/1.43 | 1.57/1.60/1.61 | 1.59/1.62/1.64 | 1.82/1.86/1.88 | 1.55/1.56/1.57 | 1.78/1.80/1.81 | 1.25/1.27/1.27 | 1.39/1.42/1.43 |
| Spread against 100 mV, 50/150 mV (%) | 1.7/0.8 | 1.8/1.0 | 1.8/1.2 | 1.8/1.2 | 1.2/0.4 | 1.3/0.5 | 1.7/0.5 | 1.9/0.8 |
| Drawn slice alone, 100 mV (ns) | | 1.60 | | 1.86 | | 1.82 | | 1.43 |
| Input attenuation (delay bench) | 0.950 | 0.939 | 0.955 | 0.945 | 0.954 | 0.944 | 0.944 | 0.933 |
| Input pole delay (ps) | 10.4 | 12.2 | 10.2 | 12.1 | 10.8 | 12.6 | 10.6 | 12.4 |
| Coupling time constant (ns) | 1282 | 1299 | 1534 | 1552 | 2038 | 2062 | 1011 | 1025 |
| Hysteresis, full width at the gate (mV) | 20.0 | 20.0 | 15.9 | 16.3 | 17.4 | 17.7 | 19.9 | 19.8 |
| Standby power, ring gated off (µW) | 159.7 | 159.7 | 140.4 | | 132.5 | | 179.2 | |

The ext figures are from the sign-off run of `.ci/run` at commit cad6aa0 (2026-12-25), with
the drawn level network and comparator extracted: delay, spread,
attenuation and pole from the delay bench, the time constant from the
coupling bench (an AC run), the hysteresis from DC sweeps up and down of the
100 mV slice (hysteresis bench), the slice alone from the slice
configuration's bench and the standby power from the standby bench (a
transient). The sch figures come from `signoff sim --schematic` runs of the
same benches on the same day. Extraction adds 11 to 15 % to the delay.

At tt the 30 fixed-seed samples of the mismatch bench give an offset sigma of
2.81, 2.68 and 2.44 mV at 50, 100 and 150 mV and a delay sigma of 32.3 ps at
100 mV (sign-off run, extracted), referred to vin through the level network.
The schematic mismatch run was not repeated after the stop selector was
added. `doc/mismatch.md` records the mismatch run at slow_cold and fast, and
`doc/crossings.md` the comparator at the crossings of the supply and
temperature ranges.

## Model and estimator

The model applies the delay law to the waveform at each comparator's gate. The
gate sees vin through the input pole (the 50 Ω source against Cc in series
with the gate) and the coupling high-pass of time constant tau, attenuated by
k = Cc/(Cc + Cin):

v_g(t) = k · HP_tau(LP_pole(vin))(t).

From the crossing of V_trip the comparator's first stage integrates the
overdrive with a leak and a current limit,

ds/dt = sat(v_g − V_trip) − s/tau_c, with sat(d) = d/(1 + d/V_sat),

and the stop edge follows t0 after s reaches K/2. Without leak and limit
(tau_c and V_sat infinite) this is the integral of v_g − V_trip, which on a
gate ramp of slope S' gives the law t0 + sqrt(K/S'), with K = 2·C_L·V_sw/g_m.
A negative tau_c stands for a first stage that regenerates.

`make fit CORNER=...` runs the model bench at one corner on the extracted
bank. An AC run gives k, tau and the pole of each comparator. Exponential
pulses at A = 200, 225, 250, 300 and 400 mV and B = 20, 30, 60 and 100 MHz
give V_trip, K, t0, tau_c and V_sat by least squares, with the ramps at 25,
50, 200 and 400 mV/ns at a small weight and the law's static trip held at
or below the DC trip. What the law misses at the twenty pulses stays in a
residual table, interpolated in A and log B. DC sweeps give each comparator's trip levels and hysteresis,
.noise at the trip point the 100 mV comparator's noise referred to vin
(1 kHz to 1 GHz), and a .noise run of one level network alone checks that its
rhigh makes kT/C noise.
A run of the TDC gives the LSB. The 100 mV/ns ramp and seven pulses between
the nodes (210 mV at 22 MHz, 240 at 45, 215 at 85, 275 at 25, 330 at 75, 370
at 22 and 385 at 95 MHz) stay out of the fit and check it.

A run of the comparator bank and the TDC on one supply gives the TDC as
built: the LSB, the start latency (start crossing to the ring's count 0),
each bank's latency from its stop to its sampling instant, and the ten bins,
which alternate between the rising and the falling tap edges by up to 19 %
at slow. Each latency is the bank's stop-to-clock path, measured without
quantization, plus one sampling aperture that the identical latches share;
the aperture, and the shift by which the latches take a rising tap later
than a falling one, are fitted on the codes of all three banks over 20
start phases. Every time is counted from the start node's own crossing of
vdd/2, as the stamps are (TDC as built, in `doc/tdc_model.md`). These runs,
the whole circuit's beside them and a given pulse of the frontend use the
trapezoidal rule at trtol 1, where the ring's phase at a stop is converged to 0.002 LSB
(Design notes, Converged ring).

The estimator decodes each stamp to the centre of its bin through that model,
solves for ttoa, A and B by Gauss-Newton with the law and its table, and
always answers: where three stamps fit no pulse exactly it returns the
closest pulse within A of 150 to 800 mV and B of 5 to 300 MHz, with its
largest stop mismatch as a residual, and a solve that misses a stop by more
than 25 ps is solved once more, from the one of twelve pulses over the range
that misses the stops least. It then takes off
a bias correction at the solved A and B, a table of 24 × 33 nodes whose
worst mean error over start phase is least over 32 × 50 training pulses,
made for the LSB that the stamps are decoded with (the fit keeps the one for
its own LSB). `make estimate CODES=codes.csv` prints ttoa, A, B and the
residual, and with `--edges` solves from the codes file's stop edges instead.
`make sweep-estimate` maps the error over A and B.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| LSB from the bench's run of the bank and TDC (ps) | 35.18 | 55.14 | 54.68 | 23.81 |
| Start latency, start crossing to count 0 (LSB) | 4.10 | 3.94 | 4.03 | 4.21 |
| Stop to bank clock, banks 0/1/2 (LSB) | 4.811/4.799/4.790 | 4.827/4.833/4.838 | 4.847/4.848/4.850 | 4.813/4.809/4.809 |
| Bank clock to sampling instant, and the latches' delay on rising taps (LSB) | 0.874, -0.012 | 0.895, +0.000 | 0.939, +0.050 | 0.912, +0.032 |
| Bank latency, stop to sampling instant, banks 0/1/2 (LSB) | 5.685/5.673/5.664 | 5.722/5.728/5.733 | 5.787/5.788/5.789 | 5.725/5.721/5.721 |
| Bin spread, largest minus smallest over the LSB (%) | 2.3 | 18.7 | 25.2 | 6.4 |
| Law against transistors at 100 mV/ns, 50/100/150 mV (%, row ≤ 10) | 0.0/0.2/2.2 | 0.1/0.6/0.3 | 0.5/0.7/0.1 | 0.0/0.1/2.1 |
| Law's largest miss on the twenty pulses (ps) | 31.8 | 26.0 | 35.4 | 27.3 |
| Law and table, largest miss between the nodes (ps) | 17.1 | 13.4 | 12.7 | 18.1 |
| Estimator on the bank's own stop times between the nodes (ps, own row ≤ 10) | 2.0 | 1.3 | 1.8 | 2.4 |
| Estimator on the whole circuit's stop edges, three pulses (ps, own row ≤ 10) | 1.0 | 1.6 | 1.4 | 1.1 |
| Each bank's clock path, model against whole circuit (LSB, own row ≤ 0.02) | 0.0000 | 0.0001 | 0.0001 | 0.0001 |
| Stamps against the model's for the same stop edges, mean absolute difference, worst bank (LSB, own row ≤ 0.05) | 0.050 | 0.000 | 0.000 | 0.025 |
| Each bank's mean stamp, whole circuit against the model (LSB, own row ≤ 0.1) | 0.025 | 0.000 | 0.000 | 0.025 |
| Codes of the model's own run that it does not give back (own row ≤ 0) | 0 | 0 | 0 | 0 |
| Codes of the whole circuit's run that its own fit does not give back | 1 | 0 | 0 | 0 |
| Systematic ToA error over A and B, grid and 400 random points (ps, row ≤ 20) | 3.2, 2.7 | 6.6, 6.0 | 9.1, 8.5 | 2.0, 1.3 |
| The same without the bias table (ps) | 7.0 | 26.5 | 57.0 | 3.0 |
| Worst point of the systematic error (mV, MHz) | 400.0, 25.7 | 362.5, 44.7 | 356.2, 100.0 | 362.5, 100.0 |
| Systematic ToA error on the whole circuit's TDC (ps, own row ≤ 20) | 3.0 | 6.4 | 9.2 | 2.0 |
| ToA precision at 400 mV and 100 MHz, every trial (ps rms, stretch ≤ 120) | 109.4 | 122.2 | 87.6 | 94.6 |
| Noise of the 100 mV comparator referred to vin, 1 kHz to 1 GHz (mV rms) | 1.71 | 1.72 | 1.07 | 1.82 |

All figures are from the model bench in the clean-clone run of `.ci/run` at
commit ff8dfd6 (2026-12-26). The systematic error is the worst over a grid
of A from 200 to 400 mV and B from 20 to 100 MHz that starts at 9 × 9 points
and is halved until its worst moves by less than 1 ps, and over 400 seeded
random points. The grid ended on 33 × 33 points at every corner (the last
halving moved the worst by 1.0 ps at tt, 0.2 ps at slow_cold and by nothing
at slow and fast). Each point is the exact mean over a start
phase spread evenly over a ring period. The bias table is trained on pulses
that lie off the points of every such grid, and 400 seeded random points
over A × B, which neither the training nor the grids hold, join the figure. The precision run adds the specification's 2 mV rms to each trip level
and 10 ps rms to each stop (seed 1) and counts every one of its 2000 trials.
The noise is an estimate from .noise, since ngspice's devices are silent in
a transient. Below the coupling corner the gain from vin to the gate falls,
and the figure is then mostly the gate's low-frequency noise divided by that
small gain. It overstates the noise of the trip level that a pulse meets, and
no row takes it. The rhigh of one level network puts 63.5 µV rms on its gate
at tt against 64.4 µV of kT/C (network .noise run, 100 Hz to 100 MHz), and 53 to 66 µV at the other
corners.

The law's table is exact at its nodes, so the model is checked where it was
not fitted: at seven pulses between the nodes, fed with the bank's own stop
times, and at three pulses through the whole circuit with the ring running,
fed with its stop edges from the start crossing. Both stay within 2.4 ps of
the true ttoa at every corner. The bench also measures the whole circuit's
TDC (comparators and TDC, no logic) over 40 start phases with short pulses,
as it measures the model's, and compares the two: each bank's clock path,
the mean absolute difference of each bank's stamps from the model's for the
same stop edges (each differing code moves it by 1/40 LSB), each bank's mean
stamp less its stop edge, and the systematic ToA error of the model's
estimator on a channel that carries the whole circuit's TDC.

With 2.7 mV of offset and 32 ps of delay mismatch on each comparator, drawn
for 30 fixed-seed parts and left untrimmed, the worst systematic error over A
and B was 372 ps for the median part and 1.32 ns for the worst of the 30 (tt
fit of the sign-off run at commit cad6aa0, `make sweep-estimate` with
`SWEEP_ARGS="--offset-sigma-mv 2.7 --delay-sigma-ps 32"`). The estimator
multiplies the differences between the three stamps, so an untrimmed part
needs its offsets and delays measured and put into its own fit, which the
project does not do yet.

For the frontend's main pulse (A = 250 mV, B = 50 MHz, 5 ns after the start
source's edge) the model's stops and stamps beside the whole circuit's:

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Model stop less the whole circuit's, 50/100/150 mV (ps) | −0.1/−0.2/−0.3 | −0.4/0.0/0.0 | −0.7/0.0/−0.6 | −0.5/−0.3/−0.3 |
| Stamps, whole circuit (model where it differs) | 216/253/311 | 142/166/203 | 142/165/202 (201) | 310/363/448 |
| Estimate from the stamps, ttoa less the true ttoa (ps) | −17.4 | −55.5 | +60.4 | +23.2 |
| Estimate from the stop edges (ps) | +0.2 | +1.0 | +2.3 | +0.8 |

From `python3 -m model.temtoa.channel` (what `make channel` runs) on the
codes, pulse files and fits of the sign-off run. The true ttoa is the pulse's
begin less the start crossing that the run measured. One pulse at one start
phase carries the quantization of its three stamps, which the estimator's
gain turns into tens of ps, while the stop edges show the model alone.

![Delay against input slope, law and transistors](figures/delay_slope.png)

The delay of the 100 mV comparator on ramps at each corner: the fitted law
(lines) against the extracted transistors (dots), from the model bench in the
sign-off run at commit 65405de. The 100 mV/ns point is held out of the fit.
The law is fitted on the exponential pulses with the ramps at a small
weight, so at slow and slow_cold it misses the 200 and 400 mV/ns ramps by up
to 0.25 ns. On the exponential pulses the residual table takes what the law
misses, and law and table stay within 13 to 18 ps between the nodes.

![Systematic ToA error over A and B at tt](figures/toa_error.png)

The mean ToA error over start phase at each point of a 17 × 17 grid at tt,
with the bias table taken off, from the model fitted in the sign-off run at
commit 65405de (`make figures`, which runs `make sweep-estimate`'s map).

## TDC

The ring is five identical NAND2 stages, four with the enable tied high.
Every node drives the next stage and one tap buffer, and only the taps reach
the latches and the prescaler. The tap t3, which rests low, clocks the
prescaler through a gate that start holds closed during reset, so the first
count edge comes at stage 3 and the reset count fits from the ring's first
edge on. The prescaler is three TSPC flip-flops counting in Gray code, and
the other taps carry a dummy that loads them as the clock gate loads t3. Each
latch bank holds its stop selector (two NAND gates), eleven static
master-slave flip-flops (five taps, q and q_late), an arm latch and a set-only
hit flag.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Stage, one LSB (ps) | 35.5 | 55.6 | 55.1 | 24.0 |
| Start edge to first NAND transition (ps) | 40.9 | 57.3 | 60.5 | 30.4 |
| Start to the first t0 edge (stages) | 4.10 | 3.95 | 4.03 | 4.20 |
| Bin spread, largest minus smallest over mean (%) | 0.9 | 18.9 | 15.0 | 13.1 |
| Prescaler delay from the t3 edge, mean and spread (stages) | 7.39, 0.43 | 7.46, 0.36 | 7.65, 0.35 | 7.33, 0.56 |
| q edge as the latches see it (stages after 10k) | 0.36 | 0.53 | 0.72 | 0.25 |
| Stop to bank clock, through the selector (stages) | 4.55 | 4.58 | 4.60 | 4.58 |
| Late clock after the bank clock (stages) | 4.14 | 4.18 | 4.25 | 4.06 |
| Swept stops with a count, late-count or hit error | 0/0/0 | 0/0/0 | 0/0/0 | 0/0/0 |

All from the ring bench in the sign-off run at commit cad6aa0 (2026-12-25) (schematic with
estimated wire loads). Its timing deck gives the first eight rows, and its
five sweep parts put stops through the first 13 stages after the ring's first
edge and next to the first q1 and q2 edges and the wrap on all three banks,
with a held stop across the start rise and one held through the whole
measurement. The plot shows the code error of every swept stop against its
position in the ring period, from the same run. At slow, slow_cold and fast
the bins alternate between the rising and the falling tap edges, which the
model leaves out. `doc/ring_sweep.md` describes the sweep.

![Code error of the swept stops over the ring phase](figures/ring_phase.png)

The decoded code less the stop time (the bank's clock counted from the ring's
first edge) of every swept stop at each corner, ring bench in the sign-off
run. The error runs from −0.4 to +1.0 LSB within each bin, as quantization
and the latch aperture give, and no stop is off by a bin or a count.

## Whole circuit

The frontend bench runs the whole IP on transistors with the logic in ngspice
through d_cosim (Icarus), with one rst_n pulse at the beginning. Its cases run
side by side, one deck each.

| Case | Measurement |
|---|---|
| main | A = 0.25 V, B = 50 MHz, ttoa = 5 ns after start |
| 1 | the main pulse with 1 nH and 0.2 Ω on every supply pin, the ring running while the comparators decide |
| 2 | a 1.2 ns, 400 mV pulse, after a measurement that start ended before its stamps were written |
| 3 | two such pulses 3 ns apart; the first one counts |
| 4 | vin held at 85 mV across the start rise, so the 50 mV comparator is high at start, then the main pulse from there |

Each stamp + 0.5 is compared with its comparator's stop crossing, counted from
the start crossing, in the LSB measured from the ring's period in the same run.
A missing stamp counts as 1000 LSB.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Main pulse, worst stamp error (LSB, row ≤ 1.5) | 0.42 | 0.48 | 0.20 | 0.77 |
| Cases 2, 3 and 4, worst stamp error (LSB) | 0.68/0.60/0.76 | 0.64/0.59/0.36 | 0.48/0.46/0.77 | 0.93/0.74/0.79 |
| Case 1, package model, worst stamp error (LSB) | 0.96 | | | |
| Main pulse stamps, 50/100/150 mV (LSB) | 216/253/311 | 142/166/203 | 142/165/202 | 310/363/448 |
| LSB from the ring's period in the same run (ps) | 35.5 | 55.6 | 55.1 | 24.0 |
| Start to the first t0 edge (LSB) | 4.15 | 4.00 | 4.09 | 4.27 |
| Stop to bank clock, banks 0/1/2 (LSB) | 4.80/4.83/4.86 | 4.83/4.84/4.86 | 4.86/4.87/4.88 | 4.85/4.87/4.92 |

From the frontend bench in the sign-off run at commit cad6aa0 (2026-12-25),
with the drawn cells extracted and the TDC on its schematic. ngspice runs it
at trtol 7 with the error control's own step, as the ring bench, so the
run's LSB equals the ring bench's stage. At the converged step of the
model's decks the main pulse's stamp errors moved by up to 0.26 LSB at tt
(Design notes, Converged ring). Case 4 wrote no stamp for the
comparator that was high at start at any corner. With the package model the
supply pins moved by up to 4.6, 6.7, 13.7 and 13.1 mV (vdda, vssa, vddd,
vssd) while the ring ran. The bank-to-bank differences of the stop-to-clock
path, 0.02 to 0.07 LSB, are in the model's bank latencies.

### Arrival time of drawn pulses

`make toa-check CORNER=...` draws forty pulses with a fixed seed (A from 200
to 400 mV, B from 20 to 100 MHz on a log scale, TOA from 4 to 8 ns after the
start source's edge, so the start phase is drawn too), runs each through the
whole circuit and its logic (the frontend bench's main case, at the
converged step of the model's decks), eight at once, and runs the estimator on each codes file
with the fit of that corner. The true ttoa is the pulse's begin at the vin
source less the start crossing that the run measured. Beside each estimate
from the circuit's stamps stands the estimate from the model's own stamps
for the same stop edges, the fit's TDC scaled to the run's LSB. The error
from the stamps carries the quantization of one start phase, which the
estimator's gain turns into tens of ps for each pulse, and the model's
stamps carry the same. Their difference is what the whole circuit's TDC
adds to the model's. The error from the stop edges solves the unquantized
stop crossings of the same runs and shows the model's law against the whole
circuit alone.

At tt, 28 of the forty pulses:

| Pulse | A (mV) | B (MHz) | TOA (ns) | True ttoa (ns) | From circuit stamps (ns) | Error (ps) | From model stamps (ns) | Error (ps) | Circuit less model (ps) | Error from edges (ps) | Residual (ps) | Stamps off the model (circuit less model, 50/100/150 mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 251.1 | 32.63 | 7.305 | 7.2612 | 7.2033 | -57.9 | 7.2033 | -57.9 | 0.0 | -0.0 | 0.0 | 0 (0/0/0) |
| 2 | 289.5 | 67.51 | 6.627 | 6.5832 | 6.5977 | 14.5 | 6.5977 | 14.5 | 0.0 | -0.5 | 0.0 | 0 (0/0/0) |
| 3 | 221.2 | 31.79 | 5.982 | 5.9382 | 5.9571 | 18.9 | 5.9571 | 18.9 | 0.0 | -0.2 | 0.0 | 0 (0/0/0) |
| 4 | 290.2 | 27.23 | 4.601 | 4.5572 | 4.5237 | -33.5 | 4.5237 | -33.5 | 0.0 | 0.4 | 0.0 | 0 (0/0/0) |
| 5 | 303.1 | 27.67 | 5.559 | 5.5152 | 5.5883 | 73.1 | 5.5883 | 73.1 | 0.0 | 0.4 | 0.0 | 0 (0/0/0) |
| 6 | 370.8 | 96.67 | 5.677 | 5.6332 | 5.6327 | -0.5 | 5.6327 | -0.5 | 0.0 | 1.0 | 0.0 | 0 (0/0/0) |
| 7 | 281.2 | 74.93 | 4.803 | 4.7592 | 4.7832 | 24.0 | 4.7832 | 24.0 | 0.0 | -0.7 | 0.0 | 0 (0/0/0) |
| 8 | 258.0 | 43.95 | 6.098 | 6.0542 | 6.0997 | 45.5 | 6.0997 | 45.5 | 0.0 | 0.1 | 0.0 | 0 (0/0/0) |
| 9 | 277.1 | 24.74 | 7.183 | 7.1392 | 7.1003 | -38.9 | 7.1003 | -38.9 | 0.0 | 0.1 | 0.0 | 0 (0/0/0) |
| 10 | 379.8 | 25.68 | 5.009 | 4.9652 | 4.9584 | -6.8 | 4.9584 | -6.8 | 0.0 | -0.6 | 0.0 | 0 (0/0/0) |
| 11 | 334.4 | 22.74 | 4.650 | 4.6062 | 4.5557 | -50.5 | 4.5557 | -50.5 | 0.0 | -1.1 | 0.0 | 0 (0/0/0) |
| 12 | 338.3 | 30.34 | 6.803 | 6.7592 | 6.6571 | -102.1 | 6.6571 | -102.1 | 0.0 | -0.5 | 0.0 | 0 (0/0/0) |
| 17 | 295.8 | 30.60 | 7.786 | 7.7422 | 7.7485 | 6.3 | 7.7485 | 6.3 | 0.0 | 0.6 | 0.0 | 0 (0/0/0) |
| 18 | 312.8 | 46.40 | 5.812 | 5.7682 | 5.8284 | 60.2 | 5.8284 | 60.2 | 0.0 | 0.2 | 0.0 | 0 (0/0/0) |
| 19 | 261.0 | 78.55 | 7.540 | 7.4962 | 7.4022 | -94.0 | 7.4022 | -94.0 | 0.0 | -0.6 | 0.0 | 0 (0/0/0) |
| 20 | 265.0 | 33.48 | 6.097 | 6.0532 | 5.9854 | -67.8 | 6.0887 | 35.5 | -103.3 | -0.0 | 0.0 | 1 (-1/0/0) |
| 21 | 394.0 | 38.03 | 7.381 | 7.3372 | 7.2560 | -81.2 | 7.2978 | -39.4 | -41.8 | 0.4 | 0.0 | 1 (0/0/-1) |
| 22 | 395.5 | 36.16 | 5.709 | 5.6652 | 5.6174 | -47.8 | 5.6174 | -47.8 | 0.0 | 0.6 | 0.0 | 0 (0/0/0) |
| 23 | 396.7 | 74.01 | 7.666 | 7.6222 | 7.5604 | -61.8 | 7.7147 | 92.5 | -154.3 | -0.1 | 0.0 | 1 (-1/0/0) |
| 24 | 281.0 | 40.54 | 5.263 | 5.2192 | 5.2004 | -18.8 | 5.2004 | -18.8 | 0.0 | 0.4 | 0.0 | 0 (0/0/0) |
| 25 | 309.3 | 49.37 | 6.716 | 6.6722 | 6.7324 | 60.2 | 6.7324 | 60.2 | 0.0 | 0.1 | 0.0 | 0 (0/0/0) |
| 26 | 346.4 | 86.60 | 5.803 | 5.7592 | 5.8177 | 58.5 | 5.8177 | 58.5 | 0.0 | 0.1 | 0.0 | 0 (0/0/0) |
| 27 | 288.2 | 22.39 | 7.061 | 7.0172 | 7.0857 | 68.5 | 7.0857 | 68.5 | 0.0 | 0.3 | 0.0 | 0 (0/0/0) |
| 28 | 324.0 | 31.92 | 7.222 | 7.1782 | 7.1675 | -10.7 | 7.1675 | -10.7 | 0.0 | -0.1 | 0.0 | 0 (0/0/0) |
| 29 | 294.5 | 33.81 | 5.799 | 5.7552 | 5.7965 | 41.3 | 5.7965 | 41.3 | 0.0 | 0.7 | 0.0 | 0 (0/0/0) |
| 30 | 319.1 | 30.27 | 7.765 | 7.7212 | 7.6679 | -53.3 | 7.6679 | -53.3 | 0.0 | 0.1 | 0.0 | 0 (0/0/0) |
| 31 | 355.4 | 27.35 | 7.683 | 7.6392 | 7.5497 | -89.5 | 7.6732 | 34.0 | -123.5 | -0.9 | 0.0 | 1 (-1/0/0) |
| 32 | 346.0 | 74.39 | 7.432 | 7.3882 | 7.2886 | -99.6 | 7.2886 | -99.6 | 0.0 | -0.5 | 0.0 | 0 (0/0/0) |

Errors at tt over the pulses that gave them, of 28 pulses (the standard error is the sample standard deviation over the square root of n):

| Error | Mean (ps) | Standard error (ps) | RMS (ps) | n |
|---|---|---|---|---|
| Circuit stamps | -15.9 | 10.6 | 57.3 | 28 |
| Model stamps | -0.8 | 10.4 | 54.0 | 28 |
| Circuit less model | -15.1 | 7.7 | 42.9 | 28 |
| Stop edges | -0.0 | 0.1 | 0.5 | 28 |

Stamps that differ from the model's: 3 of 28 at 50 mV, 0 of 28 at 100 mV, 1 of 28 at 150 mV, 4 of 84 in all.

At slow_cold, 33 of the forty pulses:

| Pulse | A (mV) | B (MHz) | TOA (ns) | True ttoa (ns) | From circuit stamps (ns) | Error (ps) | From model stamps (ns) | Error (ps) | Circuit less model (ps) | Error from edges (ps) | Residual (ps) | Stamps off the model (circuit less model, 50/100/150 mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 251.1 | 32.63 | 7.305 | 7.2629 | 7.3111 | 48.2 | 7.3111 | 48.2 | 0.0 | -0.7 | 0.0 | 0 (0/0/0) |
| 2 | 289.5 | 67.51 | 6.627 | 6.5849 | 6.5485 | -36.4 | 6.5485 | -36.4 | 0.0 | -1.3 | 0.0 | 0 (0/0/0) |
| 3 | 221.2 | 31.79 | 5.982 | 5.9399 | 5.9832 | 43.3 | 5.9832 | 43.3 | 0.0 | -0.5 | 0.0 | 0 (0/0/0) |
| 4 | 290.2 | 27.23 | 4.601 | 4.5589 | 4.5780 | 19.1 | 4.5780 | 19.1 | 0.0 | 1.2 | 0.0 | 0 (0/0/0) |
| 5 | 303.1 | 27.67 | 5.559 | 5.5169 | 5.6069 | 90.0 | 5.6069 | 90.0 | 0.0 | 0.8 | 0.0 | 0 (0/0/0) |
| 6 | 370.8 | 96.67 | 5.677 | 5.6349 | 5.5472 | -87.7 | 5.5472 | -87.7 | 0.0 | 0.6 | 0.0 | 0 (0/0/0) |
| 7 | 281.2 | 74.93 | 4.803 | 4.7609 | 4.7848 | 23.9 | 4.6344 | -126.5 | 150.4 | -2.0 | 0.0 | 1 (0/-1/0) |
| 8 | 258.0 | 43.95 | 6.098 | 6.0559 | 6.0426 | -13.3 | 6.0426 | -13.3 | 0.0 | 0.2 | 0.0 | 0 (0/0/0) |
| 9 | 277.1 | 24.74 | 7.183 | 7.1409 | 7.1265 | -14.4 | 7.1265 | -14.4 | 0.0 | 1.6 | 0.0 | 0 (0/0/0) |
| 10 | 379.8 | 25.68 | 5.009 | 4.9669 | 4.9347 | -32.2 | 4.9347 | -32.2 | 0.0 | 0.1 | 0.0 | 0 (0/0/0) |
| 11 | 334.4 | 22.74 | 4.650 | 4.6079 | 4.7247 | 116.8 | 4.5569 | -51.0 | 167.8 | -0.5 | 0.0 | 1 (0/-1/0) |
| 12 | 338.3 | 30.34 | 6.803 | 6.7609 | 6.7326 | -28.3 | 6.7326 | -28.3 | 0.0 | -1.2 | 0.0 | 0 (0/0/0) |
| 13 | 246.3 | 32.32 | 4.950 | 4.9079 | 4.8854 | -22.5 | 4.8854 | -22.5 | 0.0 | -0.6 | 0.0 | 0 (0/0/0) |
| 14 | 377.0 | 36.54 | 7.869 | 7.8269 | 7.7031 | -123.8 | 7.7031 | -123.8 | 0.0 | -1.7 | 0.0 | 0 (0/0/0) |
| 15 | 243.1 | 25.57 | 7.656 | 7.6139 | 7.5560 | -57.9 | 7.5560 | -57.9 | 0.0 | 1.6 | 0.0 | 0 (0/0/0) |
| 16 | 379.3 | 22.21 | 4.767 | 4.7249 | 4.5874 | -137.5 | 4.5874 | -137.5 | 0.0 | -0.7 | 0.0 | 0 (0/0/0) |
| 19 | 261.0 | 78.55 | 7.540 | 7.4979 | 7.4066 | -91.3 | 7.4066 | -91.3 | 0.0 | -1.8 | 0.0 | 0 (0/0/0) |
| 20 | 265.0 | 33.48 | 6.097 | 6.0549 | 6.0022 | -52.7 | 6.0022 | -52.7 | 0.0 | -1.0 | 0.0 | 0 (0/0/0) |
| 21 | 394.0 | 38.03 | 7.381 | 7.3389 | 7.2919 | -47.0 | 7.2919 | -47.0 | 0.0 | -1.0 | 0.0 | 0 (0/0/0) |
| 22 | 395.5 | 36.16 | 5.709 | 5.6669 | 5.7598 | 92.9 | 5.7598 | 92.9 | 0.0 | -1.2 | 0.0 | 0 (0/0/0) |
| 23 | 396.7 | 74.01 | 7.666 | 7.6239 | 7.5452 | -78.7 | 7.5452 | -78.7 | 0.0 | -1.3 | 0.0 | 0 (0/0/0) |
| 24 | 281.0 | 40.54 | 5.263 | 5.2209 | 5.2758 | 54.9 | 5.2758 | 54.9 | 0.0 | -0.2 | 0.0 | 0 (0/0/0) |
| 25 | 309.3 | 49.37 | 6.716 | 6.6739 | 6.7764 | 102.5 | 6.7764 | 102.5 | 0.0 | 0.7 | 0.0 | 0 (0/0/0) |
| 26 | 346.4 | 86.60 | 5.803 | 5.7609 | 5.7801 | 19.2 | 5.7801 | 19.2 | 0.0 | -1.1 | 0.0 | 0 (0/0/0) |
| 27 | 288.2 | 22.39 | 7.061 | 7.0189 | 7.0490 | 30.1 | 7.0490 | 30.1 | 0.0 | 1.4 | 0.0 | 0 (0/0/0) |
| 28 | 324.0 | 31.92 | 7.222 | 7.1799 | 7.2139 | 34.0 | 7.2139 | 34.0 | 0.0 | -1.1 | 0.0 | 0 (0/0/0) |
| 29 | 294.5 | 33.81 | 5.799 | 5.7569 | 5.6731 | -83.8 | 5.6731 | -83.8 | 0.0 | -0.5 | 0.0 | 0 (0/0/0) |
| 30 | 319.1 | 30.27 | 7.765 | 7.7229 | 7.7419 | 19.0 | 7.7419 | 19.0 | 0.0 | -0.6 | 0.0 | 0 (0/0/0) |
| 31 | 355.4 | 27.35 | 7.683 | 7.6409 | 7.5754 | -65.5 | 7.5754 | -65.5 | 0.0 | -0.7 | 0.0 | 0 (0/0/0) |
| 32 | 346.0 | 74.39 | 7.432 | 7.3899 | 7.4433 | 53.4 | 7.4433 | 53.4 | 0.0 | -1.6 | 0.0 | 0 (0/0/0) |
| 33 | 263.4 | 46.00 | 7.913 | 7.8709 | 7.8730 | 2.1 | 7.8730 | 2.1 | 0.0 | 0.4 | 0.0 | 0 (0/0/0) |
| 34 | 376.4 | 45.75 | 4.304 | 4.2619 | 4.1094 | -152.5 | 4.1094 | -152.5 | 0.0 | -0.4 | 0.0 | 0 (0/0/0) |
| 35 | 376.1 | 26.73 | 4.643 | 4.6009 | 4.6396 | 38.7 | 4.6396 | 38.7 | 0.0 | -0.4 | 0.0 | 0 (0/0/0) |

Errors at slow_cold over the pulses that gave them, of 33 pulses (the standard error is the sample standard deviation over the square root of n):

| Error | Mean (ps) | Standard error (ps) | RMS (ps) | n |
|---|---|---|---|---|
| Circuit stamps | -10.2 | 12.2 | 69.5 | 33 |
| Model stamps | -19.8 | 12.0 | 70.5 | 33 |
| Circuit less model | +9.6 | 6.7 | 39.2 | 33 |
| Stop edges | -0.4 | 0.2 | 1.0 | 33 |

Stamps that differ from the model's: 0 of 33 at 50 mV, 2 of 33 at 100 mV, 0 of 33 at 150 mV, 2 of 99 in all.

The frontend runs are of 2026-12-26 (`make toa-check` on the working tree of
commit ff8dfd6, the frontend at the converged step, trapezoidal rule at
trtol 1), each solved with the fit that the model bench made at that commit
at its corner. The runs of pulses 13 to 16 and 33 to 40 at tt, and 17, 18
and 36 to 40 at slow_cold, did not finish: they ran beside a clean-clone CI
run at a lower priority, several passed the bench's 45 minutes, and the
others were stopped when the session's time ran out. The stop edges of the
whole circuit and the model's stops agree to within 2 ps, so the estimate
from the edges is within 2 ps of the true ttoa for every pulse. The
circuit's stamps equal the model's for the same edges in 80 of 84 stamps at
tt and 97 of 99 at slow_cold (17 of 120 differed before the TDC decks were
converged and each bank's latency was built from its clock path). The
estimates from the stamps scatter by 57 and 70 ps rms, as the model's own
stamps do, so the means carry standard errors of 11 and 12 ps. The
difference between the circuit's and the model's estimate is −15.1 ± 7.7 ps
at tt and +9.6 ± 6.7 ps at slow_cold. It comes from four stamps at tt
(three of bank 0, one of bank 2) and two at slow_cold (bank 1), each one
code below the model's.

## Logic

The logic counts the wraps, synchronises each hit flag on both edges of wrap,
decodes the latched codes and writes the stamps. Its testbench (tb/) drives it
with the codes that the reference decode gives for each stop and checks every
stamp, valid and overflow: a stop at each of the 80 phases of a counter
period over 5 wraps on all three banks at 24 and 55.6 ps LSB, hit flags from
10 ps before to 10 ps after both wrap edges, 1 ns and double stops,
back-to-back measurements without rst_n, a comparator high at start,
calibration and overflow. The bench ran 892 measurements with 17,836 checks
and no failure, the reset test found no unknown output after rst_n, and
Verilator's lint gave no warning (logic bench, sign-off run).

The stock OpenROAD flow takes the logic to a routed block of 2,217 cells with
242 flip-flops on a 290 × 290 µm die (84,000 µm²). Each library corner is
timed at its own clock, 80 ring stages less 10 %, with a 5 % derate:

| Corner | Period (ns) | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow (1.08 V, 125 °C) | 4.00 | 0.152 | 0.194 |
| fast (1.32 V, −40 °C) | 1.73 | 0.083 | 0.065 |

Routing, antenna and electrical checks found no violation (flow bench,
sign-off run). The worst half-cycle path, from the opposite-edge synchroniser
to the wrap capture, has 0.54 ns of slack at slow and 0.28 ns at fast.

## Layout

![The drawn slice: level network below, comparator above](../layout/slice.png)

The slice is drawn by `layout/slice.py` with the kit's PCells and hand-placed
wires. The input pair is a cross-quad of four 8 µm units with a dummy at
each end of both rows, the diode and cross-coupled loads share one common
centroid row, and the two Rb of the level network lie on its axis, mirrored,
with the two Cc outside them. The comparator is 995.7 µm² and the level network 3147.7 µm² (sign-off run, slice configuration).

## Open items

`signoff/pending` lists every figure that is not met, with its best figure
and reason. Among them: the model's
fidelity between its nodes, each bank's own offset and the uneven ring bins
are not carried by the model, the slow corner's LSB is above the 50 ps
budget, calibration mode has no transistor run, and the ring and prescaler
have not been run at the crossings of the supply and temperature ranges.
