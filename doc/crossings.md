# Crossings

The four sign-off corners put process, supply and temperature together the
way that is worst for most figures. The specification's ranges allow other
combinations, and we run the comparator's and the sampling latch's shortest
benches once at those outside CI:

```
make crossings JOBS=1 VIEW=--schematic
```

The configuration of these runs includes the sign-off configuration, so every
row is judged as in CI, and adds the corners below. VIEW=--schematic
simulates the schematics of drawn blocks. Every record here was run that way,
while the layout was being brought to the comparator's present sizes, so
these figures are schematic.

| Corner | Process | Supply (V) | Temperature (°C) | rhigh and cmim |
|---|---|---|---|---|
| fast_hot | ff | 1.32 | 85 | bcs |
| sf_hot | sf | 1.08 | 85 | typical |
| sf_cold | sf | 1.08 | −40 | typical |
| fs_hot | fs | 1.08 | 85 | typical |
| fs_cold | fs | 1.08 | −40 | typical |
| leaky | ff | 1.32 | 85 | wcs |

fast_hot gives the shortest coupling time constant, because rhigh falls as it
heats and both passives are at bcs. The skewed processes at low supply take
the comparator's pair headroom and the latch's balance of rising and falling
inputs where the corners do not. leaky sets the leakiest transistors against
the largest rhigh, for the shift of the rest levels.

## Comparator

Delay and spread come from the delay bench, the time constant from the
coupling bench and the hysteresis from the hysteresis bench (DC sweeps up and
down of the 100 mV slice, full width at the gate). All are schematic runs of
2026-12-25.

| Figure | fast_hot | sf_hot | sf_cold | fs_hot | fs_cold |
|---|---|---|---|---|---|
| Delay at 100 mV/ns, 50/100/150 mV (ns) | 1.31/1.34/1.36 | 1.41/1.44/1.46 | 1.36/1.38/1.39 | 1.40/1.43/1.45 | 1.45/1.48/1.49 |
| Spread, 50 and 150 mV against 100 mV (%) | 2.2/1.3 | 2.0/1.4 | 1.5/0.6 | 2.2/1.5 | 1.9/1.1 |
| Coupling time constant (ns) | 762 | 1122 | 1490 | 1123 | 1491 |
| Attenuation | 0.949 | 0.954 | 0.956 | 0.953 | 0.955 |
| Hysteresis, full width (mV) | 22.8 | 18.3 | 17.2 | 5.9 | 16.1 |

Every row holds at every crossing. The delay stays below 1.5 ns against the
specification's 2.5 ns, and the spread below 2.2 % against its 10 %. The
coupling time constant is 762 ns at fast_hot, above the 600 ns row.

The hysteresis is smallest at fs_hot, 5.9 mV. There the slow PMOS loads need
the most VSG while the fast pair sits lowest, so the pair keeps the least VDS
at balance and its output conductance takes most of the cross-coupled gain.
The width stays positive, so the first stage is still bistable, but the
margin is thin. A wider load would lower the VSG and widen it, at the cost of
capacitance on the first stage's outputs.

## Sampling latch

A probe deck clocks one latch as a latch bank does: a gate edge into the
bank's clock driver, eight latches and a wire estimate on the clock, and the
input from a tap-sized buffer that also drives two more latches. A bisection
of 11 steps on the input's arrival finds the instant at which the latch stops
taking a rising and a falling input. The table gives each instant from the
clock's mid-supply crossing to the input's, clock to q for an input 50 ps
early, and the largest distance of q from its rail 50 ps either side of the
instant (latch probe, schematic runs of 2026-12-25).

| Figure | tt | fast_hot | sf_hot | sf_cold | fs_hot | fs_cold |
|---|---|---|---|---|---|---|
| Sampling instant, rising/falling input (ps) | 33.8/32.0 | 22.1/22.0 | 35.8/51.3 | 38.1/52.9 | 45.3/29.2 | 47.1/26.0 |
| Rising against falling (ps) | 1.8 | 0.1 | 15.5 | 14.7 | 16.1 | 21.0 |
| Clock to q, rising/falling q (ps) | 225/243 | 159/161 | 291/308 | 299/316 | 284/326 | 286/341 |
| Largest q error from its rail (mV) | 0.2 | 0.01 | 1.4 | 1.1 | 3.9 | 3.6 |

The latch regenerates to a clean level at every crossing. Its rising and
falling inputs are sampled 15 to 21 ps apart at sf and fs, against 2 ps at
tt. The input stack is ratioed for equal rising and falling inputs with NMOS
and PMOS of the same speed, so a skewed process moves the two apart. The gap
is about a third of a ring stage at low supply, and it comes out of the
timestamp budget's 0.4 LSB for aperture and skew. It is recorded here and has
not been mended.

## Rest levels against leakage

Each gate rests at the far end of its 1.2 MΩ rhigh, less the leakage of the
gate and of the capacitor plate times the resistance. Only the difference
between the two inputs of one comparator moves its trip point (rest-level
deck, an operating point, schematic runs of 2026-12-25).

| Figure | fast_hot | leaky |
|---|---|---|
| Signal input above its rest level, 50/100/150 mV (µV) | 2.4/7.0/11.3 | 4.0/11.7/18.8 |
| Reference input above VCM, 50/100/150 mV (µV) | −8.1/−10.0/−11.3 | −13.5/−16.6/−18.8 |
| Difference, input-referred trip shift (µV) | 10.5/17.0/22.5 | 17.6/28.3/37.5 |

The two gates of a comparator leak in opposite directions, because at rest
the reference side of the pair conducts and the signal side does not. The
largest trip shift is 38 µV at leaky, about 1.3 % of an offset sigma, so the
leakage through the rhigh does no harm at 85 °C.
