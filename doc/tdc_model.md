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
comparator bank and the TDC on one supply, with start driven and loaded as in
the whole circuit and 10 fF of wire on each stop. After one warm-up cycle,
twenty start cycles each fire the three comparators with a 0.4 V box pulse of
1.2 ns, shifted by 11/20 LSB more against start each time (modulo a ring
period). Each bank's twenty stops then fall on twenty fractions of an LSB
0.05 LSB apart, over the whole ring period. The stops come from the
comparators themselves because the stop-to-clock path follows the
comparator's own output edge: with kit inverters, or a copy of the
comparator's output inverter, as stop drivers the latencies came out 0.1 to
0.15 LSB off the whole circuit's at one corner or another (Design notes, Bank
latencies short of the whole circuit at slow).

- The bins and the LSB are the mean tap crossings over the ring periods from
  the third t0 fall on.
- The start latency comes from a straight line through the t0 falls from the
  third one on, taken back to count 0, so the slower first period of the
  start-up does not move the bins.
- Each bank's latency is the middle of the range of latencies for which
  `stamps()` reproduces every code of that bank. Where no latency fits every
  code, the widest range with the fewest misses is taken, and the misses are
  reported.

The model bench runs this as one of its block runs and keeps the result in
its fit. Its part 1 runs it again beside `circuit_records()`: the whole
circuit (separate supplies, decoupling, logic loads, no logic) with thirteen
short measurements, the box pulse 10/13 LSB later against start each time,
so the stops cover one ring period on thirteen other fractions of an LSB.
For each bank the mean of ts + 0.5 − x/LSB over its stops is compared with
the same mean of the model's stamps for the same stop times, the model
scaled to the LSB of that run. The two must agree within 0.1 LSB (rows
`bank_latency` and `bank_latency_tt`). Each code that differs moves a mean by
1/13 LSB (0.077), so one such code per bank is allowed.

## Results

The figures of every corner are in the datasheet (Model and estimator) from
the sign-off run. The first runs of this bench, with stops from a copy of
the comparator's output inverter, gave at tt and slow:

| Figure | tt | slow |
|---|---|---|
| LSB (ps) | 35.49 | 55.62 |
| Start latency (LSB) | 4.04 | 3.88 |
| Bank latency, banks 0/1/2 (LSB) | 5.59/5.60/5.56 | 5.48/5.55/5.54 |
| Stop to bank clock, inverter stops, banks 0/1/2 (LSB) | 4.71/4.71/4.71 | 4.75/4.75/4.76 |
| Stop to bank clock, whole circuit, banks 0/1/2 (LSB) | 4.81/4.79/4.78 | 4.82/4.82/4.83 |
| Latency error, worst bank (LSB, limit 0.1) | 0.077 | 0.154 |
| Latency error with 10 ps less bank latency in the model (LSB) | 0.31 | 0.46 |

With the comparators as stop drivers the latency error was 0.077 LSB at tt,
slow and slow_cold and 0.000 at fast (model bench part 1, runs of
2026-12-26 through `benches/fit.py` with the sign-off headers of each
corner).
