#!/usr/bin/env python3
"""Model bench: fits the delay law to the comparator bank at one corner and judges the estimator with it."""

import json
import math
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from contextlib import ExitStack
from dataclasses import asdict, replace
from pathlib import Path

# one thread for the estimator's batched solves, like every other run of the bench
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
from scipy.optimize import least_squares, lsq_linear  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.temtoa.estimate import (Estimator, Predictor, bias_table, holdout, precision,  # noqa: E402
                                   refined_grid, solve_batch)
from model.temtoa.law import Comparator, Fit, Table, fire_bank, ramp_delay  # noqa: E402
from model.temtoa.measure import crossings, first_after  # noqa: E402
from model.temtoa.spice import (LOGIC_EDGE, NATURAL, BenchError, crossing_time, deck_head, environment,  # noqa: E402
                                exponential_points, logic_points, measures, need, pwl_lines, run_deck,
                                transient)
from model.temtoa.tdc import to_dict as tdc_record  # noqa: E402
from benches.frontend import dut_lines, reference_lines, supply_lines  # noqa: E402
from benches.tdc_runs import measure_both  # noqa: E402

LEVELS = ["slice.sp", "bank.sp"]
THRESHOLDS = (0.05, 0.10, 0.15)
VCM = 0.75

# Ramps fit the law, and the 100 mV/ns ramp of the delay row is held out to check it.
FIT_SLOPES = (25e6, 50e6, 200e6, 400e6)
CHECK_SLOPE = 100e6
RAMP_TOP = 0.4

# Exponential pulses: the nodes of the correction table, and points between them
# that only check it. The nodes crowd at low A, where the 150 mV comparator
# has little overdrive and its delay bends sharply.
GRID_A = (0.2, 0.225, 0.25, 0.3, 0.4)
GRID_B = (20e6, 30e6, 60e6, 100e6)
BETWEEN = ((0.21, 22e6), (0.24, 45e6), (0.215, 85e6), (0.275, 25e6), (0.33, 75e6), (0.37, 22e6), (0.385, 95e6))
TABLE_INTERPOLATION = "quadratic"

# ngspice runs no noise analysis with the KLU solver that the sign-off
# options choose, so the noise decks take the sparse one.
SPARSE = ".option sparse"

PULSE_AT = 5e-9
SETTLE = 4e-9
STEP = 10e-12

# starts of the law's fit: trip level above the threshold (mV), K (1e-11 V s), t0 (ns)
REFINE_TRIP_MV = (5, 15, 25)
REFINE_K = (0.5, 3, 8)
REFINE_T0_NS = (0.3, 0.8, 1.2)
# then of the first stage: 1/tau_c (1/ns), 1/v_sat (1/V)
REFINE_LEAK = (-0.3, 0.0, 0.3, 1.0)
REFINE_SATURATION = (5, 20, 50)
# The fast ramps miss the pulses' law by up to 0.25 ns at slow_cold, so they
# only keep the law near them.
RAMP_WEIGHT = 0.05
# seconds of misfit a volt of static trip above the DC one counts as
STATIC_WEIGHT = 1e-8

# estimator runs
PRECISION_SEED = 1
# The systematic grid starts at 9 x 9 points and is halved at least twice;
# after that it is halved until the worst moves by less than GRID_TOLERANCE.
GRID_MIN_HALVINGS = 2
GRID_MAX_HALVINGS = 4
GRID_TOLERANCE = 1e-12

# whole-circuit pulses, none on the table's nodes or between-points
CIRCUIT_LEVELS = ["tdc.sp", "bank.sp", "slice.sp", "temtoa.sp"]
CIRCUIT_PULSES = ((0.22, 85e6), (0.38, 25e6), (0.31, 42e6))
CIRCUIT_START = 1e-9
CIRCUIT_TOA = 3e-9

# independent decks run side by side, one ngspice thread each
POOL = 8
PICOSECOND = 1e-12
NANOSECOND = 1e-9

TRIP_SPAN = 0.025
TRIP_STEP = 0.25e-3

NOISE_BAND = (1e3, 1e9)
# drawn cap_cmim of each level network, 26 x 26 um
COUPLING_C = 1.0e-12
BOLTZMANN = 1.380649e-23


def bank_lines(vset=None):
    """Bias, the three slices on one vin, wire estimates and each bank's stop selector."""
    vset = vset or {50: VCM - 0.05, 100: VCM - 0.10, 150: VCM - 0.15}
    lines = ["vsupply vdd 0 {vdd}", f"vref_cm refcm 0 {VCM}", "rref_cm refcm vcm 1k", "cref_cm vcm 0 10p"]
    for mv, level in vset.items():
        lines += [f"vref{mv} ref{mv} 0 {level:.6f}", f"rref{mv} ref{mv} vset{mv} 1k", f"cref{mv} vset{mv} 0 10p"]
    lines += ["iref vdd ibias 10u", "rref_out vdd ibias 10meg"]
    lines += ["cwin vin 0 30f", "xdut vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd 0 bank"]
    # Each stop drives its bank's stop selector, whose two gates isolate the
    # latches, so the selector alone stands for the bank.
    for bank in range(3):
        lines += [f"cws{bank} stop{bank} 0 10f",
                  f"xsa{bank} stop{bank} vdd sela{bank} vdd 0 lb_nand wn=1.2u wp=0.9u",
                  f"xsb{bank} sela{bank} vdd sel{bank} vdd 0 lb_nand wn=1.6u wp=2.4u",
                  f"csel{bank} sel{bank} 0 8f"]
    return lines


def stop_times(env, name, points, end):
    """Times at which each stop crosses half the supply, from a transient of the bank."""
    half = env["vdd"] / 2
    lines = deck_head(env, f"model {name}", LEVELS) + bank_lines() + pwl_lines("src", "vin", points, "50")
    lines.append(f".tran {STEP:.1e} {end:.4e}")
    lines += [f".meas tran stop{bank} when v(stop{bank})={half:.4f} rise=1" for bank in range(3)]
    values = measures(run_deck(env, name, lines))
    return [need(values, f"stop{bank}") for bank in range(3)]


# transistor runs

def ramp_delays(env, slope):
    """Delay of each comparator from the source's threshold crossing on a ramp to its stop edge."""
    top = PULSE_AT + RAMP_TOP / slope
    stops = stop_times(env, f"ramp_{slope / 1e6:.0f}", [(0, 0), (PULSE_AT, 0), (top, RAMP_TOP)], top + SETTLE)
    return [stop - (PULSE_AT + threshold / slope) for stop, threshold in zip(stops, THRESHOLDS)]


def pulse_stops(env, a, b, expected):
    """Stop times of each comparator after an exponential pulse that starts at PULSE_AT, from its start.

    The run lasts until SETTLE after the latest stop that the law expects.
    """
    pulse = {"a": a, "b": b}
    end = PULSE_AT + max(expected, crossing_time(pulse, THRESHOLDS[-1])) + SETTLE
    points = [(0, 0)] + exponential_points(pulse, PULSE_AT, end)
    stops = stop_times(env, f"pulse_{a * 1e3:.0f}mv_{b / 1e6:.0f}mhz", points, end)
    return [stop - PULSE_AT for stop in stops]


def coupling(env):
    """Attenuation k, coupling time constant and input pole at each comparator's gate, from an AC run."""
    lines = deck_head(env, "model coupling", LEVELS) + bank_lines()
    lines += ["vsrc vsrc 0 dc 0 ac 1", "rsrc vsrc vin 50", ".control", "ac dec 40 10k 200g"]
    for mv in (50, 100, 150):
        gate = f"xdut.xs{mv}.inp"
        lines += [f"let gain{mv} = mag(v({gate}))", f"meas ac pass{mv} find gain{mv} at=10e6",
                  f"let corner{mv} = pass{mv}*0.70711",
                  f"meas ac low{mv} when gain{mv}=corner{mv} rise=1",
                  f"meas ac high{mv} when gain{mv}=corner{mv} fall=1",
                  f"echo k{mv} = $&pass{mv}", f"echo flow{mv} = $&low{mv}", f"echo fhigh{mv} = $&high{mv}"]
    lines.append(".endc")
    values = measures(run_deck(env, "coupling", lines))
    result = []
    for mv in (50, 100, 150):
        result.append({"k": need(values, f"k{mv}"),
                       "tau": 1 / (2 * math.pi * need(values, f"flow{mv}")),
                       "pole": 1 / (2 * math.pi * need(values, f"fhigh{mv}"))})
    return result


def trip_levels(env):
    """Static trip points of each comparator at its gate, rising and falling, against its threshold.

    A comparator whose gate never trips within the sweep gets None, and the
    bench prints how many did not.
    """
    half = env["vdd"] / 2
    result = []
    for bank, mv in enumerate((50, 100, 150)):
        # The rest level is swept through vcm, where the gate trips, each sweep
        # from outside the hysteresis, and each point starts from the last one.
        lines = deck_head(env, f"model trip levels {mv} mV", LEVELS) + bank_lines()
        lines += ["vsrc vsrc 0 0", "rsrc vsrc vin 50", ".control", f"save stop{bank}",
                  f"dc vref{mv} {VCM - TRIP_SPAN:.4f} {VCM + TRIP_SPAN:.4f} {TRIP_STEP}",
                  f"meas dc up{mv} when v(stop{bank})={half:.4f} rise=1",
                  f"dc vref{mv} {VCM + TRIP_SPAN:.4f} {VCM - TRIP_SPAN:.4f} -{TRIP_STEP}",
                  f"meas dc down{mv} when v(stop{bank})={half:.4f} fall=1", ".endc"]
        try:
            values = measures(run_deck(env, f"trip{mv}", lines, stepping=True))
        except BenchError as error:
            if f"meas dc up{mv}" in str(error) or f"meas dc down{mv}" in str(error):
                result.append(None)
                continue
            raise
        # In DC the rhigh holds the gate at its rest level, so a rest level of x
        # above its own acts as a vin step of x at the gate.
        rest = VCM - mv * 1e-3
        up, down = need(values, f"up{mv}"), need(values, f"down{mv}")
        result.append({"trip_up": up - rest, "trip_down": down - rest,
                       "hysteresis": up - down, "offset": (up + down) / 2 - VCM})
    return result


def noise(env):
    """Input-referred noise of the 100 mV comparator at its trip point.

    ngspice's devices are silent in transient, so the model takes this figure.
    The band runs from a ranging exchange (1 kHz) to the comparator's
    regeneration (1 GHz).
    """
    balanced = {50: VCM, 100: VCM, 150: VCM}
    lines = deck_head(env, "model noise", LEVELS) + bank_lines(balanced)
    lines += ["vsrc vsrc 0 dc 0 ac 1", "rsrc vsrc vin 50", SPARSE, ".control"]
    low, high = NOISE_BAND
    lines += [f"noise v(xdut.xs100.xcmp.a, xdut.xs100.xcmp.b) vsrc dec 20 {low:.0e} {high:.0e}",
              "setplot noise2", "echo input_noise_v = $&inoise_total", ".endc"]
    values = measures(run_deck(env, "noise", lines))
    return need(values, "input_noise_v")


def network_noise(env):
    """Noise of one level network at its gate, which its rhigh makes, against kT/Cc.

    The band stops at 100 MHz, above the network's corner near 130 kHz and
    below the 0.9 nV/rtHz that the 50 ohm source puts on the gate up to the
    input pole.
    """
    lines = deck_head(env, "model network noise", [])
    lines += [f"vcm vcm 0 {VCM}", f"vset vset 0 {VCM - 0.1}", "vsrc vsrc 0 dc 0 ac 1", "rsrc vsrc vin 50",
              "xnet vin vset vcm inp inn 0 level_net", SPARSE, ".control",
              "noise v(inp) vsrc dec 20 1e2 1e8", "setplot noise2", "echo gate_noise_v = $&onoise_total",
              ".endc"]
    values = measures(run_deck(env, "network_noise", lines))
    gate = need(values, "gate_noise_v")
    ktc = math.sqrt(BOLTZMANN * (env["temp"] + 273.15) / COUPLING_C)
    if not 0.7 < gate / ktc < 1.3:
        raise BenchError(f"the level network's gate noise is {gate * 1e6:.1f} uV against {ktc * 1e6:.1f} uV "
                         "of kT/C: its rhigh makes no noise, or makes too much")
    return gate, ktc


# fit

def fit_law(delays_by_slope, coupling_network, threshold):
    """t0, K and trip_v of one comparator from its ramp delays.

    On a ramp of slope S the law gives delay = (trip_v/k - VTH)/S + sqrt(K/(k S)) + t0 + pole,
    which is linear in 1/S, 1/sqrt(S) and 1.
    """
    slopes = np.array(sorted(delays_by_slope))
    delays = np.array([delays_by_slope[s] for s in slopes])
    # The square-root term is held at zero or above. At slow_cold the output
    # stage's fixed delay dominates and a free fit made it negative.
    basis = np.column_stack([1 / slopes, 1 / np.sqrt(slopes), np.ones_like(slopes)])
    scale = np.abs(basis).max(axis=0)
    result = lsq_linear(basis / scale, delays / NANOSECOND, bounds=([-np.inf, 0, -np.inf], [np.inf] * 3))
    if not result.success:
        raise BenchError(f"the {threshold * 1e3:.0f} mV ramps could not be fitted")
    a, b, c = result.x / scale * NANOSECOND
    k = coupling_network["k"]
    return {"threshold_v": threshold, "k": k, "tau": coupling_network["tau"], "pole": coupling_network["pole"],
            "trip_v": k * (a + threshold), "K": k * b * b, "t0": c - coupling_network["pole"]}


def static_trip(comparator):
    """Lowest steady g at which the law fires: trip_v, raised by the leak of a first stage that leaks."""
    if comparator.tau_c <= 0 or math.isinf(comparator.tau_c):
        return comparator.trip_v
    level = comparator.K / (2 * comparator.tau_c)
    if level >= comparator.v_sat:
        return math.inf
    return comparator.trip_v + level / (1 - level / comparator.v_sat)


def refine(comparator, ramps, points, stops, trip_up=None):
    """trip_v, K, t0, tau_c and v_sat of one comparator by least squares over the pulses at the nodes.

    The fit ramps take part at RAMP_WEIGHT. The plain law is fitted first,
    from its own start and a grid, and the first stage then starts from the
    best plain fit. The law's static trip is held at or below trip_up, the
    rising trip measured in DC, where that is given.
    """
    slopes = np.array(FIT_SLOPES)
    measured_ramps = np.array([ramps[slope] for slope in FIT_SLOPES])

    def build(x):
        stage = {}
        if len(x) > 3:
            stage = {"tau_c": math.inf if x[3] == 0 else NANOSECOND / x[3],
                     "v_sat": math.inf if x[4] == 0 else 1 / x[4]}
        return replace(comparator, trip_v=x[0] * 1e-3, K=x[1] * 1e-11, t0=x[2] * 1e-9, **stage)

    def residual(x):
        trial = build(x)
        on_ramps = [ramp_delay(slope, trial) for slope in slopes] - measured_ramps
        on_pulses = fire_bank(0.0, points[:, 0], points[:, 1], [trial])[:, 0] - stops
        # A leaky law that fires only above the DC trip gives no edge for
        # pulses that the transistors catch, and the estimator then fails
        # on phases near the lowest A.
        above = 0.0 if trip_up is None else max(0.0, static_trip(trial) - trip_up) * STATIC_WEIGHT
        return np.nan_to_num(np.concatenate([RAMP_WEIGHT * on_ramps, on_pulses, [above]]) / PICOSECOND,
                             nan=1e4, posinf=1e4)

    def best_of(starts, lower, upper):
        best = None
        for start in starts:
            result = least_squares(residual, np.clip(start, lower, upper), bounds=(lower, upper), x_scale="jac")
            if result.success and (best is None or result.cost < best.cost):
                best = result
        return best

    # K is held above zero, where the square root of the law is defined. At
    # the slow corners the fit from the ramps alone started it in a poor
    # minimum, so it also starts from a grid and keeps the best.
    lower, upper = [0.0, 1e-6, -np.inf], [np.inf, np.inf, np.inf]
    starts = [[comparator.trip_v * 1e3, comparator.K * 1e11, comparator.t0 * 1e9]]
    starts += [[comparator.threshold_v * 1e3 + trip, k, t0] for trip in REFINE_TRIP_MV for k in REFINE_K
               for t0 in REFINE_T0_NS]
    plain = best_of(starts, lower, upper)
    if plain is None:
        raise BenchError(f"the law's fit of the {comparator.threshold_v * 1e3:.0f} mV comparator did not converge")
    starts = [list(plain.x) + [leak, saturation] for leak in REFINE_LEAK for saturation in REFINE_SATURATION]
    stage = best_of(starts, lower + [-np.inf, 0.0], upper + [np.inf, np.inf])
    return build(plain.x if stage is None or stage.cost >= plain.cost else stage.x)


# whole circuit

def circuit_stops(env, a, b, expected, method=NATURAL):
    """Stop edges of the whole circuit, ring running, from its start crossing, and the pulse's true ttoa.

    The pulse begins CIRCUIT_TOA after the start source's edge at the vin
    source, as in the fit's runs, and both times are referred to the start
    node's own crossing, as the stamps are.
    """
    vdd = env["vdd"]
    half = vdd / 2
    begin = CIRCUIT_START + CIRCUIT_TOA
    end = begin + max(expected, crossing_time({"a": a, "b": b}, THRESHOLDS[-1])) + SETTLE
    name = f"circuit_{a * 1e3:.0f}mv_{b / 1e6:.0f}mhz"
    lines = deck_head(env, f"model whole circuit {name}", CIRCUIT_LEVELS)
    lines += supply_lines(False) + reference_lines()
    lines += pwl_lines("vinsrc", "vin", [(0, 0)] + exponential_points({"a": a, "b": b}, begin, end), "50")
    lines += pwl_lines("startsrc", "start", logic_points([(CIRCUIT_START, 1)], 0, vdd, LOGIC_EDGE), "1k")
    lines += dut_lines()
    nodes = ["start"] + [f"xdut.stop{bank}" for bank in range(3)]
    waves = transient(env, name, lines, nodes, end, 50e-12, method=method)
    start = first_after(crossings(waves["time"], waves["start"], half, "rise"), 0.0)
    if start is None:
        raise BenchError(f"{name}: start never rose")
    stops = [first_after(crossings(waves["time"], waves[node], half, "rise"), start) for node in nodes[1:]]
    if any(stop is None for stop in stops):
        raise BenchError(f"{name}: a comparator gave no edge")
    return np.array(stops) - start, begin - start


# runs side by side

def submit(pool, env, jobs):
    """Futures of jobs (name, function, arguments) on the pool, each deck in its own folder."""
    return {name: pool.submit(function, dict(env, dir=env["dir"] / name), *arguments)
            for name, function, arguments in jobs}


def systematic(channel, estimator, lsb, bias, label, pool):
    """Worst mean ToA error over the refined grid and the hold-out points, each printed.

    Returns the grids, the grids without the bias table, and the hold-out's
    worst with its A and B.
    """
    grids, plain = refined_grid(channel, estimator, lsb, bias, GRID_TOLERANCE, halvings=GRID_MAX_HALVINGS,
                                minimum=GRID_MIN_HALVINGS, pool=pool)
    for grid in grids:
        print(f"{label}: grid of {len(grid.amplitudes)} x {len(grid.bandwidths)} points, worst "
              f"{grid.worst_s / PICOSECOND:.2f} ps at {grid.worst_a * 1e3:.1f} mV, {grid.worst_b / 1e6:.2f} MHz",
              file=sys.stderr)
    random = holdout(channel, estimator, lsb, bias, pool=pool)
    print(f"{label}: hold-out points, worst {random[0] / PICOSECOND:.2f} ps at {random[1] * 1e3:.1f} mV, "
          f"{random[2] / 1e6:.2f} MHz", file=sys.stderr)
    return grids, plain, random


def main():
    stack = ExitStack()
    try:
        env = environment()

        # The model's TDC and the whole circuit's run as decks side by side with
        # the block runs below.
        pool = ThreadPoolExecutor(max_workers=POOL)
        stack.callback(pool.shutdown, cancel_futures=True)
        lead = ThreadPoolExecutor(max_workers=1)
        stack.callback(lead.shutdown, cancel_futures=True)
        jobs = [("coupling", coupling, ()), ("trips", trip_levels, ()), ("noise", noise, ()),
                ("network_noise", network_noise, ())]
        jobs += [(f"ramp{slope / 1e6:.0f}", ramp_delays, (slope,)) for slope in FIT_SLOPES + (CHECK_SLOPE,)]
        tdc_runs = lead.submit(measure_both, env, pool)
        first_runs = {name: future.result() for name, future in submit(pool, env, jobs).items()}
        network, trips = first_runs["coupling"], first_runs["trips"]
        comparator_noise = first_runs["noise"]
        gate_noise, ktc = first_runs["network_noise"]
        ramps = {slope: first_runs[f"ramp{slope / 1e6:.0f}"] for slope in FIT_SLOPES + (CHECK_SLOPE,)}
        first = [Comparator(**fit_law({slope: ramps[slope][index] for slope in FIT_SLOPES}, network[index],
                                      threshold))
                 for index, threshold in enumerate(THRESHOLDS)]

        # transistors on exponential pulses: the table's nodes, points between
        # them, and the whole circuit at points of neither kind
        nodes = np.array([(a, b) for a in GRID_A for b in GRID_B])
        points = np.concatenate([nodes, np.array(BETWEEN)])
        expected = fire_bank(0.0, points[:, 0], points[:, 1], first)
        circuit_expected = fire_bank(0.0, [a for a, _ in CIRCUIT_PULSES], [b for _, b in CIRCUIT_PULSES], first)
        if not (np.all(np.isfinite(expected)) and np.all(np.isfinite(circuit_expected))):
            raise BenchError("the law gives no edge for a pulse of the grid")
        jobs = [(f"pulse{n}", pulse_stops, (a, b, max(stops))) for n, ((a, b), stops) in enumerate(zip(points, expected))]
        jobs += [(f"whole{n}", circuit_stops, (a, b, max(stops)))
                 for n, ((a, b), stops) in enumerate(zip(CIRCUIT_PULSES, circuit_expected))]
        pulse_runs = {name: future.result() for name, future in submit(pool, env, jobs).items()}
        measured = np.array([pulse_runs[f"pulse{n}"] for n in range(len(points))])
        built, circuit_tdc, tdc_figures = tdc_runs.result()
        tdc = built.tdc

        # law refined on the fit ramps and the nodes; the 100 mV/ns ramp and the
        # points between the nodes stay out of the fit
        comparators = [refine(comparator, {slope: ramps[slope][index] for slope in FIT_SLOPES}, nodes,
                              measured[:len(nodes), index], None if trips[index] is None else trips[index]["trip_up"])
                       for index, comparator in enumerate(first)]
        for index, comparator in enumerate(comparators):
            model, transistors = ramp_delay(CHECK_SLOPE, comparator), ramps[CHECK_SLOPE][index]
            print(f"delay_error_pct = {100 * abs(model - transistors) / transistors:.3f}")
        law = fire_bank(0.0, points[:, 0], points[:, 1], comparators)
        misfit = measured - law
        table = Table(GRID_A, GRID_B, misfit[:len(nodes)].reshape(len(GRID_A), len(GRID_B), 3).tolist(),
                      TABLE_INTERPOLATION)
        latency = tuple(value - tdc.start_latency_s for value in tdc.bank_latency_s)
        model = Fit(env["corner"], tdc.lsb_s, latency, tuple(comparators), table, None, tdc)
        predict = Predictor.of(model)
        between = measured[len(nodes):] - predict(np.zeros(len(BETWEEN)), points[len(nodes):, 0],
                                                  points[len(nodes):, 1])
        print(f"law_misfit_ps = {np.max(np.abs(misfit)) / PICOSECOND:.2f}")
        print(f"table_error_ps = {np.max(np.abs(between)) / PICOSECOND:.2f}")

        # The estimator on the transistors' own stop times between the nodes, unquantized
        direct = solve_batch(measured[len(nodes):], predict)
        print(f"transistor_toa_error_ps = {np.max(np.abs(direct.ttoa)) / PICOSECOND:.2f}")
        print(f"between_points = {len(BETWEEN)}")
        for (a, b), error, stops in zip(BETWEEN, direct.ttoa, between):
            print(f"between {a * 1e3:.0f} mV {b / 1e6:.0f} MHz: ToA {error / PICOSECOND:+.2f} ps, stops "
                  + " ".join(f"{stop / PICOSECOND:+.2f}" for stop in stops) + " ps", file=sys.stderr)

        # the estimator on the whole circuit's stop edges from its start crossing
        plain = Estimator(model, bias=False)
        errors = []
        for n, (a, b) in enumerate(CIRCUIT_PULSES):
            edges, ttoa = pulse_runs[f"whole{n}"]
            error = plain.from_edges(edges).ttoa[0] - ttoa
            errors.append(error)
            print(f"circuit: A {a * 1e3:.0f} mV, B {b / 1e6:.0f} MHz, ttoa {ttoa / NANOSECOND:.4f} ns, "
                  f"error {error / PICOSECOND:+.2f} ps", file=sys.stderr)
        print(f"circuit_toa_error_ps = {np.max(np.abs(errors)) / PICOSECOND:.2f}")

        # systematic error of the model over A x B, exact over the start phase,
        # less the bias correction at each solved A and B, on a refined grid
        # The phase means run on worker processes, the decks being done.
        solver = ProcessPoolExecutor(max_workers=POOL, mp_context=multiprocessing.get_context("forkserver"))
        stack.callback(solver.shutdown, cancel_futures=True)
        bias = bias_table(model, tdc.lsb_s, pool=solver)
        model = replace(model, bias=bias, bias_lsb_s=tdc.lsb_s)
        grids, plain, random = systematic(model, model, tdc.lsb_s, bias, "model", solver)
        last = grids[-1]
        moved = abs(last.worst_s - grids[-2].worst_s)
        print(f"toa_uncorrected_ps = {plain[-1].worst_s / PICOSECOND:.2f}")
        print(f"toa_grid_a_points = {len(last.amplitudes)}")
        print(f"toa_grid_b_points = {len(last.bandwidths)}")
        print(f"toa_grid_moved_ps = {moved / PICOSECOND:.3f}")
        print(f"toa_worst_a_mv = {last.worst_a * 1e3:.1f}")
        print(f"toa_worst_b_mhz = {last.worst_b / 1e6:.2f}")
        print(f"toa_grid_error_ps = {last.worst_s / PICOSECOND:.2f}")
        print(f"toa_holdout_error_ps = {random[0] / PICOSECOND:.2f}")
        print(f"toa_error_ps = {max(last.worst_s, random[0]) / PICOSECOND:.2f}")

        # the same estimator on a channel whose TDC is the whole circuit's as measured
        channel = replace(model, tdc=circuit_tdc.tdc)
        circuit_grids, _, circuit_random = systematic(channel, model, tdc.lsb_s, bias, "whole circuit's TDC", solver)
        print(f"circuit_tdc_grid_moved_ps = "
              f"{abs(circuit_grids[-1].worst_s - circuit_grids[-2].worst_s) / PICOSECOND:.3f}")
        print(f"circuit_tdc_holdout_error_ps = {circuit_random[0] / PICOSECOND:.2f}")
        print(f"circuit_tdc_toa_error_ps = {max(circuit_grids[-1].worst_s, circuit_random[0]) / PICOSECOND:.2f}")

        spread = precision(model, model, lsb=tdc.lsb_s, seed=PRECISION_SEED, table=bias)
        print(f"precision_ps = {spread.rms_s / PICOSECOND:.1f}")
        print(f"precision_worst_residual_ps = {spread.worst_residual_s / PICOSECOND:.1f}")

        record = {"corner": env["corner"], "lsb_s": tdc.lsb_s, "latency_s": list(latency),
                  "comparators": [{key: value for key, value in asdict(comparator).items() if math.isfinite(value)}
                                  for comparator in comparators],
                  "table": {"amplitudes": list(GRID_A), "bandwidths": list(GRID_B),
                            "residual_s": table.residual_s, "interpolation": table.interpolation},
                  "tdc": tdc_record(tdc), "tdc_aperture_s": built.aperture_s,
                  "circuit_tdc": tdc_record(circuit_tdc.tdc), "circuit_aperture_s": circuit_tdc.aperture_s,
                  "bias": {"lsb_s": tdc.lsb_s, "amplitudes": list(bias.amplitudes),
                           "bandwidths": list(bias.bandwidths), "residual_s": bias.residual_s},
                  "trips": trips, "noise_v": comparator_noise, "gate_noise_v": gate_noise, "ktc_v": ktc,
                  "ramps": {f"{slope:.0f}": ramps[slope] for slope in ramps},
                  "pulses": {"points": points.tolist(), "measured_s": measured.tolist(), "law_s": law.tolist()}}
        (env["dir"] / "fit.json").write_text(json.dumps(record, indent=2))
        for name, value in tdc_figures.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        print(f"noise_mv = {comparator_noise * 1e3:.3f}")
        for index, comparator in enumerate(comparators):
            print(f"t0_ns = {comparator.t0 * 1e9:.4f}")
            print(f"k = {comparator.k:.4f}")
            print(f"tau_ns = {comparator.tau * 1e9:.1f}")
            print(f"trip_mv = {comparator.trip_v * 1e3:.2f}")
            if trips[index] is not None:
                print(f"hysteresis_mv = {trips[index]['hysteresis'] * 1e3:.2f}")
        print(f"trips_missing = {sum(trip is None for trip in trips)}")
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    finally:
        stack.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
