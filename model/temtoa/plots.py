"""Datasheet curves from a sign-off run folder: delay against slope, and stamp error over the ring phases."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from .decode import stamp
from .law import FitError, load_fit, ramp_delay

CORNERS = ("tt", "slow", "slow_cold", "fast")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def log_axis(axes, ticks):
    """A logarithmic x axis labelled at the given values only."""
    axes.set_xscale("log")
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.minorticks_off()


def read_fits(run):
    """The fit and the ramp delays of the model bench at each corner."""
    fits = {}
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "fit.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: the model bench did not run at {corner}")
        fits[corner] = (load_fit(path), json.loads(path.read_text())["ramps"])
    return fits


def delay_plot(fits, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    slopes = np.geomspace(20e6, 500e6, 60)
    for corner, (fit, ramps) in fits.items():
        comparator = fit.comparators[1]
        line, = axes.plot(slopes / 1e6, [ramp_delay(slope, comparator) * 1e9 for slope in slopes], label=corner)
        measured = sorted((float(slope), delays[1]) for slope, delays in ramps.items())
        axes.plot([slope / 1e6 for slope, _ in measured], [delay * 1e9 for _, delay in measured], "o",
                  color=line.get_color())
    log_axis(axes, [25, 50, 100, 200, 400])
    axes.set_xlabel("input slope (mV/ns)")
    axes.set_ylabel("delay (ns)")
    axes.set_title("100 mV comparator: law (lines), transistors (dots)")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ring_errors(run, corner):
    """Code error in LSB of every swept stop of the ring bench at one corner, against its ring phase.

    The bench times each stop by its bank's clock from the ring's first edge.
    """
    phases, errors = [], []
    folders = sorted((run / "spec" / "ring").glob(f"{corner}_part_*"))
    if not folders:
        raise FileNotFoundError(f"no ring sweep parts at {corner} in {run}")
    for folder in folders:
        with open(folder / "codes.csv", newline="") as handle:
            for row in csv.DictReader(handle):
                if row["kind"] != "stop" or not row["t_lsb"]:
                    continue
                taps = [int(row[f"t{k}"]) for k in range(5)]
                q = [int(row[bit]) for bit in ("q2", "q1", "q0")]
                q_late = [int(row[bit]) for bit in ("l2", "l1", "l0")]
                t_lsb = float(row["t_lsb"])
                # The bench checks the wraps itself, so the error is taken within one counter period.
                error = (stamp(taps, q, q_late, 0) - t_lsb + 40) % 80 - 40
                phases.append(t_lsb % 10)
                errors.append(error)
    return np.array(phases), np.array(errors)


def ring_plot(run, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner in CORNERS:
        phases, errors = ring_errors(run, corner)
        axes.plot(phases, errors, ".", label=corner, markersize=4)
    axes.set_xlabel("stop position in the ring period (LSB)")
    axes.set_ylabel("decoded code less stop time (LSB)")
    axes.set_title("Ring sweep, three banks, reference decode")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.temtoa.plots")
    parser.add_argument("run", help="sign-off run folder of temtoa, such as build/signoff/temtoa")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        delay_plot(read_fits(run), out / "delay_slope.png")
        ring_plot(run, out / "ring_phase.png")
    except (FileNotFoundError, FitError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
