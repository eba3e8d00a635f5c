# temtoa datasheet

temtoa stamps the rising edge of an envelope-detected UWB pulse at 50, 100
and 150 mV. Three continuous-time comparators fire at those levels and one
gated ring-oscillator TDC counts from start to each comparator edge in ring
stages. The circuit uses sg13_lv devices of IHP SG13G2 on an analog and a
digital supply, each 1.08 to 1.32 V, from −40 to 85 °C.

The level network and the comparator are drawn (one slice, repeated three
times in the bank) and simulated from their extracted netlists, with
capacitance only. The bias, the ring, the prescaler and the latch banks are
not drawn yet, so their figures are from the schematic with junction areas
and estimated wire loads. Each table says which.

## Operation

The user holds start low between measurements. Start low resets the
prescaler and gates its clock, stops the ring with its nodes at 1, 0, 1, 0, 1,
clears the three hit flags and clears the logic's counter, synchronisers and
valid flags. Raising start releases the ring, and its first transition is the
NAND's.

Each latch bank arms only once it has seen its stop low with start high. A
comparator that is low when start rises finds its bank armed already, so
arming adds no delay. A comparator that is still high from an earlier pulse
leaves its bank disarmed until it falls, so it gives no stamp and its valid
stays low, instead of the rest code that an unarmed bank would latch.

Each armed comparator edge clocks its latch bank once: five latches take the
ring taps, three take the Gray count q, and three more take q four stages
later (q_late). The bank's hit flag then blocks its clock, so ringing or a
second pulse cannot overwrite the code. The logic synchronises each flag to
the prescaler's wrap, picks q or q_late by the ring phase and writes

ts = 80·n + 10·bin(q) + f + 1

where n counts wraps, bin(q) is the Gray count in binary and f is the
bubble-corrected ring phase. The constant 1 brings the count, which runs from
the ring's first tap edge to the bank's sampling instant, close to the time
from start to the comparator edge. Read ts while start is still high.

For example, at tt one LSB is about 35.2 ps, so a comparator edge 7.7 ns
after start reads about 218 LSB.

## Limits of use

| Condition | Limit |
|---|---|
| Measurement window | ts is 18 bits and wraps after 262,144 LSB, 6.3 µs at fast; no overflow flag yet |
| Start high to the stamps | up to 3.5 prescaler wraps after the last comparator edge (10 ns at tt, 15.5 ns at slow_cold) |
| Comparator high at start | no stamp and no valid for that comparator until it falls and fires again |
| Second edge on one comparator | blocked by the hit flag from about 8 stages after the first |
| Recovery after a held pulse | the level network keeps about 18 mV on Cc after a 400 mV pulse held 100 ns at slow_cold; the model will state the interval |

## Comparator and level network

Each comparator input is coupled through a 26 × 26 µm cap_cmim (about 1 pF),
and a 1.2 MΩ rhigh resistor rests the signal input at VCM minus the threshold.
The reference input sees the same capacitor, to vssa, and the same resistor
to VCM, and both gates sit on a capacitor's bottom plate. The pair is 16 µm /
0.5 µm with a 40 µA tail, with 3 µm diode and 5.1 µm cross-coupled PMOS loads
(a ratio of 1.7) at 0.25 µm, a PMOS common-source stage with a 5 µA load and
an inverter buffer.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Delay at 100 mV/ns, 50/100/150 mV (ns) | 1.57/1.60/1.62 | 1.83/1.86/1.89 | 1.78/1.81/1.82 | 1.39/1.42/1.43 |
| Spread against 100 mV, 50/150 mV (%) | 1.8/1.0 | 1.8/1.2 | 1.3/0.5 | 1.9/0.8 |
| Input attenuation | 0.939 | 0.945 | 0.944 | 0.933 |
| Input pole delay (ps) | 12.2 | 12.1 | 12.6 | 12.4 |
| Coupling time constant (ns) | 1299 | 1552 | 2062 | 1025 |
| Hysteresis, full width at the gate (mV) | 20.0 | 16.3 | 17.7 | 19.8 |
| Drawn slice alone, delay at 100 mV (ns) | 1.61 | 1.87 | 1.82 | 1.43 |

All figures are from the extracted level network and comparator in the
sign-off run of `.ci/run` on 2026-12-25: delay, spread, attenuation and pole
from the delay bench, the time constant from the coupling bench (an AC run),
the hysteresis from DC sweeps up and down of the 100 mV slice (hysteresis
bench) and the slice alone from the slice configuration's bench, loaded by
one latch bank. Extraction adds 11 to 15 % to the delay. The whole bank draws
159.7 µW at tt with the ring gated off (standby bench, a transient).

At tt the 30 fixed-seed samples of the mismatch bench give an offset sigma of
2.81, 2.68 and 2.44 mV at 50, 100 and 150 mV and a delay sigma of 32.3 ps at 100 mV (sign-off run, extracted), referred to vin through the level network. `doc/mismatch.md`
records the same run at slow_cold and fast, and `doc/crossings.md` the
comparator at the crossings of the supply and temperature ranges.

## TDC

The ring is five identical NAND2 stages, four with the enable tied high.
Every node drives the next stage and one tap buffer, and only the taps reach
the latches and the prescaler. The tap t3, which rests low, clocks the
prescaler through a gate that start holds closed during reset, so the first
count edge comes at stage 3 and the reset count fits from the ring's first
edge on. The prescaler is three TSPC flip-flops counting in Gray code, and
the other taps carry a dummy that loads them as the clock gate loads t3. Each latch
bank holds eleven static master-slave flip-flops (five taps, q and q_late),
an arm latch and a set-only hit flag.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Stage, one LSB (ps) | 35.5 | 55.6 | 55.1 | 24.0 |
| Start edge to first NAND transition (ps) | 40.9 | 57.3 | 60.5 | 30.4 |
| Start to the first t0 edge (stages) | 4.10 | 3.95 | 4.04 | 4.20 |
| Bin spread, largest minus smallest over mean (%) | 0.9 | 18.9 | 15.0 | 13.1 |
| Prescaler delay from the t3 edge, mean and spread (stages) | 7.39, 0.44 | 7.46, 0.36 | 7.66, 0.35 | 7.33, 0.56 |
| q edge as the latches see it (stages after 10k) | 0.36 | 0.53 | 0.72 | 0.25 |
| Late clock after the bank clock (stages) | 4.14 | 4.20 | 4.25 | 4.06 |
| Swept stops with a count, late-count or hit error | 0/0/0 | 0/0/0 | 0/0/0 | 0/0/0 |

All from the ring bench in the sign-off run of 2026-12-25 (schematic with
estimated wire loads). Its timing deck gives the first seven rows, and its
ten sweep parts put stops through the first 13 stages after the ring's first
edge and next to the first q1 and q2 edges and the wrap on all three banks,
with a held stop across the start rise. At slow, slow_cold and fast the bins
alternate between the rising and the falling tap edges, which the model must
carry. `doc/ring_sweep.md` describes the sweep.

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

Each stamp is compared with its comparator's stop crossing, counted from the
start crossing, in the LSB measured from the ring's period in the same run.
A missing stamp counts as 1000 LSB.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Main pulse, worst stamp error (LSB, row ≤ 1.5) | 0.05 | 0.97 | 0.93 | 0.86 |
| Cases 2, 3 and 4, worst stamp error (LSB) | 0.69/0.79/0.64 | 0.79/0.85/0.66 | 1.09/0.45/0.67 | 0.61/0.81/0.71 |
| Case 1, package model, worst stamp error (LSB) | 0.35 | | | |
| Main pulse stamps, 50/100/150 mV (LSB) | 218/255/314 | 144/168/206 | 143/167/204 | 313/367/453 |
| Start to the first t0 edge (LSB) | 4.17 | 4.02 | 4.11 | 4.29 |
| Stop to bank clock, banks 0/1/2 (LSB) | 2.68/2.70/2.73 | 2.69/2.69/2.71 | 2.70/2.70/2.71 | 2.72/2.74/2.79 |
| Case 2 stop width (ns) | 2.86 | 2.65 | 2.64 | 2.84 |

From the frontend bench in the sign-off run of 2026-12-25, with the drawn
cells extracted and the TDC on its schematic. Case 4 wrote no stamp for the
comparator that was high at start at any corner. With the package model the
supply pins moved by up to 5.0/7.0/13.9/13.0 mV (vdda, vssa, vddd, vssd) while the ring
ran. The bank-to-bank differences of the stop-to-clock path are what the
model's bank skew will carry.

## Layout

![The drawn slice: level network below, comparator above](../layout/slice.png)

The slice is drawn by `layout/slice.py` with the kit's PCells and hand-placed
wires. The input pair is a cross-quad of four 8 µm units with a dummy at
each end of both rows, the diode and cross-coupled loads share one common
centroid row, and the two Rb of the level network lie on its axis, mirrored,
with the two Cc outside them. The comparator is 995.7 µm² and the level
network 3147.7 µm² (sign-off run, slice configuration).

## Open items

The model and estimator, the calibration mode, the logic's own bench and
flow, an overflow flag and the layout of the TDC are not built yet.
`signoff/pending` lists them with every figure that is not met.
