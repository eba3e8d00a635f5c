# Design notes

Failures met while building temtoa, with their cause and the fix. Figures name
the bench and corner that gave them.

## Delay bench measured at a threshold ngspice never saw

The first delay bench measured the comparator edges at `val={vdd/2}` inside
`.control`. Brace expressions are not evaluated there, so the measures failed,
and a failed measure keeps an old value. We now pass the half supply with
`.csparam half={vdd/2}` and measure at `val=$&half`.

## Latch-bank clock edge too slow

The bank's clock gate was a NOR with two stacked PMOS devices. At tt it gave a
clock edge of about 150 ps, four ring stages, so the latches sampled a smeared
ring phase. The gate is now a NAND followed by a strong inverter.

## First comparator three times too slow

The first comparator had 1 um long PMOS loads, a 20 uA tail and a 10 uA
output load. Its delay at 100 mV/ns was 3.39, 3.64 and 4.00 ns at tt and up to
4.42 ns at slow, against the 2.5 ns row (delay bench). Node a carried more
than 100 fF and had to swing about 0.5 V. A 1.0 um pair with 0.25 um loads and
a 40 uA tail reached 1.86 ns at tt but 2.83 ns at slow_cold. The final design
keeps the 16u/0.5u pair for matching, shortens the loads to 0.25 um, raises
the tail to 50 uA and drops the output load to 5 uA. It gives 1.0 to 1.2 ns at
every corner (delay bench, all four corners).

## Hysteresis lost with short loads

With 0.25 um loads and a cross-coupled ratio of 1.3 the hysteresis vanished,
because the loads' output conductance cancels the extra gain of the cross
pair. A ratio of 1.6 restores about 11 mV at tt, 8.5 mV at slow_cold and
13 mV at fast (DC sweeps up and down of one comparator). At slow the first
stage is still not bistable and the comparator shows no hysteresis. Stronger
cross-coupling (ratio 1.8 to 2) gave 22 to 32 mV at tt and still none at
slow, and moving the output stage's trip into the latched region cost up to
2.9 ns of delay at slow. This stays open.

## Operating point lost at slow_cold

At slow_cold the delay bench's operating point failed with "timestep too
small" after gmin and source stepping lost the ibias node. Nodesets did not
help. The decks set `.option rshunt=1e12`, which ties every node to ground
through 1 TΩ. It moves no figure at tt in four digits.

## Ramp ended before the comparators fired

The delay bench's ramp stopped at 0.25 V, so the 150 mV comparator of a slow
design saw its slope end before it fired. The ramp now runs at 100 mV/ns to
0.4 V.

## Wide d_cosim ports garbled under Icarus

The logic's wrapper first took one 39-bit input vector. Under Icarus the bits
arrived garbled, because ngspice's Icarus interface holds each port in one
32-bit word. The wrapper now has ports of 32 bits or fewer (control, one
vector a bank, valid and the three stamps).

## Logic started from unknown state

`clear_n` never fell while start was low at time zero, so the first
measurement ran from unknown flip-flops. The wrapper gives the logic a 1 ps
start pulse at time zero, and the bench's rst_n starts high and is then
pulsed low.

## Stops late in the prescaler cycle decoded one wrap high

Stops that captured Gray counts 6 and 7 decoded 80 LSB high (1516 of 6108
cases in an Icarus sweep of the stop). The opposite-edge synchroniser sees
them on the same rising wrap edge as counts 0 and 1 of the next cycle. The
decode now takes one wrap off for counts 6 and 7. The same sweep then gave no
error over about 2000 measurements in a row without rst_n.

## Count delay out of step between decode and logic

After the prescaler was reworked its outputs change about eight stages after
the t4 edge, and the reference decode moved to a count delay of 8 while the
RTL kept 4. On transistors at tt the stamps were 8.7 and 9.6 LSB low. The
frontend bench now compiles the RTL with the count delay of the reference
decode.

## Frontend bench step capped at 5 ps

`.tran 5p` capped the time step, and the whole circuit ran at about 8 s of
CPU a nanosecond. The bench now lets the error control choose the step. The
comparator edges moved by about 2 ps.

## TSPC sampling latch corrupted by a moving input

The first unit latch was a TSPC flip-flop. At 35 ps a stage and about 80 ps
tap edges, two or three taps are in transition at every sampling instant.
When d rose 30 ps after the clock edge, x fell and cut the discharge of the
dynamic node y, which stuck at 0.4 V, so qb sat at mid-rail. The ring bench
at tt read 50 of 60 swept stops with a wrong phase. The latch is now a static
master-slave flip-flop with a clocked-inverter input and local clock
inverters, which regenerates to a clean bit whatever d does after the edge.

## Master-slave latch sampled rising and falling inputs 77 ps apart

In the first master-slave version clk cut the input's pull-up and clkb cut
its pull-down one inverter later, behind a weak stacked PMOS. Rising and
falling inputs were sampled 77 ps apart at tt. Each half is now cut from a
local clkb and clkd pair and the input stack is ratioed, so the two are
within 1 ps at every corner (latch probe decks, all four corners).

## Latch sampled ahead of its clock

The master's own delay from d to its storage node made the latch sample
about 40 ps before its clock edge at tt. Two more local clock inverters delay
the cut, and it now samples about 0.45 stage after the clock's mid-point at
every corner.

## Ring bins 30 % uneven

With a NAND stage unlike the inverters, a tap buffer that rose and fell at
different speeds and a large dummy load, the bins differed by 30 to 35 % at
tt. Every stage is now the same NAND2 (the enable tied high on four), the tap
is ratioed for equal edges and the dummies copy the prescaler's small clock
buffer. The ring bench gives 0.8 % at tt, and at slow and fast the bins
alternate within 0.09 LSB of the mean. Widening only the NAND's enable device
had made the slow bins alternate between 46 and 64 ps, so every device of a
stage is scaled together.

## Ring bench counted a fixed latency as phase errors

Referring each stop to the start and stop pins made all 60 swept stops phase
errors at tt once the latch was fixed, because the start and clock-path
latencies add two to three stages. The bench now refers each stop to the
first t0 edge after start and to its bank's own clock.

## No count for a stop right after start

The prescaler was clocked by t4, which rests high, so it got no edge at start,
and a stop within about seven stages of the ring's first edge read the same
codes as a stop one ring period later and decoded 10 LSB late. No decode can
tell the two apart. The prescaler is now clocked by t3, which rests low and
first rises at stage 3, so q moves near stage 10k + 1 and the reset count 0
fits the decode from the ring's first edge on. The dummy load moved to t4 and
the count delay of the decode and the logic became 2. The ring bench sweeps
stops from stage 0.2 to 12.8 after the first edge on every bank.

## Clock edge during the prescaler's reset

With the clock moved to t3 but not gated, the ring's last edge after start fell
clocked the prescaler while it was in reset. q1 was left set, and 18 of 21
stops in the next cycles decoded wrong (ring bench part 0, tt). The clock
buffer's first stage is now a NAND with start.

## Prescaler bits spread over 1.5 stages

A 0.4 um signal NMOS in the new clock gate slowed the clock edge, the bits'
delays spread 1.5 stages at tt and at slow_cold counts 6 to 8 came one period
late (ring timing deck). Buffering the next-state inputs then made count 7 one
period late at slow. The gate now has 0.8 and 2.4 um NMOS, the tap dummies
match its input, s0b and s1b carry dummy gates that equal the load of s2b, and
the pass gate of d0 takes a re-inverted s1. The spread is 0.36 stage at slow
and slow_cold, from 1.0 to 1.3 before, and the late-count error of the denser
sweep at slow is gone (ring bench, 2026-12-25).

## Count delay 1 gave late-count errors

With q moving near stage 10k + 0.5 the count delay looked like 1, but the
latches see q about 1.3 stages into the count period, and three of 84 swept
stops at slow had a late-count error. The count delay is 2.

## Held stop gave a valid stamp

While start was low the bank's clock followed stop, so a comparator still high
from an earlier pulse latched the rest code and set the hit flag as start
rose, and the logic wrote ts = 9. Each bank now has an arm latch that follows
the inverse of stop while start is low and only sets, on a low stop, once start
is high. A held stop neither clocks the latches nor sets the flag (ring bench
part 6, and frontend case 4 with the 50 mV comparator high at start).

## Ring bench too slow at slow_cold

At −40 °C ngspice takes about 2.7 times longer per iteration than at slow
(8 ns timing deck: 186 s against 65 s for the same number of iterations),
and the master-slave latch doubled the banks' transistor count. The ring
bench did not finish within its 30 minutes at slow_cold. It is now a timing
deck and ten sweep parts that signoff runs side by side, each under error
control without the 5 ps step cap, which moved the tt stage by 0.6 % (35.30
against 35.51 ps). The longest part took 8 minutes at slow_cold on a loaded
machine.

## Frontend bench too slow at slow_cold

The frontend ran three measurements in one deck and did not finish in its 60
minutes at slow_cold. Its cases now run side by side, one deck each, and the
main pulse arrives 5 ns after start instead of 20 ns. A single case still
took over 20 minutes at slow_cold against 4 minutes at slow. A looser reltol
(1e-3) halved the time at tt but moved the stamps by 3 to 4 LSB, and KLU was
no faster and reported a singular matrix, so neither is used. The cause was
the conditioning of the gated and dynamic nodes at −40 °C, where the
transistors leak almost nothing: a 1 TΩ shunt on every node (`rshunt=1e12`
in the sign-off options) made the ring's timing deck 4.6 times faster at
slow_cold (41 s against 190 s) and moved its start by 0.5 ps and its eighth
count edge by 0.2 ps. At tt the stage and start did not move in four digits.
The main case now takes about 7 minutes at slow_cold.

## Stamps of slow comparators written after start fell

The first split frontend bench kept start high for 2.5 ns of comparator
delay and 3.5 wraps after the pulse's 150 mV crossing. At slow the 150 mV
comparator took 3.5 ns on the main pulse, whose slope there is about
30 mV/ns, and the logic writes a stamp up to 3.5 wraps after the flag, so the
stamp came after start fell and was missing (frontend, slow, CI run). Start
now stays high for 4.5 ns and 4 wraps.

## Held level too small for the 50 mV comparator

The frontend case with a comparator high at start first held vin at 75 mV,
25 mV over the lowest threshold. The low-power comparator took about 5 ns to
fire on that overdrive, so stop0 was still low when start rose (frontend case
4, tt). The case holds 85 mV and waits 9 ns before start.

## Tail drawn with short fingers

The kit PCell's w is the total over all fingers, and the layout script first
passed w/ng, which drew the tail with 1.25 um fingers. LVS found 9 NMOS
against 6 and a split tail net. The script passes the total width.

## Stacked vias and dummies off the rules

Pads of 0.385 um put the Metal2 to Metal4 edges off the 5 nm grid, and 0.29 um
middle pads broke the Metal2 minimum area of 0.144 um². A tie bar thinner than
the gate-contact pad left 0.18 um notches (M1.b), and short Metal2 stubs broke
M2.d. The pads are 0.39 um, the bar is as tall as the pad and every Metal2
track is at least 0.6 um long (slice DRC).

## Gate inputs on unequal plates

The first level network took inp on the signal Cc's bottom plate and inn on
the reference Cc's top plate. Extracted, inp carried 10.9 fF of wiring against
6.6 fF on inn, and the delay bench's attenuation fell from 0.950 to 0.939 at
tt. Both gates now take a bottom plate and the reference Cc's top plate goes
to vssa.

## Extraction slows the slice

Extraction adds 11 to 15 % to the slice delay at every corner (slice bench),
because nodes a and b carry about 10 fF of wiring each.

## Short pulse too short for the low-power comparator

The split frontend bench drove its short-stop cases with a 0.5 ns, 400 mV
pulse. With the 40 µA tail the 100 and 150 mV comparators did not fire on it
at any corner, so those stamps were missing (frontend cases 2 and 3, CI run).
On a 100 mV/ns ramp the comparator fires once its overdrive integrates to
about 130 mV·ns at tt and 175 mV·ns at slow, and 250 mV for 0.5 ns is short
of that. The cases use a 1.2 ns pulse.

## Planted resistor fault shorted in extraction

The planted level-network fault first drew each Rb as one segment (b=0).
Its terminals then lie at opposite ends, and the layout script, which wires
both from the same end, shorted vset to inp and vcm to inn, so extraction
failed and the fault was not caught (CI run). The fault now draws four
segments (b=3), whose terminals lie at one end like the design's ten, and
the coupling time constant falls to 406 ns at fast.


## Stop selector added two LSB of latency

The calibration selector put two NAND gates in front of each bank's clock
gate. The stop-to-clock path grew from 2.4 to 4.8 LSB at tt (ring bench), and
every stamp read 2 to 3 LSB late (frontend bench, case 0, at tt). The path is
made of gates, so it stays near 4.8 LSB at every corner, and the decode's
stamp offset went from +1 to −2. The frontend's errors were then −0.4 to
0.1 LSB at slow and −0.6 to 0.0 at fast (case 0 of each). At tt the run with
the old offset, less the 3 LSB, gives −0.9 to 0.1. The logic holds a stamp
that comes out below zero at 0.

## Held stop clocked its bank as start rose

With the selector in place, the ring sweep's held stop, which rose 6 stages
before start and 6 stages after start fell, clocked its bank 0.3 ps after
the start crossing at tt (ring bench, part 6). While start is low the clock
gate opens again about 8 stages after start falls, so a stop that rises in
that window clocks the bank once, by design, and here the clock landed on
the start edge. The latches took the rest code and no flag set. The sweep's
held stop now rises 2 stages after start falls, as a comparator left high
by an earlier pulse would.

## Trip levels swept around the wrong level

The model's first DC sweeps moved each rest level 50 mV about its own value,
which never reaches the trip point at vcm, so no measure found an edge. The
sweeps now run about vcm, 25 mV each way in 0.25 mV steps.

## Exponential pulse writer never ended

The PWL writer looped while begin + t was below the end time. For some
values begin + (end − begin) rounds below end, so the loop never ended and
the model bench hung at its first pulse. It now counts t up to the span.

## Network noise swamped by the source

The first check of the level network's noise integrated v(inp) up to
100 GHz and gave 264 µV against 64 µV of kT/C at tt. The 50 Ω source puts
0.9 nV/√Hz on the gate through Cc up to the input pole, which adds about
260 µV. Integrated to 100 MHz, above the network's 130 kHz corner, the gate
carries 63.5 µV, and the check now asks for 0.7 to 1.3 times kT/C.

## Delay law misses exponential pulses

Fitted on ramps alone, the law t0 + sqrt(K/S) with the trip level as a third
term missed the transistors by up to 1.4 ns on exponential pulses at tt, at
A = 200 mV and B = 20 MHz where the 150 mV comparator sees little overdrive
(model bench). The trip level from the ramps was 5.7 mV above the static one.
Refitted on the fit ramps and nine pulse nodes (200, 300 and 400 mV at 20,
50 and 100 MHz) together, the law missed by up to 51 ps, and a residual
table at the nodes, linear in A and log B, left up to 14 ps at tt, 22 ps at
slow and 36 ps at slow_cold between them. The estimator fed with the
transistors' own stop times at two points between the nodes was off by 7,
31 and 42 ps. It multiplies a stamp error that differs between the
comparators by 3 to 14, so law and table must hold to about 1 ps.

To see where the law went wrong we ran 81 pulses outside the bench at tt
and slow_cold (A from 200 to 400 mV in 25 mV steps, B at 20, 25, 30, 40, 50,
60, 70, 85 and 100 MHz) and fitted candidate laws to the nine nodes. The
first stage was then modelled as a leaky, saturating integrator,
s' = sat(g - trip_v) - s/tau_c with sat(d) = d/(1 + d/v_sat), firing at
s = K/2. The misses for the 50, 100 and 150 mV comparators, rms and
largest, are below. The rms is over the nine nodes in the first two rows
and over all 81 pulses in the others, and the largest is over all 81.

| Law, fitted on | tt (ps) | slow_cold (ps) |
|---|---|---|
| plain integral, ramps and nodes | 11/25, 16/41, 24/61 | 45, 48, 54 (rms) |
| leak, ramps and nodes | 9/17, 10/22, 12/31 | 45, 48, 51 (rms) |
| leak and saturation, ramps and nodes | 5/12, 3/8, 9/28 | 39/69, 33/63 (fit stuck) |
| leak and saturation, nodes only | 0.7/2.5, 1.6/4.7, 8/34 | 11/25, 8/20, 9/17 |

The leak alone did little at slow_cold. There the 50 mV comparator's delay
on the 200 and 400 mV/ns ramps is 1673 and 1645 ps, against 1791 ps at
100 mV/ns, which no integrator without saturation follows. The fast ramps
still miss the pulses' law by up to 0.25 ns at slow_cold, beyond the slopes
that any pulse of the range puts on a gate, so they now enter the fit at a
weight of 0.05. A sharper saturation, d/sqrt(1 + (d/v_sat)^2), fitted
slow_cold's 50 mV comparator to 6.9 ps rms (18 ps largest) and tt's to
1.1 ps, and was not taken further.

What the law leaves is smooth except below 250 mV for the 150 mV
comparator, where its stop moves by about 0.3 ns per mV of trip at 20 MHz.
On the 81 pulses, the nine nodes with linear interpolation missed by up to
32 ps at tt and 22 ps at slow_cold. Twenty nodes (200, 225, 250, 300 and
400 mV at 20, 30, 60 and 100 MHz) brought this to 4.8 and 7.3 ps linear,
and to 3.5 and 1.4 ps with parabolas blended between neighbouring
intervals. Cubic splines rang near 200 mV (9.7 ps at tt), and interpolating
in log(A - 170 mV) or 1/(A - 170 mV) was no better than in A.

Two faults turned up in the bench. The leaky law for the 150 mV comparator
fired only above 168 mV at its gate at tt, against a DC trip of 160 mV, and
the estimator found no pulse for 1600 start phases near 200 mV. The fit
now holds the law's static trip at or below the DC trip. With parabolas,
the table held flat beyond 400 mV and 100 MHz left the estimator without a
pulse for 172 of 200 phases at that corner at slow_cold, so a quadratic
table now runs on linearly above its top nodes.

The bench now runs the twenty nodes and seven points between them: 210 mV
at 22 MHz, 240 at 45, 215 at 85, 275 at 25, 330 at 75, 370 at 22 and 385 at
95 MHz. With the quadratic table the estimator on the transistors' own stop
times at those points is off by at most 2.0, 1.3, 1.8 and 2.4 ps at tt,
slow, slow_cold and fast (model bench runs, one per corner), and the table
misses one stop by up to 17 ps, at 210 mV and 22 MHz for the 150 mV
comparator.

The quantized estimator has not caught up with this. With the quadratic
table it finds no pulse for 66, 6 and 41 start phases at slow, slow_cold
and fast, at interior points such as 375 mV and 55 MHz, and the systematic
error is 26.8 ps at slow and 39.0 ps at slow_cold, against the
specification's 20 ps (tt 0 phases and 6.0 ps, fast 16.4 ps). The same fits
with a linear table find every phase at those interior points, but at
slow_cold they leave 76 phases without a pulse at the top corner and the
transistors' ToA off by 9.8 ps, so the bench keeps the quadratic table.
The bench takes 2 min 45 s to 3 min 5 s a corner, against about 1.5 min
before, mostly for the 27 pulse runs.

## ToA bias from quantization

With a plain Gauss-Newton solve on bin-centre stop times, the mean ToA error
over 200 start phases reached 28 ps at tt (A = 400 mV, B = 100 MHz) and the
solve found no pulse for 30 phases at slow, where the LSB is 55.6 ps (model
bench). The estimator now takes the closest pulse where it misses no stop by
more than half an LSB, and takes off a bias table over A and B that the model
computes for its LSB. We tried three forms of the table at tt and slow:
the mean bias at each node (19.3 and 8.7 ps worst between the nodes), one
refinement for the spread of the estimated A and B (16.4 and 12.9 ps) and six
refinements (12.3 and 34.6 ps). The six diverged between the nodes at slow,
so the estimator keeps one.

## Law fit stuck at the slow corners

In the first sign-off run with the model (CI run of 2026-12-25) the law's
least-squares fit started from the ramps alone and ended in a poor minimum at
slow and slow_cold: the law missed the pulses by up to 132 ps, the table by
64 ps between its nodes, the estimator found no pulse for 192 start phases at
slow, and the systematic ToA error was 195 ps at slow and 34 ps at slow_cold.
The fit now also starts from a grid of 27 points of trip level, K and t0 and
keeps the best. On the same transistor runs the law then misses by up to
101 ps at slow and 125 ps at slow_cold, no phase fails, and the systematic
error is 12.9 and 13.8 ps (recomputed from that run's records).

## CI longer than its aim

The clean-clone CI run took 2895 s with the model, the logic bench and the
flow added, and 2502 s at commit 840266f (CI runs of 2026-12-25), against an
aim of 30 minutes. The frontend's 17 runs took about 8 minutes each, the
ring's 44 runs about 2 minutes and the 30 mismatch samples about 2.5
minutes, about 270 CPU-minutes in all on 8 cores, and the frontend's cases
started only after the ring's sweep parts, since signoff starts its runs in
the order of the specification's rows. The causes and fixes:

- The frontend ran at trtol 1, which XSPICE imposes (Frontend bench at trtol
  1 below); at 7 it takes less than half the time.
- The delay and mismatch decks forced a 2 ps step for the whole transient,
  including 5 ns of flat input. A 10 ps limit moved the delays by 0.03 ps
  and halved the decks' time (delay at slow: 26 s against about 110 s).
- Each of the ten ring sweep parts ran its own pilot deck (about 18 s) and
  warm-up cycle. The same 38 cycles now run as five parts, 125 to 166 s each
  against about 100 s for each of the ten.
- The frontend's own rows now come first among the own rows, so its cases
  start before the ring's parts, and its pilot deck runs the ring for 2 ns
  instead of 3.

The CI run at commit cad6aa0 then took 1516 s (25 minutes), with the spec
check at 1285 s against 2247 s, and every figure but the whole circuit's
equal in the digits that the datasheet prints.

## Frontend bench at trtol 1

With any XSPICE device in a deck, ngspice lowers trtol from 7 to 1 ("Reducing
trtol to 1 for xspice 'A' devices"), and the frontend's adc_bridge and d_cosim
are such devices. Its time points came 3.5 ps apart against 7.4 ps for the
same deck without them, and one bridge with a single input was enough. `set
xtrtol=7` in the deck's control section keeps the 7 that every other bench
runs with (`.option trtol` is overridden). For the main pulse at tt the run
took 200 s against 480 s; the comparator edges moved by less than 0.1 ps,
and the ring's stage from 35.21 to 35.48 ps, next to the 35.50 ps of the
TDC-only pilot deck, which has no XSPICE device. The stamps are judged
against the stage of their own run, so the worst error at tt went from 0.87
to 0.41 LSB, and at fast from 0.59 to 0.77 LSB (runs of 2026-12-25, the
deck of the CI run at 840266f run again by hand with the setting, and
`signoff sim ... frontend --corner fast`).

## Systematic ToA error on a finer grid

Judged on 9 × 9 points of A × B, the systematic ToA error met its 20 ps at
every corner (16.4 ps at tt). On a grid of 5 mV by 1 MHz the same model and
estimator gave 50.8 ps at tt, with 30 start phases that the estimator left
out because no pulse fitted their stamps within half an LSB. Leaving phases
out biases the mean, and the bias table's five B nodes could not follow the
bias, which changes as fast as the fractional parts of the stop differences
do. At A = 400 mV and B = 100 MHz (tt) the three stamps sit only 10 and
21 LSB apart, and over one LSB of start phase the estimate lands on three
stamp patterns that solve to A of 365, 313 and 580 mV, with ToA errors of
+65, +95 and −112 ps. The mean of −27.5 ps is a small difference of large
numbers.

The estimator now always answers with the closest pulse, the mean over the
start phase is exact (the stamps only change where a stop crosses a bin edge,
so 31 segments of one ring period carry the whole average), and the grid is
halved until its worst stops moving. We tried these bias corrections on the
tt and slow_cold fits of the model bench (`signoff sim` of 2026-12-25, 41 × 129
points for the judged grid unless given):

| Correction | tt (ps) | slow_cold (ps) |
|---|---|---|
| none | 29.8 | 19.6 |
| table of 5 × 5 nodes at 200 phases, one refinement (the previous estimator, 21 × 33 points) | 21.6 | |
| table of 24 × 33 nodes at the solved A and B, exact phase average (33 × 33 points) | 22.0 | 16.8 |
| the same with one fixed-point refinement of the nodes | 21.0 | 20.2 |
| the same with two refinements | 21.0 | 25.2 |
| table smoothed over the fractional stop differences | 26.5 | 15.5 |
| a correction for each stamp pattern, the mean over the patterns' pulses | 28.7 | 45.7 |
| a minimax correction for each stamp pattern (linear program), on points it was not fitted on | 60.1 | 59.8 |
| the estimator's bounds set to the judged range | 21.7 | 21.8 |
| a table of 24 × 33 nodes whose worst mean error over 42 × 66 training pulses is least (linear program), judged on 65 × 65 points that it was not trained on (the law of that day) | 6.2 | 8.2 |

Every correction that is the mean error of some set of pulses leaves the
worst point where it was, because stamp patterns that solve to one A and B
come from pulses whose means differ by tens of ps. A table fitted for the
least worst error over many pulses does not have that problem: the node
values are free to be whatever brings the worst down, and bilinear
interpolation between 792 nodes keeps them from fitting single pulses. The
training pulses lie between the points of every judged grid and a little
past the judged range, so the row is judged on points that the table has
not seen. The estimator keeps this table for the LSB that the stamps are
decoded with: the fit carries one for its own LSB, and a decode LSB more
than 0.5 % away makes a new one (about a minute).

## Bank latencies short of the whole circuit at slow

The TDC model's bank latencies come from the TDC alone and are checked
against the whole circuit (`bank_latency`, 0.1 LSB). With the stops through a
copy of the comparator's output inverter, driven by a kit inverter, the check
gave 0.077 LSB at tt and 0.154 at slow. Two stops of bank 1 read one code
higher in the whole circuit. Its stop to clock path is 0.03 to 0.1 LSB longer
there, and the latency range of the TDC alone is 0.155 LSB wide at slow.

In the whole circuit the comparator's d node (the output inverter's input)
falls from 80 to 20 % in 2.1 to 2.2 LSB at slow and 2.2 to 2.8 LSB at tt. We
tried three changes. The first two are one run of part 1 of the model bench
at each corner, and the third refits the stored stops of the kit inverter
run.

| Change | tt | slow |
|---|---|---|
| d driven by a linear 2.4 LSB fall, rising tap boundaries shifted by a fitted offset | 0.154 | 0.308 |
| as above, with the drawn comparator's 2.6 fF of wiring on the stop | 0.154 | 0.231 |
| the fitted offset alone, kit inverter driver | 0.154 | 0.308 |

With the slow d edge alone the stop still rose in 57 ps (20 to 80 %) at
slow against 62 ps in the whole circuit, and the stop to clock path stayed at
4.75 LSB against 4.82. The wiring brought it to 4.79 LSB. The fitted offset
went to −0.15 to −0.18 LSB, narrowed nothing, and pulled the model's
latencies down by about 0.1 LSB, away from the whole circuit. Without the
offset the slow d edge also failed (0.154 at tt, 0.231 to 0.308 at slow),
because with it the TDC alone's codes fit no single latency at slow (one or
two misses in each bank). The TDC deck took up to 336 s at slow against
253 s.

Adding the measured difference in the stop to clock path to the kit inverter
run's latencies gives 0.077 LSB at both corners, so the gap is in the clock
path and not in the bins. The bench therefore keeps the kit inverter driver
and one set of boundaries, and it reports the whole circuit's d fall time
(`circuit_d_fall{b}_lsb`) next to the clock paths.

The fix was to let the comparators drive the stops of the model's own run:
the bank and the TDC on one supply, twenty box pulses into the comparators,
each shifted by 11/20 LSB more against start. The stop edges then have the
comparator's own shape, and the check gave 0.077 LSB at tt, slow and
slow_cold and 0.000 at fast (model bench part 1, runs of 2026-12-26, and the
sign-off run at commit 65405de). The deck of the bank and TDC took about
12 minutes at slow_cold under the load of that sign-off run.

## Solve caught in a far local minimum

With the leaky, saturating first stage in the law, the delay-free guess put
A at its 800 mV bound for some stamp triples, and Gauss-Newton ended there
in a local minimum about 100 ps from every stop. At A = 331 mV and
B = 66.9 MHz (tt fit of the model bench, 2026-12-26) most start phases solved
to A = 750 to 800 mV and B = 20 MHz, and the mean ToA error was −109 ps, while
the same stamps solved from the true pulse to within 6 ps. The systematic
error over 33 × 33 points was 112 ps before the bias table. A row whose
largest stop mismatch after the first solve is above 25 ps (`RESTART_S`),
or not finite, is now solved once more: the twelve pulses of `RESTARTS` (A
of 220, 300, 400 and 600 mV by B of 25, 50 and 100 MHz), each placed so that
its first stop meets the earliest stop time, are scored by their squared
mismatch to the three stops, Gauss-Newton starts again from the one that
misses them least, and the row keeps the second solve where its squared
mismatch is lower than the first's. The 6.9 ps on the same grid before the
table was measured with the first form of the restart, which solved a row
above 0.5 ps again from each of the twelve pulses in turn until it came
within 0.5 ps, and kept the closest.

## Bias table nodes at their bounds

The first linear program for the bias table held its nodes within 5 LSB at
a negligible cost on their size. Nodes that few training pulses reach then
went to ±5 LSB and cancelled each other at the training pulses, and between
them the table took off up to 177 ps: 78.9 ps systematic error at tt against
6.9 ps without the table (tt fit of the model bench, 2026-12-26). Nodes are
now held within 1.5 LSB with a cost of 0.01 on each node's size against the
worst error (both in LSB). On the tt and slow fits of the same day the table
then brought the worst over 33 × 33 points from 6.9 to 2.3 ps and from 26.4
to 6.2 ps, with every node within −0.3 to 0.9 LSB.

## CI far above its aim again

The sign-off run of `.ci/run` at commit 65405de (2026-12-26) took 2685 s for
the spec check alone, against about 1400 s before the model carried the TDC.
Each corner's model bench now runs the comparator bank and TDC over twenty
start cycles (about 12 minutes at slow_cold under load), its part 1 runs that
deck again beside the whole circuit over thirteen start phases (about
11 minutes), and the bias table, the refined grid and the precision take
2 to 8 minutes of Python. The planted wiring fault then reruns the model
bench at tt with a bank whose stamps fit no pulse, so nearly every solve
restarted twelve times, and that run alone took over 40 minutes. A solve now
restarts once, from the spread pulse that misses its stops least, which
keeps the systematic figures of every corner and halves the Python time.
That run ended the CI run with SIGNOFF FAIL (faults 3 of 4) after 5480 s,
because the model bench did not finish within its 45 minutes under the
fault. The wiring fault is now checked on the delay row, where the slip
makes the 150 mV comparator fire at 100 mV and its delay spread reads 30.6 %
at tt (`signoff sim` of the delay bench on a patched copy); it still moves
the model's figures (the estimator on the whole circuit's stop edges was
365 ps off at tt under it). Running the bank and TDC deck once for both
parts of the model bench, and a model run that stays short under a broken
bank, are the next steps.

## Converged ring

At the error control's own step (gear, trtol 7) a free-running ring is only
as accurate as the step, and the step changes whenever a source's
breakpoints or a comparator's edge shorten it. A ring deck run by hand at tt
with a burst of 70 breakpoints 7 ps apart on an unconnected source showed
what that does. The ring ran at 35.51 ps a stage before the burst and its t0
falls sat 0.148 LSB early after it. A step limit of 8, 4, 2 and 1 ps gave
0.135, 0.038, 0.005 and 0.001 LSB, and stages of 35.50, 35.24, 35.16 and
35.14 ps. The trapezoidal rule was far better at the same cost. Without a
limit it gave 0.066 LSB (35.33 ps), and with trtol 1, 0.5 and 0.25 it gave
0.0145, 0.0076 and 0.0034 LSB (35.17, 35.15 and 35.14 ps). Where the ring
runs, trtol 1 takes about as many points as a 4 ps limit, but idle spans
still get long steps, so it costs less than a limit in a deck that waits
for its comparators between measurements.

The convergence run (`make convergence CORNER=tt`, 2026-12-26) then ran the
model's TDC decks (20 start phases), one deck of the whole circuit's windows
(10 phases), the frontend's main pulse and one whole-circuit pulse of the
model bench at four settings, all from one pilot so that every setting
runs the same stops. Each line is the move from the setting above it.

| Setting | LSB (ps) | Phase at a stop, largest (LSB) | Clock path moved, model / circuit (LSB) | Model latency moved (LSB) | Frontend stamp error moved (LSB) | Whole-circuit stop edges moved (ps) |
|---|---|---|---|---|---|---|
| gear, trtol 7 | 35.519 | 0.020 | | | | |
| trapezoidal, trtol 2 | 35.216 | 0.020 | 0.028 / 0.026 | 0.037 | 0.73 | 0.35 |
| trapezoidal, trtol 1 | 35.184 | 0.019 | 0.0025 / 0.0023 | 0.06 | 0.80 | 0.12 |
| trapezoidal, trtol 0.5 | 35.165 | 0.020 | 0.0012 / 0.0013 | 0.0006 | 0.17 | 0.014 |

The ring's phase at a stop moved by 0.0015 LSB or less from trtol 1 to 0.5,
and each bank's clock path and latency by 0.0013 and 0.0006 LSB, so every
deck that measures the TDC model or checks it against the whole circuit
runs at trtol 1 with the trapezoidal rule (`CONVERGED` in the decks'
module). The phase at a stop of about 0.02 LSB did not move with the step:
the t0 fall after a bank's clock comes that much later than the line through
the ring's earlier falls, in the model's run and the whole circuit's alike,
so it is the latches' load on the taps and not the simulator. The latency
moved by 0.06 LSB from trtol 2 to 1 because ten codes a bank place the
aperture only to a few hundredths of an LSB, and by 0.0006 from 1 to 0.5.

The frontend's worst stamp error moved by 0.26 LSB from trtol 7 to trtol 1,
more than a tenth of its margin, and by 0.17 LSB more from trtol 1 to 0.5.
Its stamps lie 216 to 311 LSB after start and the run's LSB moved by 0.05 %
per halving, so each edge's reference moves by 0.1 to 0.17 LSB while a stamp
stays on its code until the edge crosses a bin. A clean-clone CI run with
every frontend case at trtol 1 (commit ff8dfd6, 2026-12-26) took 94 minutes
for the spec check and 122 in all, beside eight toa-check runs, so
the frontend's cases went back to trtol 7 and only a given pulse (`make
channel`, `make toa-check`) runs at the converged step. The item
frontend_step stays open. The whole circuit's stop edges moved by 0.12 ps
from trtol 2 to 1 and 0.35 ps from trtol 7 to 2, against the 9 ps margin of
the estimator's 10 ps row on them, so the model bench's three whole-circuit
pulses keep trtol 7. The ring and ring-sweep benches keep trtol 7 as well.
Their rows count errors, and they were not in the convergence run.

## Bank apertures behind the bank clocks

Each bank's latency is its stop-to-clock path, measured without
quantization, plus the time from the bank clock to the latches' sampling
instant, which the identical latches share and which is fitted on the codes
of all three banks together. In the first converged run of 40 start phases
at tt no single aperture fitted every code: the codes of bank 0 asked for
0.91 LSB behind its clock and those of bank 2 for 0.87. We tried the local
clock inside the first latch of each bank as the reference. Its crossing
moved by 0.025 LSB rms from stop to stop, because that latch's own input
loads its clock inverters differently at each ring phase, while the bank
clock moved by 0.001 LSB rms. The bank clock stays the reference, and each
stop's own clock crossing enters the fit.

The first run of the model bench at every corner with one aperture (runs
of 2026-12-26 with `signoff sim`) met every new row but one: at slow_cold
one of the model's own 60 codes fitted no single aperture, because the
latches took the rising taps about 0.05 LSB later than the falling ones
(the latch probe gave the same kind of skew at 1.08 V, see latch_skew). The
fit now takes that shift of the bins' rising edges as a second unknown and
keeps the smallest shift that leaves the codes the most room, a linear
program on the same codes. Refitted on the stored codes of those runs, the
model's codes all fitted at every corner with 0.003 to 0.018 LSB of room,
the shift came out −0.012, 0, 0.050 and 0.032 LSB at tt, slow, slow_cold
and fast, and the stamp differences against the whole circuit stayed
within 0.05 LSB. A separate aperture for each bank did not fit the codes
better. About 0.01 LSB of the sampling instant follows neither the bank nor
the tap's direction, so the whole circuit's 120 codes leave one code
unfitted at tt.

## TDC decks kept short

The model's TDC and the whole circuit's now run as windows: each window
fires the comparators with one box, and its start rises just so long before
the first stop that the ring has run three periods, and falls four LSB after
the last bank clock. A pilot run of the model's bank and TDC fires once and
gives the LSB, the box delays and the clock paths that place the windows.
The latches keep their codes while start is low and are read just before
the next start, so no window runs the ring for the 18 stages of the
reading. The next box waits until the 50 mV comparator has fallen back,
about 3.3 ns after its box at tt, because it sits only 50 mV below its
threshold. The model's 20 windows run as two decks and the whole circuit's
40 as four, side by side, each after a warm-up window. At tt one deck of 11
windows takes about 7000 time points.

## CI time with converged TDC decks

The clean-clone run of `.ci/run` at commit ff8dfd6 (2026-12-26) passed every
row of both configurations (temtoa spec 35 of 35), with every frontend case
at the converged step and eight `make toa-check` runs beside it at a lower
priority. Its spec check took 5663 s, the five planted faults 1546 s (all
caught), and the whole run 7301 s, over CI's 120 minutes, with 577
CPU-minutes of its own, about 72 minutes of the 8 cores. The benches' times in
that run, each beside the others on the 8 cores:

| Bench | Runs | Minutes a run |
|---|---|---|
| model | 4 | 41 to 44 |
| frontend, main pulse (trtol 1) | 4 | 23 to 33 |
| frontend, cases 1 to 4 (trtol 1) | 13 | 11 to 18 |
| ring, timing deck | 4 | 2 to 4 |
| ring, sweep parts | 20 | 5 to 8 |
| mismatch | 30 | 2.5 to 5 |
| delay | 4 | 1 to 2 |
| standby | 1 | 2 |
| hysteresis | 4 | under 1 |
| flow | 1 | 11 |

The model bench runs its six TDC decks (20 windows of the model's run and 40
of the whole circuit, each deck after a warm-up window) beside its 27 pulse
runs, so four corners hold 32 decks at once for the first 45 minutes. Each
deck takes about 7000 time points at tt and 5 to 7 CPU-minutes. The two
planted model faults rerun the whole bench at tt after the spec check. The
frontend's cases have since gone back to trtol 7 (Converged ring), which
takes about a third of their time off. The 40 start phases at every corner
and the converged step are what the model's rows need, and they keep CI at
about twice the time it had before; the item ci_time says so.

## CI time on the KLU solver

The run of `.ci/run` that landed commit 6b7230b took 4540 s, half as much
again as the 45 minutes it must keep. Timed one bench at a time at tt with
`signoff sim` on the idle machine (runs of 2026-12-26 at commit 6b7230b),
the benches took these CPU-minutes:

| Bench at tt | Runs | Wall (s) | CPU-minutes |
|---|---|---|---|
| model | 1, up to 8 decks at once | 610 | 46.1 |
| mismatch | 30 samples | 382 | 45.7 |
| frontend | main pulse and cases 1 to 4 | 249 | 19.2 |
| ring | timing deck and 5 sweep parts | 185 | 15.3 |
| latency, first cut of 10 windows a run, before commit 9b28cf1 | 1 | 427 | 12.9 |
| latency, 5 windows a run, KLU, at commit 9b28cf1 | 1 | 248 | 7.3 |

In the model bench each TDC deck of 11 windows took 360 to 415 s, about
7000 time points at 55 ms each, 62 % of them while the ring runs; the
estimator's Python after the decks took about 80 s on 8 processes. The
other corners take about as long, so the spec check needs about 380
CPU-minutes and the two planted model faults, which reran the whole model
bench at tt after it, about 90 more. signoff fills its 8 slots in the order
of the rows, and the model runs start 12 minutes in, so CI was bound by the
cores' time and not by one long run. What changed:

- The planted latency faults rerun the latency bench (`benches/latency.py`,
  `make latency`): one pilot, then one deck of the model's TDC and one of
  the whole circuit, each of five start phases after its warm-up, side by
  side. It prints each bank's clock path as the model carries it against
  the whole circuit's, the row clock_path_tt, which both faults now fail:
  each bank's clock path is read from unquantized edges, so five stops
  resolve it as well as forty. The row bank_latency_tt, a tt copy of
  bank_latency for the faults, is gone; bank_latency holds the same figure
  at tt in the model bench.
- Every transient and sweep runs on ngspice's KLU solver. Run side by side
  on the idle machine, 12 ns of a whole-circuit window deck took 61.4 s
  against 71.2 s with the sparse solver, with the same 1235 time points and
  crossings within 4 fs; the frontend's main pulse took 198 s against
  230 s, its stamps the same and the ring's t0 falls within 0.7 ps (trtol 7
  is not converged, so any change of rounding moves them so far); one
  mismatch sample took 65 s against 85 s with the same four figures. KLU
  serves no noise analysis, so the model bench's two noise decks choose the
  sparse solver. On the first plain Newton try of an operating point KLU
  reports a singular matrix at a PSP noise node, which the benches' log
  check counts as a failure; the sparse solver failed that try as well on
  the decks with latches and went on to gmin stepping, so `noopiter` goes
  to gmin stepping at once. In `signoff sim` at tt on the tree of commit
  9b28cf1 the model bench met every row with it (toa_error 3.24 ps,
  stamp_difference 0.025 LSB, circuit_tdc_toa_error 3.47 ps) and the
  frontend's main pulse moved by 0.007 LSB.
- An exact ttoa column in the estimator's Jacobian was tried and not kept
  (Exact roots chosen by the solve's path, below).
- The mismatch deck sweeps each rest level in 0.4 mV steps, a tenth of the
  offset rows' 4 mV. Against 0.2 mV the three offset sigmas moved by 0.009,
  0.003 and 0.042 mV (2.805, 2.685 and 2.484 mV) and the delay sigma by
  0.001 ps, over the same 30 samples.
- `make signoff` runs the slice and temtoa configurations at once, each
  into its own log, so the slice's minute runs beside temtoa's.
- The model bench's three whole-circuit pulses ran in the folders of the
  whole circuit's TDC decks (circuit0 to circuit2); they have their own
  (whole0 to whole2).

Under the load of a second bench the measured savings were smaller: at tt
the model bench took 41.7 CPU-minutes beside the frontend (655 s), the
frontend 18.7 beside the model, the mismatch run 33.4 beside the ring and
the ring 14.5 beside the mismatch run. From these the spec check needs
about 350 CPU-minutes, 44 minutes of the 8 cores before the faults and the
start-up.

The clean-clone run of `.ci/run` at commit 3f46b65 (2026-12-26, shared
beside it, empty HOME, nothing else running) passed: SIGNOFF PASS on both
configurations, temtoa spec 34 of 34 in 2968 s, the five planted faults
caught in 225 s, pytest 334 passed, 3224 s in all. The model runs started
4.5 minutes in and took 29 to 32 minutes each, their TDC decks about 21
minutes beside each other's; the last ring sweep part ended the spec check
alone. So CI needs 54 minutes, and 45 is out of reach without fewer start
phases, corners or rows; ci_time in `signoff/pending` says so. The commit
after that run took the exact ttoa column back out of the estimator, which
adds about a minute of the cores' time. The model bench was rerun at slow
on it (`signoff sim` on the tree of commit f9a1253, schematic): systematic
ToA error 6.59 ps, on the whole circuit's TDC 6.92 ps, every other model
row met as before, and the precision stretch row at 122.2 ps as before.
The clean-clone run of `.ci/run` at commit bc14c71 (2026-12-26, nothing
else running) then passed as well: SIGNOFF PASS on both configurations,
temtoa spec 34 of 34 in 2849 s, the five faults caught in 231 s, pytest 334
passed, 3121 s in all, with a systematic ToA error of 3.24, 6.59, 9.12 and
2.03 ps at tt, slow, slow_cold and fast.

## Exact roots chosen by the solve's path

To take time off the model bench, the estimator's Gauss-Newton solve took
the ttoa column of its Jacobian exactly (a later arrival moves every stop
by as much) in place of a numerical difference that equals it to about
1e-11. The clean-clone run at commit 3f46b65 then gave a systematic ToA
error of 10.24 ps at slow and 11.99 ps at slow_cold, against 6.6 and 9.1 ps
before. Re-solved from that run's own fits, the numerical column gave 6.59
and 9.12 ps and the exact one 10.24 and 11.99 ps, so the change, and not
the KLU solver, moved them. At slow_cold 356 of the 49 600 phase segments
of the bias table's training pulses came out up to 73 ps apart, 229 of
them with both answers fitting their three stamps to 0.001 ps: three stamps
can have several exact roots, and a rounding-level change of the path picks
another one. That moved the bias table by up to 27 ps at a node. The exact
column was taken back out, and which root the solve should keep is open
(root_choice).
