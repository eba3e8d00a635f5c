#!/usr/bin/env python3
"""Estimated ttoa of drawn pulses through the whole circuit against the true one.

Each pulse's stop edges are also stamped by the fit's own TDC, so that the
estimate from the circuit's stamps stands beside the estimate from the
model's stamps for the same edges: their difference is what the circuit's
TDC adds to the model's.
"""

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

from model.temtoa.codes import CodesError, read_codes, read_pulse, write_codes  # noqa: E402
from model.temtoa.law import FitError, load_fit  # noqa: E402
from model.temtoa.tdc import BANKS, scaled, stamps  # noqa: E402

COUNT = 40
SEED = 20260
A_RANGE = (0.2, 0.4)
B_RANGE = (20e6, 100e6)
# TOA moves the pulse against the ring, so it draws the start phase as well.
TOA_RANGE = (4e-9, 8e-9)

ESTIMATOR = [sys.executable, "-m", "model.temtoa.estimate"]
STAMP_VALUES = ("ttoa_ns", "a_mv", "b_mhz", "residual_ps")
EDGE_VALUES = ("ttoa_ns",)
_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
# the rows of one codes file may differ by this much in LSB, as in the estimator
LSB_SPREAD_PS = 1e-4
MODEL_CODES = "model_codes.csv"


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


def estimate(codes, fit, edges=False, command=None):
    """The estimator's values for one codes file, from its stamps or, with edges, from its edge_ns.

    command is the estimator's command line, ESTIMATOR unless given. Several
    estimates run at once, so each keeps numpy to one thread unless the
    environment says otherwise.
    """
    what = f"estimate{' --edges' if edges else ''} of {os.path.relpath(codes, ROOT)}"
    command = ESTIMATOR if command is None else command
    arguments = command + [str(codes), "--fit", str(fit)] + (["--edges"] if edges else [])
    environment = dict(os.environ)
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise CheckError(f"{what} failed with code {result.returncode}: {reason}")
    return parse_values(result.stdout, EDGE_VALUES if edges else STAMP_VALUES, what)


# the model's stamps

def model_fit(path):
    """The fit of path, which must carry the TDC as built and one comparator for each of its banks."""
    try:
        fit = load_fit(path)
    except FitError as error:
        raise CheckError(str(error)) from None
    if fit.tdc is None:
        raise CheckError(f"fit {path} carries no TDC, so the model's stamps cannot be made; "
                         f"use a fit of the model bench, which records its TDC")
    if len(fit.comparators) != BANKS:
        raise CheckError(f"fit {path} has {len(fit.comparators)} comparators, the TDC has {BANKS} banks")
    return fit


def model_rows(codes, fit):
    """Rows of a codes file whose stamps are the fit's TDC's for the codes' own stop edges.

    codes maps threshold_mv to (ts_lsb, lsb_ps, edge_ns) as read_codes gives
    it. Bank b is the comparator fit.comparators[b], and the TDC is scaled to
    the codes' LSB, as the estimator decodes them. lsb_ps and edge_ns are
    kept as they are.
    """
    thresholds = [round(comparator.threshold_v * 1000) for comparator in fit.comparators]
    if sorted(thresholds) != sorted(codes):
        raise CheckError(f"the fit's thresholds {sorted(thresholds)} mV do not match the codes' {sorted(codes)} mV")
    lsbs = [row[1] for row in codes.values()]
    if max(lsbs) - min(lsbs) > LSB_SPREAD_PS:
        raise CheckError(f"the codes' rows give different LSBs: {sorted(lsbs)} ps")
    tdc = scaled(fit.tdc, min(lsbs) * 1e-12)
    rows = []
    for bank, threshold in enumerate(thresholds):
        _, lsb, edge = codes[threshold]
        rows.append((threshold, int(stamps(tdc, edge * 1e-9, bank)), lsb, edge))
    return rows


def write_model_codes(path, codes, fit):
    """Write the model's codes for the stop edges of codes to path, and return how the circuit's differ.

    The differences map threshold_mv to the circuit's stamp less the model's,
    in the fit's bank order.
    """
    try:
        rows = model_rows(codes, fit)
        write_codes(path, rows)
    except (CheckError, CodesError) as error:
        raise CheckError(f"the model's codes: {error}") from None
    return {threshold: codes[threshold][0] - ts for threshold, ts, _, _ in rows}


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
    for name in ("codes.csv", "pulse.json", MODEL_CODES):
        (case_dir(out, number, corner) / name).unlink(missing_ok=True)

    print(f"toa-check: pulse {number} ({pulse_text(pulse)}) started", file=sys.stderr)
    with open(out / f"pulse{number:02d}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    print(f"toa-check: pulse {number} ended with code {result.returncode}", file=sys.stderr)
    return result.returncode


def evaluate(number, pulse, corner, out, fit_path, fit, returncode=0):
    """A table row for one pulse, with the reason in place of the figures it could not give.

    fit_path is the fit file that the estimator reads, and fit the same fit
    loaded by model_fit, whose TDC stamps the model's codes.
    """
    row = {"number": number, "pulse": pulse, "true": None, "stamps": None, "model": None, "edges": None,
           "differences": None, "failures": []}
    if returncode != 0:
        row["failures"].append(f"the frontend run failed with code {returncode} (see pulse{number:02d}.log)")
    here = case_dir(out, number, corner)
    model_codes = here / MODEL_CODES
    model_codes.unlink(missing_ok=True)
    try:
        codes = read_codes(here / "codes.csv")
        row["true"] = read_pulse(here / "pulse.json")["ttoa_s"]
    except CodesError as error:
        row["failures"].append(str(error))
        return row
    try:
        row["differences"] = write_model_codes(model_codes, codes, fit)
    except CheckError as error:
        row["failures"].append(str(error))
    for key, codes_file, edges in (("stamps", here / "codes.csv", False), ("model", model_codes, False),
                                   ("edges", here / "codes.csv", True)):
        if key == "model" and row["differences"] is None:
            continue
        try:
            row[key] = estimate(codes_file, fit_path, edges)
        except CheckError as error:
            row["failures"].append(str(error))
    return row


def error_ps(row, key):
    """The estimate of key less the true ttoa, in ps, or None where either is missing."""
    if row[key] is None or row["true"] is None:
        return None
    return (row[key]["ttoa_ns"] * 1e-9 - row["true"]) / 1e-12


def circuit_less_model_ps(row):
    """The estimate from the circuit's stamps less the one from the model's, in ps, or None where either is missing."""
    if row["stamps"] is None or row["model"] is None:
        return None
    return (row["stamps"]["ttoa_ns"] - row["model"]["ttoa_ns"]) * 1e3


def statistics(errors):
    """Mean, its standard error, rms and count of the errors that were found (None left out).

    The standard error is the sample standard deviation over the square root
    of the count; it is NaN for fewer than two errors, and all three are NaN
    for none.
    """
    found = np.array([error for error in errors if error is not None], float)
    if found.size == 0:
        return math.nan, math.nan, math.nan, 0
    spread = float(np.std(found, ddof=1) / math.sqrt(found.size)) if found.size > 1 else math.nan
    return float(found.mean()), spread, float(np.sqrt(np.mean(found ** 2))), int(found.size)


# table

def cell(value, digits, sign=""):
    return "failed" if value is None else f"{value:{sign}.{digits}f}"


def stamp_value(row, name):
    return None if row["stamps"] is None else row["stamps"][name]


def differences_cell(row):
    """How many stamps differ from the model's, and each bank's circuit less model stamp, as `1 (0/-1/0)`."""
    if row["differences"] is None:
        return "failed"
    values = list(row["differences"].values())
    return f"{sum(value != 0 for value in values)} ({'/'.join(str(value) for value in values)})"


def figure(value, digits, sign=""):
    return "n/a" if math.isnan(value) else f"{value:{sign}.{digits}f}"


ERROR_COLUMNS = (("Circuit stamps", lambda row: error_ps(row, "stamps")),
                 ("Model stamps", lambda row: error_ps(row, "model")),
                 ("Circuit less model", circuit_less_model_ps),
                 ("Stop edges", lambda row: error_ps(row, "edges")))


def table(rows, corner):
    thresholds = next((list(row["differences"]) for row in rows if row["differences"] is not None), None)
    banks = "/".join(str(threshold) for threshold in thresholds) if thresholds else "each bank"
    lines = ["| Pulse | A (mV) | B (MHz) | TOA (ns) | True ttoa (ns) | From circuit stamps (ns) | Error (ps) "
             "| From model stamps (ns) | Error (ps) | Circuit less model (ps) | Error from edges (ps) "
             f"| Residual (ps) | Stamps off the model (circuit less model, {banks} mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        pulse = row["pulse"]
        true = None if row["true"] is None else row["true"] * 1e9
        model = None if row["model"] is None else row["model"]["ttoa_ns"]
        lines.append(f"| {row['number']} | {pulse['a'] * 1e3:.1f} | {pulse['b'] / 1e6:.2f} | {pulse['toa'] * 1e9:.3f} "
                     f"| {cell(true, 4)} | {cell(stamp_value(row, 'ttoa_ns'), 4)} "
                     f"| {cell(error_ps(row, 'stamps'), 1)} | {cell(model, 4)} | {cell(error_ps(row, 'model'), 1)} "
                     f"| {cell(circuit_less_model_ps(row), 1)} | {cell(error_ps(row, 'edges'), 1)} "
                     f"| {cell(stamp_value(row, 'residual_ps'), 1)} | {differences_cell(row)} |")

    lines += ["", f"Errors at {corner} over the pulses that gave them, of {len(rows)} pulses (the standard error "
                  "is the sample standard deviation over the square root of n):", "",
              "| Error | Mean (ps) | Standard error (ps) | RMS (ps) | n |", "|---|---|---|---|---|"]
    for name, error in ERROR_COLUMNS:
        mean, spread, rms, found = statistics([error(row) for row in rows])
        lines.append(f"| {name} | {figure(mean, 1, '+')} | {figure(spread, 1)} | {figure(rms, 1)} | {found} |")

    compared = [row["differences"] for row in rows if row["differences"] is not None]
    lines.append("")
    if compared:
        counts = [f"{sum(differences[threshold] != 0 for differences in compared)} of {len(compared)} "
                  f"at {threshold} mV" for threshold in thresholds]
        total = sum(value != 0 for differences in compared for value in differences.values())
        lines.append(f"Stamps that differ from the model's: {', '.join(counts)}, "
                     f"{total} of {sum(len(differences) for differences in compared)} in all.")
    else:
        lines.append("No pulse gave stamps to compare with the model's.")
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
                                                 "circuit, from the circuit's stamps and the model's")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fit", required=True, type=Path, help="JSON fit of the same corner, with its TDC")
    parser.add_argument("--out", type=Path, help="output folder (default build/toa-check-CORNER)")
    parser.add_argument("--jobs", type=int, default=2, help="pulses run and estimated at once")
    parser.add_argument("--pulses", default=",".join(str(n) for n in range(1, COUNT + 1)),
                        help=f"numbers of the pulses to run, from 1 to {COUNT} (default all)")
    parser.add_argument("--no-sim", action="store_true", help="estimate from the runs already in the output folder")
    arguments = parser.parse_args(argv)
    out = (arguments.out or ROOT / "build" / f"toa-check-{arguments.corner}").resolve()
    fit_path = arguments.fit.resolve()
    try:
        if not fit_path.is_file():
            raise CheckError(f"fit {fit_path} is missing")
        fit = model_fit(fit_path)
        if arguments.jobs < 1:
            raise CheckError("--jobs must be at least 1")
        pulses = draw_pulses()
        numbers = selected(arguments.pulses, COUNT)
    except CheckError as error:
        print(f"toa-check: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)

    def run(number):
        pulse = pulses[number - 1]
        returncode = 0 if arguments.no_sim else simulate(number, pulse, arguments.corner, out)
        return evaluate(number, pulse, arguments.corner, out, fit_path, fit, returncode)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(run, numbers))

    text = table(rows, arguments.corner)
    (out / "table.md").write_text(text)
    print(text, end="")
    print(f"toa-check: table in {out / 'table.md'}", file=sys.stderr)
    return 1 if any(row["failures"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
