# Comparator mismatch

Each run of the mismatch bench is one sample of the whole comparator bank
(bias, three level networks and comparators, and the latch banks as load),
drawn from the PDK's mismatch models with a fixed seed. Thirty runs with
seeds 1 to 30 make one record, so a record repeats exactly.

The offset of a comparator is the upward trip of its rest level in a slow DC
sweep, referred to vin through the attenuation of its level network, which
the same sample reads on the ramp before any comparator fires. It includes
half the hysteresis, so its mean sits near 10 to 18 mV and only its sigma
means anything. The delay is that of the 100 mV comparator on a 100 mV/ns
ramp.

The specification's rows are judged at tt: offset sigma at most 4 mV for
each comparator, and a delay mismatch sigma at most 40 ps as a stretch row.
The other corners are recorded here and gate nothing. Run a record with

```
make mismatch CORNER=fast
```

## Records

Comparator with a 40 µA tail and 3 µm and 5.1 µm PMOS loads, on the
schematic with junction areas and estimated wire loads. The records were run
with `--schematic` while the layout was being brought to these sizes, as in
`signoff sim signoff/temtoa.toml mismatch --corner fast --samples 30 -j 1
--schematic`. The sign-off run judges the tt row on the extracted cells.

| Corner | Date | Samples | Offset sigma, 50/100/150 mV (mV) | Mean offset, 50/100/150 mV (mV) | Delay sigma (ps) | Mean delay (ps) |
|---|---|---|---|---|---|---|
| tt | 2026-12-25 | 30 | 2.79/2.63/2.92 | 13.6/15.4/17.4 | 29.6 | 1419 |
| fast | 2026-12-25 | 30 | 2.69/2.56/2.86 | 13.9/15.9/17.9 | 29.3 | 1268 |
| slow_cold | 2026-12-25 | 30 | 2.68/2.54/2.84 | 11.9/13.5/15.2 | 39.8 | 1568 |

The delay sigma grows to 39.8 ps at slow_cold, just under the stretch row's
40 ps, which is judged at tt only. Its samples span 1509 to 1660 ps.
