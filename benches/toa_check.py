#!/usr/bin/env python3
"""Estimated ttoa of drawn pulses through the whole circuit against the true one."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.temtoa.codes import CodesError, read_codes, read_pulse  # noqa: E402

COUNT = 12
SEED = 20260
A_RANGE = (0.2, 0.4)
B_RANGE = (20e6, 100e6)
# TOA moves the pulse against the ring, so it draws the start phase as well.
TOA_RANGE = (4e-9, 8e-9)

ESTIMATOR = [sys.executable, "-m", "model.temtoa.estimate"]
STAMP_VALUES = ("ttoa_ns", "a_mv", "b_mhz", "residual_ps")
EDGE_VALUES = ("ttoa_ns",)
_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


# pulses

def draw_pulses(count=COUNT, seed=SEED):
    """Pulses of A uniform, B log-uniform and TOA uniform in their ranges, rounded to the pulse text.

    Each pulse takes its own three draws, so the first n pulses are the same for any count.
    """
    draws = np.random.default_rng(seed).random((count, 3))
    low, high = (math.log(limit) for limit in B_RANGE)
    pulses = []
    for u_a, u_b, u_toa in draws:
        a = A_RANGE[0] + u_a * (A_RANGE[1] - A_RANGE[0])
        b = math.exp(low + u_b * (high - low))
        toa = TOA_RANGE[0] + u_toa * (TOA_RANGE[1] - TOA_RANGE[0])
        pulses.append({"a": round(a, 4), "b": round(b, -3), "toa": round(toa * 1e12) * 1e-12})
    return pulses


def pulse_text(pulse):
    return f"A={pulse['a']:.4f} B={pulse['b']:.0f} TOA={pulse['toa'] * 1e9:.3f}n"


# estimator output

def parse_values(text, names, what):
    """The float of each name from the `name = value` lines of text."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, number = match.groups()
        if name in values:
            raise CheckError(f"{what}: {name} is given twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise CheckError(f"{what}: {name} = {number} is not a number") from None
        if not math.isfinite(values[name]):
            raise CheckError(f"{what}: {name} = {number} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"{what}: no {', '.join(missing)} in the estimator's output")
    return values


def estimate(codes, fit, edges=False, command=ESTIMATOR):
    """The estimator's values for one codes file, from its stamps or, with edges, from its edge_ns."""
    what = f"estimate{' --edges' if edges else ''} of {os.path.relpath(codes, ROOT)}"
    arguments = command + [str(codes), "--fit", str(fit)] + (["--edges"] if edges else [])
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise CheckError(f"{what} failed with code {result.returncode}: {reason}")
    return parse_values(result.stdout, EDGE_VALUES if edges else STAMP_VALUES, what)


# whole circuit

def run_dir(out, number):
    return out / f"pulse{number:02d}"


def case_dir(out, number, corner):
    return run_dir(out, number) / "spec" / "frontend" / f"{corner}_case_0.0"


def simulate(number, pulse, corner, out):
    """One frontend run of the pulse, with its log beside its output."""
    target = run_dir(out, number)
    command = ["signoff", "sim", "signoff/temtoa.toml", "frontend", "--corner", corner, "--at", "case=0",
               "--out", str(target)]
    environment = dict(os.environ, TEMTOA_PULSE=pulse_text(pulse))

    # files of an earlier run must not pass for this one's
    for name in ("codes.csv", "pulse.json"):
        (case_dir(out, number, corner) / name).unlink(missing_ok=True)

    print(f"toa-check: pulse {number} ({pulse_text(pulse)}) started", file=sys.stderr)
    with open(out / f"pulse{number:02d}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    print(f"toa-check: pulse {number} ended with code {result.returncode}", file=sys.stderr)
    return result.returncode


def evaluate(number, pulse, corner, out, fit, returncode=0):
    """A table row for one pulse, with the reason in place of the figures it could not give."""
    row = {"number": number, "pulse": pulse, "true": None, "stamps": None, "edges": None, "failures": []}
    if returncode != 0:
        row["failures"].append(f"the frontend run failed with code {returncode} (see pulse{number:02d}.log)")
    here = case_dir(out, number, corner)
    try:
        read_codes(here / "codes.csv")
        row["true"] = read_pulse(here / "pulse.json")["ttoa_s"]
    except CodesError as error:
        row["failures"].append(str(error))
        return row
    for key, edges in (("stamps", False), ("edges", True)):
        try:
            row[key] = estimate(here / "codes.csv", fit, edges)
        except CheckError as error:
            row["failures"].append(str(error))
    return row


def error_ps(row, key):
    if row[key] is None or row["true"] is None:
        return None
    return (row[key]["ttoa_ns"] * 1e-9 - row["true"]) / 1e-12


def statistics(errors):
    """Mean and rms of the errors that were found (None left out), and how many those are."""
    found = np.array([error for error in errors if error is not None], float)
    if found.size == 0:
        return math.nan, math.nan, 0
    return float(found.mean()), float(np.sqrt(np.mean(found ** 2))), int(found.size)


# table

def cell(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def stamp_value(row, name):
    return None if row["stamps"] is None else row["stamps"][name]


def table(rows, corner):
    lines = ["| Pulse | A (mV) | B (MHz) | TOA (ns) | True ttoa (ns) | Estimated ttoa (ns) | Error (ps) "
             "| Error from edges (ps) | Residual (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        pulse = row["pulse"]
        true = None if row["true"] is None else row["true"] * 1e9
        lines.append(f"| {row['number']} | {pulse['a'] * 1e3:.1f} | {pulse['b'] / 1e6:.2f} | {pulse['toa'] * 1e9:.3f} "
                     f"| {cell(true, 4)} | {cell(stamp_value(row, 'ttoa_ns'), 4)} | {cell(error_ps(row, 'stamps'), 1)} "
                     f"| {cell(error_ps(row, 'edges'), 1)} | {cell(stamp_value(row, 'residual_ps'), 1)} |")

    lines.append("")
    for key, source in (("stamps", "stamps"), ("edges", "unquantized stop edges")):
        mean, rms, found = statistics([error_ps(row, key) for row in rows])
        if found:
            lines.append(f"From the {source} at {corner}, the error is {mean:+.1f} ps mean and {rms:.1f} ps rms "
                         f"over {found} of {len(rows)} pulses.")
        else:
            lines.append(f"From the {source} at {corner}, no pulse gave an error.")
    failures = [(row["number"], reason) for row in rows for reason in row["failures"]]
    if failures:
        lines += ["", "Failures:", ""] + [f"- pulse {number}: {reason}" for number, reason in failures]
    return "\n".join(lines) + "\n"


def selected(text, count):
    try:
        numbers = sorted({int(item) for item in text.split(",")})
    except ValueError:
        raise CheckError(f"pulse numbers {text!r} are not a comma-separated list") from None
    if not numbers or numbers[0] < 1 or numbers[-1] > count:
        raise CheckError(f"pulse numbers {text!r} must lie from 1 to {count}")
    return numbers


def main(argv=None):
    parser = argparse.ArgumentParser(description="estimated against true ttoa for drawn pulses through the whole "
                                                 "circuit")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fit", required=True, type=Path, help="JSON fit of the same corner")
    parser.add_argument("--out", type=Path, help="output folder (default build/toa-check-CORNER)")
    parser.add_argument("--jobs", type=int, default=2, help="frontend runs at once")
    parser.add_argument("--pulses", default=",".join(str(n) for n in range(1, COUNT + 1)),
                        help=f"numbers of the pulses to run, from 1 to {COUNT} (default all)")
    parser.add_argument("--no-sim", action="store_true", help="estimate from the runs already in the output folder")
    arguments = parser.parse_args(argv)
    out = (arguments.out or ROOT / "build" / f"toa-check-{arguments.corner}").resolve()
    fit = arguments.fit.resolve()
    try:
        if not fit.is_file():
            raise CheckError(f"fit {fit} is missing")
        if arguments.jobs < 1:
            raise CheckError("--jobs must be at least 1")
        pulses = draw_pulses()
        numbers = selected(arguments.pulses, COUNT)
    except CheckError as error:
        print(f"toa-check: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)

    returncodes = {number: 0 for number in numbers}
    if not arguments.no_sim:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = {number: pool.submit(simulate, number, pulses[number - 1], arguments.corner, out)
                    for number in numbers}
        returncodes = {number: run.result() for number, run in runs.items()}
    rows = [evaluate(number, pulses[number - 1], arguments.corner, out, fit, returncodes[number])
            for number in numbers]

    text = table(rows, arguments.corner)
    (out / "table.md").write_text(text)
    print(text, end="")
    print(f"toa-check: table in {out / 'table.md'}", file=sys.stderr)
    return 1 if any(row["failures"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
