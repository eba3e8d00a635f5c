"""The model's three stamps beside the transistors' for one pulse, from the frontend bench's codes file."""

import argparse
import sys

import numpy as np

from .codes import CodesError, read_codes, read_pulse
from .estimate import PICOSECOND, Estimator, Predictor, stamp_banks, tdc_of
from .tdc import scaled
from .law import FitError, load_fit
from .spice import LOGIC_EDGE, BenchError, parse_pulse

NANOSECOND = 1e-9

# The codes count from the start crossing, so the true ttoa is the pulse's
# begin less that crossing, which the frontend bench measures into its pulse
# file. A common offset of every stop moves ttoa one for one. From the pulse
# text alone we can only place the crossing half an edge after TOA, which
# leaves out the start node's own RC (about 20 ps at tt), and the estimate's
# error then carries that too.
START_CROSSING = LOGIC_EDGE / 2


def pulse_of_text(text):
    """a, b and ttoa of a pulse text, with the start crossing placed half an edge after TOA."""
    pulse = parse_pulse(text)
    return {"a": pulse["a"], "b": pulse["b"], "ttoa": pulse["toa"] - START_CROSSING}


def pulse_of_file(path):
    """a, b and ttoa from the frontend bench's pulse file."""
    pulse = read_pulse(path)
    return {"a": pulse["a"], "b": pulse["b"], "ttoa": pulse["ttoa_s"]}


def compare(codes, fit, pulse):
    """Rows of (threshold_mv, transistor ts, transistor stop, model stop, model ts) and the estimates.

    pulse gives a, b and ttoa, the arrival time from the start crossing.
    """
    ttoa = pulse["ttoa"]
    model = Predictor.of(fit)(np.array([ttoa]), np.array([pulse["a"]]), np.array([pulse["b"]]))[0]
    thresholds = [round(comparator.threshold_v * 1000) for comparator in fit.comparators]
    if sorted(thresholds) != sorted(codes):
        raise ValueError(f"the fit's thresholds {sorted(thresholds)} mV do not match the codes' {sorted(codes)} mV")
    lsb = next(iter(codes.values()))[1] * PICOSECOND
    model_ts = stamp_banks(scaled(tdc_of(fit), lsb), model[None, :])[0]
    rows, ts, edges = [], np.empty(len(thresholds), int), np.empty(len(thresholds))
    for bank, threshold in enumerate(thresholds):
        stamp, _, edge = codes[threshold]
        ts[bank], edges[bank] = stamp, edge * NANOSECOND
        rows.append((threshold, stamp, edges[bank], model[bank], int(model_ts[bank])))
    estimator = Estimator(fit, lsb)
    return rows, (estimator.from_stamps(ts[None, :]), estimator.from_edges(edges[None, :])), ttoa


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.temtoa.channel",
                                     description="model against transistors for the pulse of one codes file")
    parser.add_argument("--codes", required=True, help="codes file that make channel wrote")
    parser.add_argument("--fit", required=True, help="JSON fit of the same corner")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--pulse-file", help="pulse file that the frontend bench wrote beside the codes")
    source.add_argument("--pulse", help='the pulse, as "A=0.25 B=50e6 TOA=20n", with the start crossing '
                                        'taken half an edge after TOA')
    arguments = parser.parse_args(argv)
    try:
        pulse = pulse_of_file(arguments.pulse_file) if arguments.pulse_file else pulse_of_text(arguments.pulse)
        rows, estimates, ttoa = compare(read_codes(arguments.codes), load_fit(arguments.fit), pulse)
    except (CodesError, FitError, BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print("threshold_mv  ts_transistors  ts_model  stop_transistors_ns  stop_model_ns  model_less_transistors_ps")
    for threshold, stamp, edge, model, model_ts in rows:
        print(f"{threshold:12d}  {stamp:14d}  {model_ts:8d}  {edge / NANOSECOND:19.4f}  {model / NANOSECOND:13.4f}  "
              f"{(model - edge) / PICOSECOND:25.1f}")
    differences = [model - edge for _, _, edge, model, _ in rows]
    print(f"model less transistors: mean {np.mean(differences) / PICOSECOND:+.1f} ps, which moves ttoa one for one, "
          f"spread {(max(differences) - min(differences)) / PICOSECOND:.1f} ps")
    print(f"true ttoa from the start crossing: {ttoa / NANOSECOND:.4f} ns")
    for source, estimate in zip(("stamps", "stop edges"), estimates):
        print(f"estimate from the transistors' {source}: ttoa {estimate.ttoa[0] / NANOSECOND:.4f} ns "
              f"({(estimate.ttoa[0] - ttoa) / PICOSECOND:+.1f} ps), A {estimate.a[0] * 1e3:.1f} mV, "
              f"B {estimate.b[0] / 1e6:.2f} MHz, residual {estimate.residual_s[0] / PICOSECOND:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
