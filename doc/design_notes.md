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
