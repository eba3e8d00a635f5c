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
| start | in | CMOS | high for a measurement, low between measurements |
| rst_n | in | CMOS | logic reset, active low |
| cal, ref_clk, cal_edge[7:0] | in | CMOS | calibration mode, its reference clock (up to 200 MHz) and N |
| ts0, ts1, ts2 | out | 18 bit | stamps in LSB from start, for 50, 100 and 150 mV |
| valid[2:0] | out | CMOS | stamp written |
| overflow | out | CMOS | the measurement ran past 2^18 LSB |

Each reference-side Cc returns to vssa, so a bounce of the digital ground does
not reach the comparator inputs. The top level carries 10 pF of cap_cmim
decoupling on the digital domain and 5 pF on the analog one.

## Operation

Start is held low between measurements. Start low resets the prescaler and
gates its clock, stops the ring with its nodes at 1, 0, 1, 0, 1, clears the
three hit flags and clears the logic's wrap counter, synchronisers, valid and
overflow. Raising start releases the ring, whose first transition is the
NAND's.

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

## Limits of use

| Condition | Limit |
|---|---|
| Measurement window | 262,143 LSB from start: 6.29 µs at fast (24.0 ps), 9.3 µs at tt, 14.6 µs at slow (55.6 ps); past it overflow is set and a later stamp reads 262,143 |
| Shortest start-to-stop time | none: a comparator edge from the start edge on decodes right (ring sweep from 0.2 LSB after the ring's first edge, which comes about 4 LSB after start) |
| Start high after the last comparator edge | the logic writes up to 4.5 wraps after the flag: ⟨settle⟩ |
| Recovery after a held pulse | ⟨recovery⟩ |
| Comparator high at start | no stamp and no valid for that comparator until it falls and fires again |
| Second edge on one comparator | blocked by the hit flag from about 8 stages after the first |

## Specification

⟨spec table⟩

## Comparator and level network

⟨comparator table⟩

## Model and estimator

The model applies the delay law to the waveform at each comparator's gate. The
gate sees vin through the input pole (the 50 Ω source against Cc in series
with the gate) and the coupling high-pass of time constant tau, attenuated by
k = Cc/(Cc + Cin):

v_g(t) = k · HP_tau(LP_pole(vin))(t).

The comparator fires when the integral of v_g − V_trip from its crossing
reaches K/2, and its stop edge follows t0 later. On a gate ramp of slope S'
this is the law t0 + sqrt(K/S'), with K = 2·C_L·V_sw/g_m.

`make fit CORNER=...` runs the model bench at one corner on the extracted
bank. An AC run gives k, tau and the pole of each comparator. Ramps at 25, 50,
200 and 400 mV/ns and exponential pulses at A = 200, 300 and 400 mV and
B = 20, 50 and 100 MHz give V_trip, K and t0 by least squares, and what the
law misses at the nine pulses stays in a residual table, interpolated in A
and log B. DC sweeps give each comparator's trip levels and hysteresis,
.noise at the trip point its input-referred noise (1 kHz to 1 GHz), and a
.noise run of one level network alone checks that its rhigh makes kT/C noise.
A run of the TDC gives the LSB. The 100 mV/ns ramp and two pulses between the
nodes (250 mV at 30 MHz, 350 mV at 70 MHz) stay out of the fit and check it.

The estimator decodes each stamp to (ts + 0.5)·LSB, solves for ttoa, A and B
by Gauss-Newton with the law and its table, takes the closest pulse where it
misses no stop by more than half an LSB, and takes off a table of the
quantization bias over A and B that the model computes for its LSB.
`make estimate CODES=codes.csv` runs it on a codes file, and
`make sweep-estimate` maps its error over A and B.

⟨model table⟩

![Delay against input slope, law and transistors](figures/delay_slope.png)

![Systematic ToA error over A and B at tt](figures/toa_error.png)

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

⟨tdc table⟩

![Code error of the swept stops over the ring phase](figures/ring_phase.png)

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

⟨frontend table⟩

## Logic

⟨logic⟩

## Layout

![The drawn slice: level network below, comparator above](../layout/slice.png)

The slice is drawn by `layout/slice.py` with the kit's PCells and hand-placed
wires. The input pair is a cross-quad of four 8 µm units with a dummy at
each end of both rows, the diode and cross-coupled loads share one common
centroid row, and the two Rb of the level network lie on its axis, mirrored,
with the two Cc outside them. ⟨areas⟩

## Open items

`signoff/pending` lists every figure that is not met, with its best figure
and reason. ⟨open⟩
