"""The model's three stamps beside the transistors' for one pulse, from the frontend bench's codes file."""

import argparse
import sys

import numpy as np

from .codes import CodesError, read_codes, read_pulse
from .estimate import PICOSECOND, Predictor, decode_times, estimate_batch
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
    """Rows of (threshold_mv, transistor ts, transistor stop, model stop, model ts) and the estimate.

    pulse gives a, b and ttoa, the arrival time from the start crossing.
    """
    ttoa = pulse["ttoa"]
    model = Predictor.of(fit)(np.array([ttoa]), np.array([pulse["a"]]), np.array([pulse["b"]]))[0]
    thresholds = [round(comparator.threshold_v * 1000) for comparator in fit.comparators]
    if sorted(thresholds) != sorted(codes):
        raise ValueError(f"the fit's thresholds {sorted(thresholds)} mV do not match the codes' {sorted(codes)} mV")
    lsb = next(iter(codes.values()))[1] * PICOSECOND
    rows, ts = [], np.empty(len(thresholds))
    for bank, threshold in enumerate(thresholds):
        stamp, _, edge = codes[threshold]
        ts[bank] = stamp
        # the model's stamp as the TDC would read it, before quantization
        rows.append((threshold, stamp, edge * NANOSECOND, model[bank], model[bank] / lsb - 0.5))
    estimate = estimate_batch(decode_times(ts, fit.latency_s, lsb)[None, :], fit, lsb)
    return rows, estimate, ttoa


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
        rows, estimate, ttoa = compare(read_codes(arguments.codes), load_fit(arguments.fit), pulse)
    except (CodesError, FitError, BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print("threshold_mv  ts_transistors  ts_model  stop_transistors_ns  stop_model_ns  model_less_transistors_ps")
    for threshold, stamp, edge, model, model_ts in rows:
        print(f"{threshold:12d}  {stamp:14d}  {model_ts:8.2f}  {edge / NANOSECOND:19.4f}  {model / NANOSECOND:13.4f}  "
              f"{(model - edge) / PICOSECOND:25.1f}")
    differences = [model - edge for _, _, edge, model, _ in rows]
    print(f"model less transistors: mean {np.mean(differences) / PICOSECOND:+.1f} ps, which moves ttoa one for one, "
          f"spread {(max(differences) - min(differences)) / PICOSECOND:.1f} ps")
    print(f"true ttoa from the start crossing: {ttoa / NANOSECOND:.4f} ns")
    if estimate.converged[0]:
        print(f"estimate from the transistors' stamps: ttoa {estimate.ttoa[0] / NANOSECOND:.4f} ns "
              f"({(estimate.ttoa[0] - ttoa) / PICOSECOND:+.1f} ps), A {estimate.a[0] * 1e3:.1f} mV, "
              f"B {estimate.b[0] / 1e6:.2f} MHz")
    else:
        print("estimate from the transistors' stamps: no pulse fits within half an LSB of every stop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
