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

`measure_both()` in the TDC runs (`benches/tdc_runs.py`) measures the TDC
twice at each corner, on converged decks (trapezoidal rule, trtol 1; Design
notes, Converged ring): once on the comparator bank and the TDC on one
supply, which gives the model, and once on the whole circuit (separate
supplies, decoupling, logic loads, no logic), which checks it. Both run as
windows. A window fires the three comparators with a 0.4 V box pulse of
1.2 ns, shifted against its start by (10 + 1) k / N LSB modulo a ring
period, so the N windows' stops fall on N fractions of an LSB 1/N apart
over the whole ring period. The model takes 20 windows and the whole
circuit 40. A pilot run of the bank and TDC, fired once, gives the LSB and
the box delays that place the windows (Design notes, TDC decks kept short).

- The bins and the LSB are the mean tap crossings over the ring periods from
  the third t0 fall on, over every window.
- The start latency comes from a straight line through each window's t0
  falls from the third one on, taken back to count 0, averaged over the
  windows.
- Each bank's clock path is the mean time from its stop crossing to its
  bank clock's crossing, without quantization.
- One sampling aperture, the time from a bank clock's crossing to the
  latches' sampling instant, is fitted on the codes of all three banks: the
  middle of the range of apertures for which every stop's own clock crossing
  plus the aperture falls in the bin of its code. Where no aperture fits
  every code, the widest range with the fewest misses is taken.
- Each bank's latency is its clock path plus the aperture.

A stop that does not clock its bank exactly once fails the run. A code with
a bit between 20 and 80 % of vdd at its reading is undecided and counts,
with every code the fitted model does not give back, in `tdc_misfit_stops`.

The model bench compares the model with the whole circuit on the rows

| Row | Figure | Limit |
|---|---|---|
| `clock_path` | each bank's clock path as the model carries it (its latency less the aperture) against the whole circuit's | 0.02 LSB |
| `stamp_difference` | each bank's mean of the absolute difference between the whole circuit's stamps and the model's for the same stop edges, 40 phases | 0.05 LSB |
| `bank_latency` | each bank's mean of ts + 0.5 − x/LSB, whole circuit against the model's stamps for the same stop edges | 0.1 LSB |
| `circuit_tdc_toa_error` | systematic ToA error of the model's estimator on a channel whose TDC is the whole circuit's as measured | 20 ps |
| `tdc_misfit_stops` | codes of the model's own run that are undecided or not given back by the fitted model | 0 |

The model is scaled to the LSB of the whole circuit's run for the stamp
rows. Each code that differs moves a bank's stamp difference by 1/40 LSB.
