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

The prescaler gets no t4 edge at start, so a stop within about seven stages
of the ring's first edge reads the same codes as a stop one ring period later
and decodes 10 LSB late. No decode can tell the two apart. The ring bench's
sweep starts bank 0 at 12 stages, and the case stays open.

## Ring bench too slow at slow_cold

At −40 °C ngspice takes about 2.7 times longer per iteration than at slow
(8 ns timing deck: 186 s against 65 s for the same number of iterations),
and the master-slave latch doubled the banks' transistor count. The ring
bench does not finish within its 30 minutes at slow_cold. A run outside the
bench with a 10 ps step limit gave a 54.7 ps stage, 56.1 ps start and one
late-count error. That step shifts the period by about 0.6 %, so it cannot
stand in for the bench's 5 ps.
