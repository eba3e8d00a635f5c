#!/usr/bin/env python3
"""Latency bench: each bank's clock path as the model's TDC carries it against the whole circuit's.

One short deck each, the model's TDC and the whole circuit side by side
after one pilot, as the model bench measures them. The clock path is read
from each stop's unquantized edges, so five stops a bank resolve it to
about 0.001 LSB; the model bench's 40 phases are for the rows that read
codes.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tdc_runs import BANKS, measure_both, model_clock_paths  # noqa: E402
from model.temtoa.spice import BenchError, environment  # noqa: E402

# One deck of five start phases for each run. Five is prime to the ring's
# 10 + 1 LSB step between windows, so they fall on five fractions of an LSB.
WINDOWS = 5


def main():
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            model, circuit, figures = measure_both(environment(), pool, (WINDOWS, WINDOWS))
    except BenchError as error:
        print(f"latency bench: {error}", file=sys.stderr)
        return 1
    paths = model_clock_paths(model)
    for bank in range(BANKS):
        print(f"model_clock_path{bank}_lsb = {paths[bank] / model.tdc.lsb_s:.4f}")
        print(f"circuit_clock_path{bank}_lsb = {figures[f'circuit_clock_path{bank}_lsb']:.4f}")
    print(f"latency_phases = {WINDOWS}")
    print(f"clock_path_error_lsb = {figures['clock_path_error_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
