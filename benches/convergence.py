#!/usr/bin/env python3
"""Convergence of the TDC decks: the same windows and pulses at the error control's own step and at halved tolerances."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import fit, frontend  # noqa: E402
from benches.tdc_runs import (CIRCUIT_NODES, MODEL_NODES, MODEL_WINDOWS, box_pilot, circuit_lines,  # noqa: E402
                              measure, model_lines, run_decks)
from model.temtoa.measure import MeasureError  # noqa: E402
from model.temtoa.spice import NATURAL, BenchError, Step, environment  # noqa: E402

# the error control's own step, then the trapezoidal rule at halved tolerances
STEPS = (NATURAL, Step("trap", 2.0), Step("trap", 1.0), Step("trap", 0.5))
CIRCUIT_WINDOWS = 10
DECK_POOL = 6
# the model's whole-circuit pulse of its circuit_toa_error row
STOPS_PULSE = fit.CIRCUIT_PULSES[0]


def label(step):
    return f"{step.method}_{step.trtol:g}".replace(".", "p")


def tdc_figures(measured):
    """The ring's phase at each stop, each bank's clock path and latency, all in LSB of the run."""
    lsb = measured.tdc.lsb_s
    phases = [[record["phase"] for record in window["banks"]] for window in measured.windows]
    return {"lsb": lsb, "phases": np.array(phases, float),
            "paths": np.array(measured.clock_paths) / lsb,
            "latencies": np.array(measured.tdc.bank_latency_s) / lsb,
            "aperture": measured.aperture_s / lsb, "room": measured.room_s / lsb,
            "codes": [[record["ts"] for record in window["banks"]] for window in measured.windows],
            "misses": measured.misses + measured.undecided}


def frontend_errors(env, method):
    """Each stamp error of the frontend's main pulse (LSB of the run)."""
    lsb = frontend.pilot_run(dict(env, dir=env["dir"] / "pilot"))
    plan = frontend.plan_case("main", dict(frontend.MAIN_PULSE), lsb)
    here = dict(env)
    here["dir"].mkdir(parents=True, exist_ok=True)
    waves, logged = frontend.main_run(here, plan, False, method)
    results = frontend.evaluate(here, plan, waves, logged)
    return np.array([record["error"] for record in results[0]["banks"]], float)


def run_step(env, step, pilot, outer, decks):
    """Futures of one step's runs: the model's TDC, the whole circuit's windows, the frontend and the stops."""
    here = dict(env, dir=env["dir"] / label(step))
    a, b = STOPS_PULSE
    return {"model": outer.submit(lambda: tdc_figures(measure(run_decks(
                here, "tdc", model_lines, MODEL_NODES, pilot, MODEL_WINDOWS, decks, step)))),
            "circuit": outer.submit(lambda: tdc_figures(measure(run_decks(
                here, "circuit", circuit_lines, CIRCUIT_NODES, pilot, CIRCUIT_WINDOWS, decks, step)))),
            "frontend": outer.submit(frontend_errors, dict(here, dir=here["dir"] / "frontend"), step),
            "stops": outer.submit(lambda: np.asarray(fit.circuit_stops(dict(here, dir=here["dir"] / "stops"), a, b,
                                                                       12e-9, step)[0]))}


def largest(values):
    values = np.asarray(values, float)
    values = values[np.isfinite(values)]
    return float(np.max(np.abs(values))) if values.size else math.nan


def main():
    try:
        env = environment()
        # The windows are placed once, from a pilot at the finest step, so every step runs the same stops.
        pilot = box_pilot(env, STEPS[-1])
        # The TDC decks run on their own pool, so that the runs that wait for them never hold its places.
        with ThreadPoolExecutor(max_workers=4 * len(STEPS)) as outer, ThreadPoolExecutor(max_workers=DECK_POOL) as decks:
            futures = [run_step(env, step, pilot, outer, decks) for step in STEPS]
            runs = [{key: future.result() for key, future in run.items()} for run in futures]
    except (BenchError, MeasureError) as error:
        print(f"convergence bench: {error}", file=sys.stderr)
        return 1

    for step, run in zip(STEPS, runs):
        for kind in ("model", "circuit"):
            figures = run[kind]
            print(f"{step} {kind}: LSB {figures['lsb'] * 1e12:.3f} ps, phase at stop {largest(figures['phases']):.4f} "
                  f"LSB, clock paths " + " ".join(f"{value:.4f}" for value in figures["paths"])
                  + ", latencies " + " ".join(f"{value:.4f}" for value in figures["latencies"])
                  + f", aperture {figures['aperture']:.4f} (room {figures['room']:.4f}), "
                  f"misfits {figures['misses']}", file=sys.stderr)
        print(f"{step} frontend errors " + " ".join(f"{value:+.3f}" for value in run["frontend"])
              + " LSB, whole-circuit stops " + " ".join(f"{value * 1e12:.2f}" for value in run["stops"]) + " ps",
              file=sys.stderr)

    # each halving against the step before it
    for fine, before, after in zip(STEPS[1:], runs, runs[1:]):
        name = label(fine)
        for kind in ("model", "circuit"):
            moved = after[kind]["phases"] - before[kind]["phases"]
            print(f"{name}_{kind}_phase_moved_lsb = {largest(moved):.4f}")
            print(f"{name}_{kind}_path_moved_lsb = {largest(after[kind]['paths'] - before[kind]['paths']):.4f}")
            print(f"{name}_{kind}_lsb_moved_pct = "
                  f"{100 * abs(after[kind]['lsb'] / before[kind]['lsb'] - 1):.3f}")
            codes = sum(a != b for x, y in zip(before[kind]["codes"], after[kind]["codes"]) for a, b in zip(x, y))
            print(f"{name}_{kind}_codes_moved = {codes}")
        latencies = after["model"]["latencies"] - before["model"]["latencies"]
        print(f"{name}_model_latency_moved_lsb = {largest(latencies):.4f}")
        print(f"{name}_frontend_moved_lsb = {largest(after['frontend'] - before['frontend']):.4f}")
        print(f"{name}_stops_moved_ps = {largest(after['stops'] - before['stops']) * 1e12:.3f}")
    for step, run in zip(STEPS, runs):
        print(f"{label(step)}_model_phase_lsb = {largest(run['model']['phases']):.4f}")
        print(f"{label(step)}_circuit_phase_lsb = {largest(run['circuit']['phases']):.4f}")
        print(f"{label(step)}_frontend_error_lsb = {largest(run['frontend']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
