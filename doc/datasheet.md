# temtoa datasheet

temtoa stamps the rising edge of an envelope-detected UWB pulse at 50, 100
and 150 mV. Three continuous-time comparators fire at those levels and one
gated ring-oscillator TDC counts from start to each comparator edge in ring
stages. The circuit uses sg13_lv devices of IHP SG13G2 on one supply of 1.08
to 1.32 V from −40 to 85 °C.

Every figure here is from a schematic simulation with junction areas and
estimated wire loads. No block is drawn yet, so no figure is from an
extracted layout.

## Operation

The user holds start low between measurements. Start low resets the
prescaler, stops the ring with its nodes at 1, 0, 1, 0, 1, clears the three
hit flags and clears the logic's counter, synchronisers and valid flags.
Raising start releases the ring, and its first transition is the NAND's. Each
comparator edge clocks its latch bank once: five latches take the ring taps,
three take the Gray count q, and three more take q four stages later
(q_late). The bank's hit flag then blocks its clock, so ringing or a second
pulse cannot overwrite the code. The logic synchronises each flag to the
prescaler's wrap, picks q or q_late by the ring phase and writes

ts = 80·n + 10·bin(q) + f

where n counts wraps, bin(q) is the Gray count in binary and f is the
bubble-corrected ring phase. Read ts while start is still high.

For example, at tt one LSB is about 35 ps, so a comparator edge 22 ns after
start reads about 624 LSB.

## Comparator and level network

Each comparator input is coupled through a 26 × 26 µm cap_cmim (about 1 pF),
and a 1.2 MΩ rhigh resistor rests the signal input at VCM minus the threshold.
The reference input sees the same capacitor and resistor to VCM. The pair is
16 µm / 0.5 µm with a 50 µA tail, with 0.25 µm diode and cross-coupled PMOS
loads in a ratio of 1.6, a PMOS common-source stage with a 5 µA load and an
inverter buffer.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Delay at 100 mV/ns, 50/100/150 mV (ns) | 1.07/1.10/1.12 | 0.98/1.02/1.03 | 1.14/1.17/1.19 | 0.97/1.00/1.02 |
| Spread against 100 mV, 50/150 mV (%) | 2.9/2.3 | 3.1/1.4 | 2.6/2.0 | 2.9/1.7 |
| Input attenuation | 0.946 | 0.946 | 0.951 | 0.939 |
| Input pole delay (ps) | 11.7 | 11.7 | 12.3 | 12.2 |
| Coupling time constant (ns) | 1285 | 1539 | 2042 | 1014 |
| Hysteresis, full width (mV) | 11.0 | none | 8.5 | 13.0 |

Delay, spread, attenuation and pole come from the delay bench, the time
constant from the coupling bench (an AC run), both in the sign-off run of
2026-12-25. Hysteresis comes from DC sweeps up and down of one comparator
outside the benches. At tt the 30 fixed-seed samples of the mismatch bench
give an offset sigma of 2.81, 2.61 and 3.00 mV at 50, 100 and 150 mV,
referred to vin through the level network, and a delay sigma of 26.9 ps at
100 mV. The whole IP draws 205.5 µW at tt with the ring gated off (standby
bench, a transient).

Note that the comparator has no hysteresis at slow, where its first stage
is not bistable. The model must carry the hysteresis of each corner.

## TDC

The ring is five identical NAND2 stages, four with the enable tied high.
Every node drives the next stage and one tap buffer, and only the taps reach
the latches and the prescaler. The tap of the last node clocks the prescaler,
three TSPC flip-flops counting in Gray code, and the other taps carry a copy
of its clock buffer as a dummy load. Each latch bank holds eleven static
master-slave flip-flops (five taps, q and q_late) and a set-only hit flag.

| Figure | tt | slow | fast |
|---|---|---|---|
| Stage, one LSB (ps) | 35.3 | 55.2 | 24.0 |
| Start edge to first NAND transition (ps) | 38.2 | 53.6 | 28.4 |
| Bin spread, largest minus smallest over mean (%) | 0.8 | 18.3 | 12.8 |
| Prescaler delay, t4 edge to q change (stages) | 7.8 (max 8.3) | 7.9 (max 8.5) | 7.6 (max 8.2) |
| Late clock after the bank clock (stages) | 4.15 | 4.20 | 4.06 |
| Swept stops with a phase, late-count or count error (of 30) | 0 | 0 | 0 |

All from the ring bench in the sign-off run of 2026-12-25. It sweeps the stop
through the ten ring phases and across a wrap on all three banks. At
slow_cold the bench does not finish within its 30 minutes. The decode
assumes that q changes eight stages after the t4 edge, and the prescaler
stays within 7.2 to 8.6 stages at every corner.

## Whole circuit

The frontend bench runs the whole IP on transistors with the logic in
ngspice through d_cosim (Icarus). It makes three measurements in a row with
one rst_n pulse at the beginning: the pulse A = 0.25 V, B = 50 MHz, ttoa =
20 ns, then short pulses that make stops of about 1 to 1.6 ns, then two
pulses 3 ns apart. Each of the nine stamps is compared with the instant at
which its bank's clock crosses mid-supply, counted from the first t0 edge, in
LSB measured from the ring's period in the same run.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Worst stamp error (LSB, row ≤ 1.5) | 1.31 | 1.20 | 1.30 | 1.13 |
| Main pulse stamps, 50/100/150 mV (LSB) | 624/657/709 | 393/412/439 | 402/423/456 | 918/968/1044 |
| Stop to bank clock, banks 0/1/2 (ps) | 88.8/89.8/91.9 | 138.2/139.6/143.0 | 135.0/135.6/136.6 | 61.9/62.7/64.1 |

Every error is positive, because the latches sample about 0.45 stage after
their clock's mid-point. The stop-to-clock paths of the three banks differ by
up to 5 ps, which the model does not carry yet.

## Open items

The model and estimator, the calibration mode, the logic's own bench and
flow, and the layout are not built yet. `signoff/pending` lists them with
every figure that is not met.
