"""The model's three stamps beside the transistors' for one pulse, from the frontend bench's codes file."""

import argparse
import sys

import numpy as np

from .codes import CodesError, read_codes
from .estimate import PICOSECOND, Estimator, Predictor
from .law import FitError, load_fit
from .spice import LOGIC_EDGE, BenchError, parse_pulse

NANOSECOND = 1e-9

# The codes file counts from the start crossing, which the frontend bench's
# start edge puts half an edge after the pulse's TOA reference. The start
# node's own RC adds to that, so a common offset between model and
# transistors includes it, and only the spread between the three comparators
# moves the estimate.
START_CROSSING = LOGIC_EDGE / 2


def compare(codes, fit, pulse):
    """Rows of (threshold_mv, transistor ts, transistor stop, model stop, model ts) and the estimate."""
    ttoa = pulse["toa"] - START_CROSSING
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
    estimate = Estimator(fit, lsb).from_stamps(ts[None, :].astype(int))
    return rows, estimate, ttoa


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.temtoa.channel",
                                     description="model against transistors for the pulse of one codes file")
    parser.add_argument("--codes", required=True, help="codes file that make channel wrote")
    parser.add_argument("--fit", required=True, help="JSON fit of the same corner")
    parser.add_argument("--pulse", required=True, help='the pulse, as "A=0.25 B=50e6 TOA=20n"')
    arguments = parser.parse_args(argv)
    try:
        rows, estimate, ttoa = compare(read_codes(arguments.codes), load_fit(arguments.fit),
                                       parse_pulse(arguments.pulse))
    except (CodesError, FitError, BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print("threshold_mv  ts_transistors  ts_model  stop_transistors_ns  stop_model_ns  model_less_transistors_ps")
    for threshold, stamp, edge, model, model_ts in rows:
        print(f"{threshold:12d}  {stamp:14d}  {model_ts:8.2f}  {edge / NANOSECOND:19.4f}  {model / NANOSECOND:13.4f}  "
              f"{(model - edge) / PICOSECOND:25.1f}")
    differences = [model - edge for _, _, edge, model, _ in rows]
    print(f"spread of model less transistors over the comparators: "
          f"{(max(differences) - min(differences)) / PICOSECOND:.1f} ps")
    if estimate.converged[0]:
        print(f"estimate from the transistors' stamps: ttoa {estimate.ttoa[0] / NANOSECOND:.4f} ns "
              f"({(estimate.ttoa[0] - ttoa) / PICOSECOND:+.1f} ps), A {estimate.a[0] * 1e3:.1f} mV, "
              f"B {estimate.b[0] / 1e6:.2f} MHz")
    else:
        print("estimate from the transistors' stamps: no pulse fits within half an LSB of every stop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
