#!/usr/bin/env python3
"""Frontend bench: the whole IP on transistors with its logic in d_cosim."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.temtoa.codes import THRESHOLDS_MV, CodesError, write_codes, write_pulse  # noqa: E402
from model.temtoa.decode import COUNT_DELAY, STAMP_OFFSET, stamp  # noqa: E402
from model.temtoa.measure import (MISSING_ERROR_LSB, MeasureError, crossings, edges_within,  # noqa: E402
                                  first_after, level_at, read_stamps, split_code, stage_delay,
                                  stamp_error, worst)
from model.temtoa.spice import (CONVERGED, LOGIC_EDGE, NATURAL, BenchError, deck_head, environment,  # noqa: E402
                                logic_points, pwl_lines, calibration_off, exponential_points, parse_pulse,
                                ring_stage, tdc_outputs, transient)

LEVELS = ["tdc.sp", "bank.sp", "slice.sp", "temtoa.sp"]
BANKS = 3
# SIGNOFF_CASE numbers the cases, because signoff passes it to ngspice as a parameter
CASES = {0: "main", 1: "package", 2: "short", 3: "double", 4: "high"}

# drive
VCM = 0.75
REST_LEVELS = {"vset50": 0.70, "vset100": 0.65, "vset150": 0.60}
# The main pulse arrives 5 ns after start, so its stamps lie one to three
# prescaler wraps out over the corners. make channel takes any other pulse.
MAIN_PULSE = {"a": 0.25, "b": 50e6, "toa": 5e-9}
PULSE_EDGE = 100e-12
SHORT_AMPLITUDE = 0.4
SHORT_WIDTH = 1.2e-9
HOLD_LEVEL = 0.085
RETURN_TIME = 3e-9

# package, each supply pin
PACKAGE_R = 0.2
PACKAGE_L = 1e-9

# timeline
RESET = (0.2e-9, 0.6e-9)
FIRST_START = 1e-9
# The box pulses of the short and double cases overdrive every comparator by
# 250 mV, which fires them well within this.
COMPARATOR_DELAY = 4.5e-9
# The logic writes a stamp up to 4.5 wraps after its flag, through the
# opposite-edge synchroniser and the register before the stamp's sum.
LOGIC_CLOCKS = 5.0
MARGIN = 0.5e-9
LOW_TIME = 2e-9
SHORT_DELAY = 2e-9
SECOND_PULSE = 3e-9
HOLD_TOA = 2e-9
HOLD_SETTLE = 9e-9
PRIMER_HIGH = 4e-9
PILOT_RING = 2e-9

PORTS = ["vin", "vcm", "vset50", "vset100", "vset150", "ibias", "start"] + tdc_outputs(BANKS)
LOGIC_INPUTS = ["rst_n", "start"] + PORTS[7:]
T0_NODE = "xdut.xtdc.t0"

def case_name():
    text = os.environ.get("SIGNOFF_CASE", "0").strip()
    try:
        return CASES[int(float(text))]
    except (ValueError, KeyError):
        raise BenchError(f"case {text!r} is none of {sorted(CASES)}") from None


# input pulse

def vin_points(pieces):
    """vin from pieces that follow each other in time.

    ("exp", pulse, begin, end, base) rises from base and falls back to 0 after end,
    ("box", amplitude, begin, width) is a flat-topped pulse, and ("hold", level, begin)
    steps to a level that the next exponential starts from.
    """
    points = [(0.0, 0.0)]
    level = 0.0
    for piece in pieces:
        kind = piece[0]
        if kind == "exp":
            _, pulse, begin, end, base = piece
            if abs(base - level) > 1e-12:
                raise BenchError("an exponential must start from the level before it")
            points.append((begin, base))
            points += exponential_points(pulse, begin, end, base)[1:]
            points.append((end + RETURN_TIME, 0.0))
            level = 0.0
        elif kind == "box":
            _, amplitude, begin, width = piece
            points += [(begin, level), (begin + PULSE_EDGE, amplitude),
                       (begin + PULSE_EDGE + width, amplitude), (begin + 2 * PULSE_EDGE + width, level)]
        elif kind == "hold":
            _, new, begin = piece
            points += [(begin, level), (begin + PULSE_EDGE, new)]
            level = new
        else:
            raise BenchError(f"unknown vin piece {kind!r}")
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 < t0:
            raise BenchError("vin pieces overlap")
    return points


# last stop of an exponential pulse
#
# The bench has no fit, so the 150 mV comparator's stop is bounded with the
# delay law's firing rule and round figures that lie above the fitted ones at
# tt and slow_cold (k 0.947 and 0.953, trip_v/k 172 and 171 mV, K 60 and
# 48 pVs, t0 0.63 and 0.96 ns). The gate sees k vin and fires once the
# integral of its excess over the trip reaches K/2. A slow small pulse
# (A = 200 mV, B = 20 MHz) then fires about 9 ns after its nominal 150 mV
# crossing, while a fast one fires within 3 ns.
ATTENUATION = 0.93
FIRING_LEVEL = (THRESHOLDS_MV[-1] * 1e-3 + 0.012) / ATTENUATION
FIRING_CHARGE = 6.5e-11
FIRING_LAG = 1.5e-9
# A pulse that ends closer than this above the firing level may never fire,
# and gets the window of one that passes it by this much.
MIN_OVERDRIVE = 5e-3


def last_stop(pulse, base=0.0):
    """Time from the pulse's begin by which the 150 mV comparator has fired at any corner."""
    omega = 2 * math.pi * pulse["b"]
    overdrive = max(pulse["a"] - FIRING_LEVEL, MIN_OVERDRIVE)
    crossing = math.log((pulse["a"] - base) / overdrive) / omega

    # integral of the gate's excess k (A - level)(1 - exp(-omega x)) over the trip
    def charge(x):
        return ATTENUATION * overdrive * (x + math.expm1(-omega * x) / omega)

    low, high = 0.0, 1e-9
    while charge(high) < FIRING_CHARGE / 2:
        low, high = high, 2 * high
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if charge(middle) < FIRING_CHARGE / 2 else (low, middle)
    return crossing + high + FIRING_LAG


# measurement plan

def logic_time(lsb):
    """Start stays high this long after the last stop, so that the logic has written every stamp."""
    return LOGIC_CLOCKS * 80 * lsb + MARGIN


def settle_time(lsb):
    return COMPARATOR_DELAY + logic_time(lsb)


def plan_case(case, pulse, lsb):
    """Measurements of one case: start time, high time, vin pieces and the banks that must stamp."""
    settle = settle_time(lsb)
    every = set(range(BANKS))
    if case in ("main", "package"):
        high = pulse["toa"] + last_stop(pulse) + logic_time(lsb)
        begin = FIRST_START + pulse["toa"]
        return [{"start": FIRST_START, "high": high, "stamps": every,
                 "pieces": [("exp", pulse, begin, FIRST_START + high, 0.0)]}]

    if case == "short":
        # A measurement cut short before its stamps are written comes first: it
        # leaves the hit flags set and the synchronisers half way, and start
        # low must clear them without rst_n.
        primer = {"start": FIRST_START, "high": PRIMER_HIGH, "stamps": set(), "primer": True,
                  "pieces": [("box", SHORT_AMPLITUDE, FIRST_START + SHORT_DELAY / 2, SHORT_WIDTH)]}
        start = FIRST_START + PRIMER_HIGH + LOW_TIME
        high = SHORT_DELAY + 2 * PULSE_EDGE + SHORT_WIDTH + settle
        return [primer, {"start": start, "high": high, "stamps": every,
                         "pieces": [("box", SHORT_AMPLITUDE, start + SHORT_DELAY, SHORT_WIDTH)]}]
    if case == "double":
        shot = FIRST_START + SHORT_DELAY
        high = SHORT_DELAY + SECOND_PULSE + 2 * PULSE_EDGE + SHORT_WIDTH + settle
        pieces = [("box", SHORT_AMPLITUDE, shot, SHORT_WIDTH),
                  ("box", SHORT_AMPLITUDE, shot + SECOND_PULSE, SHORT_WIDTH)]
        return [{"start": FIRST_START, "high": high, "stamps": every, "pieces": pieces}]

    # vin steps to a level between the two lower thresholds while start is low,
    # so the 50 mV comparator is high when start rises, and the pulse then rises
    # from there
    # The 50 mV comparator sees only about 30 mV of overdrive on the held level
    # and takes several ns to fire, so start waits for it.
    start = FIRST_START + HOLD_SETTLE
    high = HOLD_TOA + last_stop(pulse, HOLD_LEVEL) + logic_time(lsb)
    pieces = [("hold", HOLD_LEVEL, FIRST_START / 2), ("exp", pulse, start + HOLD_TOA, start + high, HOLD_LEVEL)]
    return [{"start": start, "high": high, "stamps": every - {0}, "pieces": pieces}]


# decks

def supply_lines(package):
    """Analog and digital supplies, each pin through the package's R and L when package is set."""
    if not package:
        return ["vsupplya vdda 0 {vdd}", "vsupplyd vddd 0 {vdd}", "rvssa vssa 0 0", "rvssd vssd 0 0"]
    lines = ["vsupplya board_vdda 0 {vdd}", "vsupplyd board_vddd 0 {vdd}"]
    for pin, board in (("vdda", "board_vdda"), ("vssa", "0"), ("vddd", "board_vddd"), ("vssd", "0")):
        lines += [f"rpkg_{pin} {board} pkg_{pin} {PACKAGE_R}", f"lpkg_{pin} pkg_{pin} {pin} {PACKAGE_L:.3e}"]
    return lines


def reference_lines():
    lines = [f"vcmsrc vcm_src 0 {VCM}", "rvcm vcm_src vcm 1k", "cvcm vcm 0 10p"]
    for node, level in REST_LEVELS.items():
        lines += [f"v{node}src {node}_src 0 {level}", f"r{node} {node}_src {node} 1k", f"c{node} {node} 0 10p"]
    lines += ["iref vdda ibias 10u", "rref vdda ibias 10meg"]
    return lines


def dut_lines():
    lines = ["xdut " + " ".join(PORTS[:7]) + f" {calibration_off('vssd', BANKS)} " + " ".join(PORTS[7:])
             + " vdda vssa vddd vssd temtoa"]
    for port in ["start"] + PORTS[7:]:
        lines.append(f"xload_{port} {port} vddd vssd logic_load")
    return lines


def simulate(env, name, lines, nodes, stop_time, method):
    # Start is held low from time zero, which sets the ring, the hit flags and the
    # prescaler, and rst_n resets the logic, so an operating point that ngspice
    # replaced by a transient one leaves no latch state behind.
    return transient(env, name, lines, nodes, stop_time, 50e-12, method=method)


def stop_node(bank):
    return f"xdut.stop{bank}"


def clock_node(bank):
    return f"xdut.xtdc.xlb{bank}.clk"


def pilot_run(env):
    """Ring stage of this corner from the TDC alone, for the length of each measurement."""
    return ring_stage(env, FIRST_START, PILOT_RING)


def compile_logic(workdir):
    vvp = workdir / "temtoa.vvp"
    # The logic takes its count delay and offset from the reference decode, so the two never differ.
    result = subprocess.run(["iverilog", "-g2012", "-P", f"frontend_cosim.COUNT_DELAY={COUNT_DELAY}",
                             "-P", f"frontend_cosim.STAMP_OFFSET={STAMP_OFFSET}", "-o", str(vvp), str(ROOT / "rtl" / "temtoa_logic.sv"),
                             str(ROOT / "benches" / "frontend_cosim.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def logic_lines(vdd, vvp):
    # Both thresholds sit at vdd/2, because a bridge output between them is
    # unknown and reaches Icarus as x, where 1 to x to 0 would count as two edges.
    digital = [f"d_{node}" for node in LOGIC_INPUTS]
    lines = [f"abridge [{' '.join(LOGIC_INPUTS)}] [{' '.join(digital)}] bridge",
             f".model bridge adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p"]
    control = ["d_rst_n", "d_start", "d_wrap", "d_hit2", "d_hit1", "d_hit0"]
    banks = []
    for bank in range(BANKS):
        banks += [f"d_f{bank}{k}" for k in (4, 3, 2, 1, 0)]
        banks += [f"d_c{bank}{k}" for k in (2, 1, 0)] + [f"d_l{bank}{k}" for k in (2, 1, 0)]
    outputs = [f"d_valid{k}" for k in (2, 1, 0)]
    for bank in range(BANKS):
        outputs += [f"d_ts{bank}_{k}" for k in range(17, -1, -1)]
    lines.append(f"alogic [{' '.join(control + banks)}] [{' '.join(outputs)}] logic")
    lines.append(f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1p')
    return lines


def main_run(env, plan, package, method=CONVERGED):
    vdd = env["vdd"]
    vvp = compile_logic(env["dir"])
    stamps = env["dir"] / "stamps.log"
    if stamps.exists():
        stamps.unlink()

    stop_time = plan[-1]["start"] + plan[-1]["high"] + LOW_TIME
    lines = deck_head(env, "frontend main run", LEVELS)
    lines += supply_lines(package)
    lines += reference_lines()
    pieces = [piece for measurement in plan for piece in measurement["pieces"]]
    lines += pwl_lines("vinsrc", "vin", vin_points(pieces), "50")
    edges = []
    for measurement in plan:
        edges += [(measurement["start"], 1), (measurement["start"] + measurement["high"], 0)]
    lines += pwl_lines("startsrc", "start", logic_points(edges, 0, vdd, LOGIC_EDGE), "1k")
    lines += pwl_lines("rstsrc", "rst_n", logic_points([(RESET[0], 0), (RESET[1], 1)], 1, vdd, LOGIC_EDGE), "1k")
    lines += dut_lines()
    lines.append("xload_rst_n rst_n vddd vssd logic_load")
    lines += logic_lines(vdd, vvp)

    nodes = ["start", T0_NODE] + [stop_node(b) for b in range(BANKS)] + [clock_node(b) for b in range(BANKS)]
    if package:
        nodes += ["vdda", "vssa", "vddd", "vssd"]
    waves = simulate(env, "main", lines, nodes, stop_time, method)
    return waves, read_stamps(stamps)


# evaluation

def evaluate(env, plan, waves, logged):
    """Each measurement's stamps against their stop crossings, counted from the start crossing."""
    half = env["vdd"] / 2
    time = waves["time"]
    rises = crossings(time, waves["start"], half, "rise")
    falls = crossings(time, waves["start"], half, "fall")
    if len(rises) != len(plan) or len(falls) != len(plan) or len(logged) != len(plan):
        raise BenchError(f"{len(plan)} measurements planned, {len(rises)} start pulses simulated "
                         f"and {len(logged)} logged")
    t0_falls = crossings(time, waves[T0_NODE], half, "fall")
    results = []
    for index, (measurement, begin, end, log) in enumerate(zip(plan, rises, falls, logged), 1):
        if abs(log["start"] - begin) > 100e-12 or log["stop"] is None or abs(log["stop"] - end) > 100e-12:
            raise BenchError(f"measurement {index}: the logic's start and stop times disagree with start")
        if measurement.get("primer"):
            if log["stamps"]:
                raise BenchError(f"measurement {index} was cut short, yet the logic wrote stamps")
            continue
        ring = edges_within(t0_falls, begin, end)
        lsb = stage_delay(ring)
        banks = []
        for bank in range(BANKS):
            stop_rises = crossings(time, waves[stop_node(bank)], half, "rise")
            high_at_start = level_at(time, waves[stop_node(bank)], begin) > half
            expected = bank in measurement["stamps"]
            if high_at_start == expected:
                raise BenchError(f"measurement {index}: stop{bank} is {'high' if high_at_start else 'low'} "
                                 "when start rises, which the plan does not intend")
            stop = first_after(stop_rises, begin, end)
            clock = first_after(crossings(time, waves[clock_node(bank)], half, "rise"), begin, end)
            record = {"expected": expected, "stop": stop, "clock": clock, "ts": None, "code": None,
                      "error": None, "reference": None}
            if bank in log["stamps"]:
                record["ts"], _, record["code"] = log["stamps"][bank]
            if expected:
                record["error"] = MISSING_ERROR_LSB
                if record["ts"] is not None and stop is not None:
                    record["reference"] = (stop - begin) / lsb
                    record["error"] = stamp_error(record["ts"], begin, stop, lsb)
            banks.append(record)
        results.append({"start": begin, "lsb": lsb, "t_zero": ring[0], "banks": banks})
    return results


def summary(results):
    """Worst stamp error, missing and false stamps, and the latencies of the first measurement."""
    errors = {}
    missing = false = 0
    for index, result in enumerate(results, 1):
        for bank, record in enumerate(result["banks"]):
            if record["expected"]:
                errors[f"measurement {index} comparator {THRESHOLDS_MV[bank]} mV"] = record["error"]
                missing += record["ts"] is None
            else:
                false += record["ts"] is not None
    where, worst_error = worst(errors)
    return {"where": where, "error": worst_error, "missing": missing, "false": false}


def report(case, results, waves, env):
    figures = summary(results)
    first = results[0]
    lsb = first["lsb"]
    print(f"code_error_lsb = {abs(figures['error']):.3f}")
    print(f"missing_stamps = {figures['missing']}")
    print(f"false_stamps = {figures['false']}")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"start_latency_lsb = {(first['t_zero'] - first['start']) / lsb:.3f}")
    for bank, record in enumerate(first["banks"]):
        if record["ts"] is not None and record["error"] is not None:
            print(f"ts{bank} = {record['ts']}")
            print(f"error{bank}_lsb = {record['error']:.3f}")
        if record["stop"] is not None and record["clock"] is not None:
            print(f"clock_path{bank}_lsb = {(record['clock'] - record['stop']) / lsb:.3f}")
    if case == "short":
        half = env["vdd"] / 2
        widths = []
        for bank in range(BANKS):
            rise = first_after(crossings(waves["time"], waves[stop_node(bank)], half, "rise"), first["start"])
            fall = first_after(crossings(waves["time"], waves[stop_node(bank)], half, "fall"), rise or math.inf)
            if rise is None or fall is None:
                raise BenchError(f"short pulse: stop{bank} has no complete pulse")
            widths.append(fall - rise)
        print(f"short_stop_ns = {min(widths) * 1e9:.3f}")
    if case == "package":
        for pin in ("vdda", "vssa", "vddd", "vssd"):
            nominal = 0.0 if pin.startswith("vss") else env["vdd"]
            print(f"{pin}_bounce_mv = {max(abs(v - nominal) for v in waves[pin][waves['time'] > first['start']]) * 1e3:.2f}")
    print(f"frontend: worst error {figures['error']:+.3f} LSB at {figures['where']}", file=sys.stderr)


def log_codes(results):
    """The Python decode of each logged code beside the logic's stamp."""
    for index, result in enumerate(results, 1):
        for bank, record in enumerate(result["banks"]):
            if record["ts"] is None:
                continue
            taps, q, q_late = split_code(record["code"])
            try:
                decoded = stamp(taps, q, q_late, (record["ts"] - STAMP_OFFSET) // 80) + STAMP_OFFSET
            except ValueError as error:
                decoded = f"none ({error})"
            reference = "none" if record["reference"] is None else f"{record['reference']:.2f}"
            print(f"frontend: measurement {index} bank {bank}: ts {record['ts']}, reference {reference}, "
                  f"taps {taps}, q {q}, q_late {q_late}, decoded {decoded}", file=sys.stderr)


def main():
    env = environment()
    pulse_text = os.environ.get("TEMTOA_PULSE", "").strip()
    case = "main" if pulse_text else case_name()
    pulse = parse_pulse(pulse_text) if pulse_text else dict(MAIN_PULSE)

    lsb = pilot_run(env)
    plan = plan_case(case, pulse, lsb)
    print(f"frontend: case {case}, pilot LSB {lsb * 1e12:.2f} ps", file=sys.stderr)
    for index, measurement in enumerate(plan, 1):
        print(f"frontend: measurement {index} start {measurement['start'] * 1e9:.3f} ns, high "
              f"{measurement['high'] * 1e9:.3f} ns", file=sys.stderr)
    # A given pulse checks the model's TDC against the whole circuit and takes
    # the converged step. The cases keep trtol 7, which keeps CI within its
    # time, although their stamps sat up to 0.26 LSB off the converged ones at
    # tt (design notes, Converged ring; frontend_step in the open items).
    waves, logged = main_run(env, plan, case == "package", CONVERGED if pulse_text else NATURAL)
    results = evaluate(env, plan, waves, logged)
    log_codes(results)

    if case == "main":
        first = results[0]
        begin = plan[0]["pieces"][0][2]
        write_pulse(env["dir"] / "pulse.json", pulse["a"], pulse["b"], begin, first["start"])
        rows = [(THRESHOLDS_MV[bank], record["ts"], first["lsb"] * 1e12, (record["stop"] - first["start"]) * 1e9)
                for bank, record in enumerate(first["banks"]) if record["ts"] is not None and record["stop"]]
        if len(rows) == BANKS:
            write_codes(env["dir"] / "codes.csv", rows)
        else:
            print("frontend: codes.csv not written, a stamp of the main pulse is missing", file=sys.stderr)
    report(case, results, waves, env)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, CodesError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
