# TDC as built

The model of the TDC replaces the ideal converter (equal bins of one LSB, no
latency) by what the transistors do. It holds the LSB, the time from start to
the ring's count 0, one latency for each bank and the widths of the ten bins
of a ring period. Every time is counted from the start crossing (start through
vdd/2), and a stop time x is the stop node's rising crossing of vdd/2.

| Parameter | Meaning |
|---|---|
| `lsb_s` | ring period over ten, in steady state |
| `start_latency_s` | start crossing to the t0 fall that begins count 0 |
| `bank_latency_s` | stop crossing to the bank's effective sampling instant, one value per bank |
| `bins_s` | the ten bins between successive tap crossings, the first beginning at a t0 fall |
| `stamp_offset` | the offset that the logic adds to every stamp (`STAMP_OFFSET` of the reference decode) |

## Stamps and their decode

Bank b samples at u = x + bank_latency[b] − start_latency after the count-0
t0 fall. The stamp is stamp_offset plus the number of bin boundaries at or
before u, where the boundaries start at 0, follow the bin widths and repeat
every ten LSB, also before count 0. `stamps(tdc, x, bank)` computes this, and
`centres(tdc, ts, bank)` gives back the middle of each code's bin as a stop
time. Over start phases spread evenly across a ring period, the centre minus
the true stop time averages to zero.

As an example, at tt the bank latency is about 5.6 LSB and the start latency
4.0 LSB. A stop 40.0 LSB after start is sampled 41.6 LSB after count 0 and
reads 41 − 2 = 39.

The ring bench's convention says that a stop whose bank clock falls in stage s
after the ring's first t0 fall reads s before the offset. The measured bank
latencies sit 0.7 to 0.9 LSB after the bank clock crossing (each latch drives
its own clock inverter), so the codes agree with that convention and no whole
count had to be moved.

The fit file keeps the model as the object of `to_dict()`, and `from_dict()`
checks it (ten positive bins adding up to ten LSB, three latencies, finite
numbers). `scaled()` carries the model to the LSB of another run.

## Measurement

`measure_tdc()` in the TDC runs bench (`benches/tdc_runs.py`) simulates the
TDC alone, with start driven and loaded as in the whole circuit. Each stop
comes through a copy of the comparator's output inverter with 10 fF of wire,
because the kit inverter pair of the ring bench gives a sharper edge (36 ps
against 42 to 46 ps at tt) and the bank latencies then came out up to
0.12 LSB short of the whole circuit's. After one warm-up cycle, twenty start
cycles give each bank one stop, 13 to 23 stages after the ring's first edge.
The 60 stops fall on 60 distinct fractions of an LSB, and each bank's twenty
on fractions 0.05 LSB apart.

- The bins and the LSB are the mean tap crossings over the ring periods from
  the third t0 fall on.
- The start latency comes from a straight line through the t0 falls from the
  third one on, taken back to count 0, so the slower first period of the
  start-up does not move the bins.
- Each bank's latency is the middle of the range of latencies for which
  `stamps()` reproduces every code of that bank. Where no latency fits every
  code, the widest range with the fewest misses is taken, and the misses are
  reported.

`latency_check()` then runs the whole circuit (comparators and TDC, no logic)
with thirteen short measurements. A 0.4 V box pulse of 1.2 ns fires the three
comparators, 10/13 LSB later against start each time, so the stops cover one
ring period on thirteen distinct fractions of an LSB. For each bank the mean
of ts + 0.5 − x/LSB over its stops is compared with the same mean of the
model's stamps for the same stop times, the model scaled to the LSB of that
run. The two must agree within 0.1 LSB. Each code that differs moves a mean
by 1/13 LSB (0.077), so one such code per bank is allowed.

## Results

| Figure | tt | slow |
|---|---|---|
| LSB (ps) | 35.49 | 55.62 |
| Start latency (LSB) | 4.04 | 3.88 |
| Bank latency, banks 0/1/2 (LSB) | 5.59/5.60/5.56 | 5.48/5.55/5.54 |
| Stop to bank clock, TDC alone, banks 0/1/2 (LSB) | 4.71/4.71/4.71 | 4.75/4.75/4.76 |
| Stop to bank clock, whole circuit, banks 0/1/2 (LSB) | 4.81/4.79/4.78 | 4.82/4.82/4.83 |
| Widest latency range (LSB) | 0.056 | 0.155 |
| Stops that no latency fits, undecided stops (of 60) | 1, 0 | 0, 1 |
| Bin spread, largest minus smallest over the LSB (%) | 1.1 | 18.7 |
| Whole circuit, mean of ts + 0.5 − x/LSB, banks 0/1/2 | −0.36/−0.40/−0.42 | −0.41/−0.20/−0.31 |
| Model, the same mean, banks 0/1/2 | −0.44/−0.40/−0.42 | −0.41/−0.36/−0.31 |
| Latency error, worst bank (LSB, limit 0.1) | 0.077 | 0.154 |
| Latency error with 10 ps less bank latency in the model (LSB) | 0.31 | 0.46 |

The figures are from one run of the bench at each corner, with the drawn
comparator and level network extracted and the TDC on its schematic. The TDC
deck took 267 s at tt and 253 s at slow, the whole-circuit deck 436 s and
327 s, and the pilot deck under 20 s.

At slow the check fails by two codes of bank 1. Its stops at 25.1 and 25.9
LSB after count 0 (in the model's frame) read 26 in the whole circuit and 25
in the model. The whole circuit's stop-to-clock path is 0.03 to 0.1 LSB
longer than with the copied inverter at both corners, and that moves the
circuit's stamps up against the model's. Driving the copied inverter from a
d edge as slow as the comparator's (2.1 to 2.8 LSB from 80 to 20 %) left the
path unchanged, and the drawn cell's wiring closed only half of it at slow.
Neither, with or without a separate boundary shift for the rising tap edges,
met the check (0.154 LSB at tt, 0.231 to 0.308 at slow). The design notes
give the figures.
