"""ToA error of the model over A and B, after an earlier pulse, and over comparator mismatch."""

import argparse
import csv
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .estimate import PICOSECOND, bias_for, recovery_interval, toa_grid
from .law import FitError, load_fit
from .plots import log_axis, pyplot

MISMATCH_SAMPLES = 30
MISMATCH_SEED = 1
# grid steps in A and in log B; the model bench refines its own grid further
STEPS = (16, 16)


def sweep(fit):
    """Mean ToA error over start phase on the A x B grid, the fit against itself at its own LSB."""
    grid = toa_grid(fit, fit, fit.lsb_s, bias_for(fit, fit.lsb_s), STEPS)[0]
    return grid.amplitudes, grid.bandwidths, grid.means_s


def mismatch(fit, offset_sigma, delay_sigma):
    """Worst ToA error over A and B of each of the fixed-seed samples of offset and delay mismatch.

    Each sample moves every comparator's trip level and fixed delay; the
    estimator keeps the nominal fit, as an untrimmed part would.
    """
    generator = np.random.default_rng(MISMATCH_SEED)
    table = bias_for(fit, fit.lsb_s)
    worst = []
    for _ in range(MISMATCH_SAMPLES):
        offsets = offset_sigma * generator.standard_normal(len(fit.comparators))
        delays = delay_sigma * generator.standard_normal(len(fit.comparators))
        part = replace(fit, comparators=tuple(replace(comparator, trip_v=comparator.trip_v + offset * comparator.k,
                                                      t0=comparator.t0 + delay)
                                              for comparator, offset, delay in zip(fit.comparators, offsets, delays)))
        worst.append(toa_grid(part, fit, fit.lsb_s, table, (8, 8))[0].worst_s)
    return np.array(worst)


def write_table(path, amplitudes, bandwidths, means):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["a_mv", "b_mhz", "toa_error_ps"])
        for i, amplitude in enumerate(amplitudes):
            for j, bandwidth in enumerate(bandwidths):
                writer.writerow([f"{amplitude * 1e3:.1f}", f"{bandwidth / 1e6:.2f}", f"{means[i, j] / PICOSECOND:.2f}"])


def plot_map(path, fit, amplitudes, bandwidths, means):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    image = axes.pcolormesh(bandwidths / 1e6, amplitudes * 1e3, means / PICOSECOND, cmap="RdBu_r",
                            vmin=-20, vmax=20, shading="nearest")
    log_axis(axes, [20, 30, 50, 70, 100])
    axes.set_xlabel("B (MHz)")
    axes.set_ylabel("A (mV)")
    axes.set_title(f"Systematic ToA error, model, {fit.corner}, LSB {fit.lsb_s / PICOSECOND:.1f} ps")
    figure.colorbar(image, label="mean over start phase (ps)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.temtoa.sweep",
                                     description="ToA error of the model over A and B")
    parser.add_argument("--fit", required=True, help="JSON fit of the corner, from make fit")
    parser.add_argument("--out", required=True, help="folder for the table and the plot")
    parser.add_argument("--offset-sigma-mv", type=float, default=None,
                        help="offset sigma of each comparator at vin, for the mismatch spread")
    parser.add_argument("--delay-sigma-ps", type=float, default=None,
                        help="delay mismatch sigma of each comparator, for the mismatch spread")
    arguments = parser.parse_args(argv)
    try:
        fit = load_fit(arguments.fit)
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    amplitudes, bandwidths, means = sweep(fit)
    write_table(out / "toa_error.csv", amplitudes, bandwidths, means)
    plot_map(out / "toa_error.png", fit, amplitudes, bandwidths, means)
    print(f"toa_error_ps = {np.max(np.abs(means)) / PICOSECOND:.2f}")

    # a second pulse after a first one held 100 ns
    interval, scan = recovery_interval(fit, fit)
    for time, error in scan:
        shown = "no edge" if error is None else f"{error / PICOSECOND:.1f} ps"
        print(f"second pulse {time * 1e9:9.1f} ns after a 400 mV pulse held 100 ns: {shown}")
    print("recovery_interval_ns = " + ("none" if interval is None else f"{interval * 1e9:.0f}"))

    if arguments.offset_sigma_mv is not None and arguments.delay_sigma_ps is not None:
        worst = mismatch(fit, arguments.offset_sigma_mv * 1e-3, arguments.delay_sigma_ps * PICOSECOND)
        print(f"mismatch_samples = {len(worst)}")
        print(f"mismatch_toa_error_median_ps = {np.median(worst) / PICOSECOND:.1f}")
        print(f"mismatch_toa_error_max_ps = {np.max(worst) / PICOSECOND:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
