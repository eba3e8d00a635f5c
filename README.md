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

The comparator bank runs on its own analog supply (vdda, vssa) and the TDC on
the digital one (vddd, vssd). Each reference-side Cc returns to vssa, so a
bounce of the digital ground does not reach the comparator inputs.

```
            analog domain (vdda, vssa)                          digital domain (vddd, vssd)
 vin ──50 Ω──┬── level_net(50) ──► comparator ──► stop0 ─┐
 vset50..150 ┼── level_net(100) ─► comparator ──► stop1 ─┼─► latch_bank ×3 ──► codes, hit flags ─┐
 vcm ────────┴── level_net(150) ─► comparator ──► stop2 ─┘         ▲                            │
 ibias ──► bias ──► vbn (tails, output loads)                      │ taps t0..t4, q[2:0]        ▼
 start ──────────────────────────────────► ring (5 NAND stages) ──► tap buffers ──► prescaler ÷8 (TSPC, Gray, on t3) ──► logic ──► ts0..ts2, valid
```

## Results

Figures marked ext run the drawn level network and comparator from their
extracted netlists (capacitance only) and come from the sign-off run of
`.ci/run` at commit 65405de (2026-12-26); the model's rows, from systematic
ToA error to precision, come from the clean-clone run of `.ci/run` at commit
ff8dfd6 (2026-12-26). Figures marked sch are from the schematic with
junction areas and estimated wire loads, from `signoff sim --schematic` runs
of the same day. The TDC, the bias and the logic are not drawn, so their
figures and the whole circuit's are from the sign-off run with the TDC on its
schematic and estimated wire loads. The model's figures come from the model
bench in the sign-off run, fitted on the extracted bank. Mismatch figures are
the sigma of 30 fixed-seed samples at tt.

| Row | Limit | tt sch | tt ext | slow sch | slow ext | slow_cold sch | slow_cold ext | fast sch | fast ext |
|---|---|---|---|---|---|---|---|---|---|
| Delay at 100 mV/ns, 50/100/150 mV (ns) | ≤ 2.5 | 1.39/1.42/1.43 | 1.57/1.60/1.61 | 1.59/1.62/1.64 | 1.82/1.86/1.88 | 1.55/1.56/1.57 | 1.78/1.80/1.81 | 1.25/1.27/1.27 | 1.39/1.42/1.43 |
| Delay spread, 50 and 150 mV against 100 mV (%) | ≤ 10 | 1.7/0.8 | 1.8/1.0 | 1.8/1.2 | 1.8/1.2 | 1.2/0.4 | 1.3/0.5 | 1.7/0.5 | 1.9/0.8 |
| Drawn slice alone, 100 mV (ns) | ≤ 2.5 | | 1.60 | | 1.86 | | 1.82 | | 1.43 |
| Offset sigma, 50/100/150 mV (mV) | ≤ 4 | | 2.81/2.68/2.44 | | | | | | |
| Delay mismatch sigma, stretch (ps) | ≤ 40 | | 32.3 | | | | | | |
| Standby power (µW) | ≤ 240 | 159.7 | 159.7 | | | | | | |
| Hysteresis, full width (mV) | ≥ 5 | 20.0 | 20.0 | 15.9 | 16.3 | 17.4 | 17.7 | 19.9 | 19.8 |
| Coupling time constant (ns) | ≥ 600 | 1282 | 1299 | 1534 | 1552 | 2038 | 2062 | 1011 | 1025 |
| TDC stage (ps) | ≤ 70 at slow | 35.5 | | 55.6 | | 55.1 | | 24.0 | |
| Ring start (ps) | ≤ 150 | 40.9 | | 57.3 | | 60.5 | | 30.4 | |
| Ring sweep errors (count, late count, hit) | 0 | 0/0/0 | | 0/0/0 | | 0/0/0 | | 0/0/0 | |
| Whole circuit, main pulse, worst stamp error (LSB) | ≤ 1.5 | | 0.42 | | 0.48 | | 0.20 | | 0.77 |
| Whole circuit, cases 2/3/4, worst stamp error (LSB) | ≤ 1.5 | | 0.68/0.60/0.76 | | 0.64/0.59/0.36 | | 0.48/0.46/0.77 | | 0.93/0.74/0.79 |
| Whole circuit with the package model (LSB) | ≤ 1.5 | | 0.96 | | | | | | |
| Model against transistors, 100 mV/ns, 50/100/150 mV (%) | ≤ 10 | | 0.0/0.2/2.2 | | 0.1/0.6/0.3 | | 0.5/0.7/0.1 | | 0.0/0.1/2.1 |
| Systematic ToA error, model, 33 × 33 and 400 random points (ps) | ≤ 20 | | 3.2 | | 6.6 | | 9.1 | | 2.0 |
| Systematic ToA error on the whole circuit's TDC, model (ps) | ≤ 20 | | 3.0 | | 6.4 | | 9.2 | | 2.0 |
| Estimator on the bank's stop times between the law's nodes (ps) | ≤ 10 | | 2.0 | | 1.3 | | 1.8 | | 2.4 |
| Estimator on the whole circuit's stop edges (ps) | ≤ 10 | | 1.0 | | 1.6 | | 1.4 | | 1.1 |
| Each bank's clock path, whole circuit against the model, 40 start phases (LSB) | ≤ 0.02 | | 0.0000 | | 0.0001 | | 0.0001 | | 0.0001 |
| Each bank's clock path at tt, latency bench, 5 start phases (LSB), `signoff sim` at commit 9b28cf1 | ≤ 0.02 | 0.0000 | | | | | | | |
| Each bank's stamps against the model's, mean absolute difference (LSB) | ≤ 0.05 | | 0.050 | | 0.000 | | 0.000 | | 0.025 |
| Each bank's mean stamp, whole circuit against the model (LSB) | ≤ 0.1 | | 0.025 | | 0.000 | | 0.000 | | 0.025 |
| Codes of the model's own TDC run it does not give back | 0 | | 0 | | 0 | | 0 | | 0 |
| ToA precision, model, every trial, stretch (ps rms) | ≤ 120 | | 109.4 | | 122.2 | | 87.6 | | 94.6 |
| Logic bench failures | 0 | 0 | | | | | | | |
| Flow setup / hold slack at slow (4.00 ns) and fast (1.73 ns), 5 % derate (ns) | ≥ 0 | | | 0.152/0.194 | | | | 0.083/0.065 | |
| Flow violations | 0 | 0 | | | | | | | |

The mismatch bench was not run on the schematic after the stop selector was
added, and the slice bench not on the schematic at all. Empty cells were not
run. `signoff/pending` lists every open item with its reason.

## Getting started

The project needs the `signoff` command (the sign-off tool that judges every
row of the specification; only a last line of SIGNOFF PASS is signed off),
ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13,
Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout
with the kit's PCells, Magic and Netgen (for the drawn slice's checks) and
Python 3.11 with the packages of `requirements.txt`. Set up and run the
main job and the tests with:

```
python3 -m pip install -r requirements.txt
make signoff test
```

`make signoff` draws the slice (`make layout`) and then runs `signoff run`
on each configuration in `signoff/`: `slice.toml` for the drawn slice (DRC,
LVS, extraction and the slice's delay) and `temtoa.toml` for every row of
the specification. The last line that `signoff run` prints is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which `make pending` prints.

Daily use:

| Command | Does |
|---|---|
| `make bank CORNER=slow` | delay and coupling benches of the comparator bank at one corner, and the 30-sample mismatch run at tt |
| `make channel PULSE="A=0.25 B=50e6 TOA=20n"` | the whole circuit with its logic for one pulse, writing `codes.csv` and `pulse.json` (the pulse and the measured start crossing), and the model's three stamps beside the transistors' |
| `make toa-check CORNER=slow` | forty fixed-seed pulses (A 200 to 400 mV, B 20 to 100 MHz, TOA 4 to 8 ns) through the whole circuit, eight at once, and the estimator's ttoa error from the circuit's stamps, from the model's stamps for the same stop edges and from the stop edges, into `build/toa-check-slow/table.md` |
| `make convergence CORNER=tt` | the TDC decks, the frontend's main pulse and a whole-circuit pulse at the error control's own step and at halved tolerances, outside CI |
| `make ring CORNER=fast` | ring, prescaler and latch banks: the timing deck and the five parts of the stop sweep |
| `make ring-sweep CORNER=slow_cold` | the stop sweep alone |
| `make mismatch CORNER=fast` | the 30-sample mismatch run at any corner |
| `make hysteresis CORNER=slow` | the static hysteresis of one comparator |
| `make latency CORNER=tt` | each bank's clock path, the model's TDC against the whole circuit on five start phases each, the bench that the planted latency faults rerun |
| `make crossings` | the comparator, coupling and latch benches at the crossings of the supply and temperature ranges, outside CI |
| `make layout` | draws level_net and comparator into `build/gds` and renders `layout/slice.png` |
| `make test` | pytest of the decode, measurement, model, estimator, logic-bench and rule code |
| `make fit CORNER=slow` | the model bench at one corner: fits the delay law to the extracted bank and keeps `build/fit/slow.json` |
| `make estimate CODES=codes.csv` | ttoa, A, B and the fit residual of one pulse from its codes file, with the fit of `CORNER` (default tt) |
| `make sweep-estimate` | the model's ToA error over A and B (table and PNG in `build/sweep-tt`), after an earlier pulse, and over mismatch with `SWEEP_ARGS="--offset-sigma-mv 2.7 --delay-sigma-ps 32"` |
| `make logic` | the self-checking logic testbench, the reset test and the lint |
| `make flow` | the logic through the stock OpenROAD flow, timed at the slow and fast corners |
| `make figures RUN=build/signoff/temtoa` | the datasheet curves from a sign-off run |

## Top-level ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V | analog: level networks, comparators, bias |
| vddd, vssd | supply | 1.08 to 1.32 V | digital: ring, prescaler, latch banks, logic |
| vin | in | 0 to 0.4 V | envelope-detected pulse, ground referenced |
| vcm | in | 0.75 V | reference-input common mode, from the bench reference |
| vset50, vset100, vset150 | in | VCM − threshold | rest level of each signal input |
| ibias | in | 10 µA | bias mirror reference |
| start | in | CMOS | opens a measurement: releases the prescaler, arms the banks and ungates the ring |
| rst_n | in | CMOS | logic reset, active low |
| cal | in | CMOS | calibration mode: the banks take ref_clk edges instead of the comparators |
| ref_clk | in | CMOS | calibration reference, up to 200 MHz |
| cal_edge[7:0] | in | CMOS | N, the ref_clk edge that bank 1 stamps in calibration mode (2 to 255) |
| ts0, ts1, ts2 | out | 18 bit | timestamps in LSB from start, read after valid and before start falls |
| valid[2:0] | out | CMOS | timestamp captured; stays low for a comparator that was already high when start rose |
| overflow | out | CMOS | the measurement passed 2^18 LSB; a later stamp reads 262,143 |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels above (slice, bank, tdc, temtoa) |
| benches/ | ngspice decks, the command benches' scripts and the crossings configuration |
| layout/ | the KLayout script that draws the slice, and its PNG |
| rtl/ | the SystemVerilog logic |
| tb/ | the logic's self-checking testbench, its case generator and the reset test |
| flow/ | the OpenROAD configuration, constraints and the script that runs the stock flow |
| model/ | the delay law, the TDC model, the estimator, the decode reference, the codes and pulse files, the datasheet plots and the benches' shared deck module |
| tests/ | pytest, with our own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and the open items |
| doc/ | datasheet, design review table, design notes, the TDC model, and the mismatch, crossing and ring-sweep records |

See `doc/datasheet.md` for the circuit and its figures, `doc/design_review.rst`
for the faults found in the plan, the first cut and the complete build, and `doc/design_notes.md`
for the failures met while building it.
