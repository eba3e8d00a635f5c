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

DATASHEET_COMPARATOR

## TDC

DATASHEET_TDC

## Whole circuit

DATASHEET_FRONTEND

## Open items

The model and estimator, the calibration mode, the logic's own bench and
flow, and the layout are not built yet. `signoff/pending` lists them with
every figure that is not met.
