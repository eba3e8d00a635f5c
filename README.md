# temtoa

temtoa is the time-of-arrival front end of a low-power UWB ranging receiver
on IHP SG13G2. It takes the envelope-detected pulse, fires three
continuous-time comparators at 50, 100 and 150 mV, and timestamps each edge
with one gated ring-oscillator TDC. A Gauss-Newton fit of
A·(1 − exp(−2πB(t − ttoa))) to the three stamps then recovers the arrival
time.

Each comparator sees the pulse through a cap_cmim coupling capacitor. An
rhigh resistor rests its signal input at VCM minus its threshold while its
reference input rests at VCM, so all three comparators fire with both gates
at VCM. They work at one operating point and share one delay law in the input
slope.

```
 vin ──50 Ω──┬── level_net(50) ──► comparator ──► stop0 ─┐
 vset50..150 ┼── level_net(100) ─► comparator ──► stop1 ─┼─► latch_bank ×3 ──► codes, hit flags ─┐
 vcm ────────┴── level_net(150) ─► comparator ──► stop2 ─┘         ▲                            │
 ibias ──► bias ──► vbn (tails, output loads)                      │ taps t0..t4, q[2:0]        ▼
 start ──► ring (NAND + 4 inverters) ──► tap buffers ──► prescaler ÷8 (TSPC, Gray) ──► logic ──► ts0..ts2, valid
```

## Results

All figures are from the schematic (junction areas and estimated wire
loads, no layout). They were made by the sign-off run of `.ci/run`
(`signoff run signoff/temtoa.toml`) on 2026-12-25, and mismatch figures are
the sigma of its 30 fixed-seed samples at tt.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Delay at 100 mV/ns, 50/100/150 mV (ns) | ≤ 2.5 | 1.07/1.10/1.12 | 0.98/1.02/1.03 | 1.14/1.17/1.19 | 0.97/1.00/1.02 |
| Delay spread, 50 and 150 mV against 100 mV (%) | ≤ 10 | 2.9/2.3 | 3.1/1.4 | 2.6/2.0 | 2.9/1.7 |
| Offset sigma, 50/100/150 mV (mV) | ≤ 4 | 2.81/2.61/3.00 | | | |
| Delay mismatch sigma, stretch (ps) | ≤ 40 | 26.9 | | | |
| Standby power (µW) | ≤ 240 | 205.5 | | | |
| Coupling time constant (ns) | ≥ 600 | 1285 | 1539 | 2042 | 1014 |
| TDC stage (ps) | ≤ 70 at slow | 35.3 | 55.2 | not finished | 24.0 |
| Ring start (ps) | ≤ 150 | 38.2 | 53.6 | not finished | 28.4 |
| Swept stops with a count error (of 30) | 0 | 0 | 0 | not finished | 0 |
| Whole circuit, worst stamp error (LSB) | ≤ 1.5 | 1.31 | 1.20 | 1.30 | 1.13 |
| Systematic ToA error, model (ps) | ≤ 20 | model not built | | | |

The ring bench does not finish within its 30 minutes at slow_cold, so its rows
stand open there. The model, the calibration mode, the logic's own bench and
flow, and the layout are not built yet. `signoff/pending` lists every open
item with its reason.

## Getting started

The project needs the `signoff` command (the sign-off tool that judges every
row of the specification), ngspice 45 with the IHP SG13G2 models under
`$PDK_ROOT`, Icarus Verilog 13 and Python 3.11. Set up and run the main job
and the tests with:

```
python3 -m pip install -r requirements.txt
make signoff test
```

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make pending` prints.

Daily use:

| Command | Does |
|---|---|
| `make bank CORNER=slow` | delay and coupling benches of the comparator bank at one corner, and the 30-sample mismatch run at tt |
| `make channel PULSE="A=0.25 B=50e6 TOA=20n"` | the whole circuit with its logic for one pulse, writing `codes.csv` and printing the three stamps |
| `make ring CORNER=fast` | ring, prescaler and latch banks with the stop sweep |
| `make test` | pytest of the decode and measurement code |

`make estimate` and `make sweep-estimate` come with the model, which is not
built yet.

## Top-level ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog, TDC and logic |
| vin | in | 0 to 0.4 V | envelope-detected pulse, ground referenced |
| vcm | in | 0.75 V | reference-input common mode, from the bench reference |
| vset50, vset100, vset150 | in | VCM − threshold | rest level of each signal input |
| ibias | in | 10 µA | bias mirror reference |
| start | in | CMOS | opens a measurement: releases the prescaler and ungates the ring |
| rst_n | in | CMOS | logic reset, active low |
| ts0, ts1, ts2 | out | 18 bit | timestamps in LSB from start, read before start falls |
| valid[2:0] | out | CMOS | timestamp captured |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels above (slice, bank, tdc, temtoa) |
| benches/ | ngspice decks and the command benches' scripts |
| rtl/ | the SystemVerilog logic |
| model/ | the Python decode reference and codes file |
| tests/ | pytest, with our own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | datasheet, design review table and design notes |

See `doc/datasheet.md` for the circuit and its figures, `doc/design_review.rst`
for the faults found in the plan, and `doc/design_notes.md` for the failures
met while building it.
