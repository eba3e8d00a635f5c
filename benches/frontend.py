#!/usr/bin/env python3
"""Frontend bench: the whole IP on transistors with its logic in d_cosim."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.temtoa.codes import THRESHOLDS_MV, write_codes  # noqa: E402
from model.temtoa.decode import COUNT_DELAY, stamp  # noqa: E402
from model.temtoa.measure import (MISSING_ERROR_LSB, MeasureError, crossings, edges_within,  # noqa: E402
                                  first_after, level_at, read_stamps, read_waveforms, split_code, stage_delay,
                                  stamp_error, worst)

LEVELS = ["tdc.sp", "bank.sp", "slice.sp", "temtoa.sp"]
BANKS = 3
TIMEOUT = 3600

# drive
VCM = 0.75
REST_LEVELS = {"vset50": 0.70, "vset100": 0.65, "vset150": 0.60}
MAIN_PULSE = {"a": 0.25, "b": 50e6, "toa": 20e-9}
EDGE = 50e-12
PULSE_EDGE = 100e-12
SHORT_AMPLITUDE = 0.4
RETURN_TIME = 3e-9
PWL_ERROR = 1e-5

# timeline
FIRST_START = 1e-9
SHORT_DELAY = 2e-9
SECOND_PULSE = 3e-9
SECOND_GAP = 0.5e-9
SHORT_STOP = 1e-9
LOGIC_CLOCKS = 3.5
MARGIN = 0.5e-9
LOW_MARGIN = 2e-9
PILOT_WIDTHS = (0.25e-9, 0.5e-9, 1e-9, 2e-9, 3.5e-9)
PILOT_GAP = 12e-9
PILOT_RECOVERY = 8e-9
LONGEST_SHORT = 6e-9
PILOT_RING = 4e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

STEPPING_WARNINGS = {"Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                     "Warning: source stepping failed"}

LOADS = """
.subckt logic_load a vdd vss
xi y a vdd vss sg13g2_inv_1
.ends logic_load
"""

PORTS = ["vin", "vcm", "vset50", "vset100", "vset150", "ibias", "start", "wrap"]
for _bank in range(BANKS):
    PORTS += [f"hit{_bank}"] + [f"f{_bank}{k}" for k in range(5)]
    PORTS += [f"c{_bank}{k}" for k in range(3)] + [f"l{_bank}{k}" for k in range(3)]
LOGIC_INPUTS = ["rst_n", "start"] + PORTS[7:]


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"missing environment variable {missing}") from None


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_pulse(text):
    """Pulse of the form "A=0.25 B=50e6 TOA=20n", with SPICE suffixes."""
    pulse = {}
    for item in text.split():
        match = re.fullmatch(r"(a|b|toa)=([-+0-9.e]+)(meg|[fpnumkg])?", item.lower())
        if not match:
            raise BenchError(f"pulse item '{item}' is not A=, B= or TOA= with a number")
        key, number, suffix = match.groups()
        if key in pulse:
            raise BenchError(f"pulse gives {key.upper()} twice")
        try:
            pulse[key] = float(number) * SUFFIXES.get(suffix, 1.0)
        except ValueError:
            raise BenchError(f"pulse item '{item}' is not a number") from None
    if set(pulse) != {"a", "b", "toa"}:
        raise BenchError(f"pulse '{text}' must give A, B and TOA")
    if not (THRESHOLDS_MV[-1] * 1e-3 < pulse["a"] <= 0.4 and pulse["b"] > 0 and pulse["toa"] > 0):
        raise BenchError(f"pulse '{text}' is out of range (A from 0.15 to 0.4 V, B and TOA positive)")
    return pulse


# sources

def pwl_lines(name, node, points, resistance):
    body = [f"{t:.6e} {v:.6f}" for t, v in points]
    lines = [f"v{name} {name}_src 0 pwl("]
    for k in range(0, len(body), 8):
        lines.append("+ " + " ".join(body[k:k + 8]))
    lines.append("+ )")
    lines.append(f"r{name} {name}_src {node} {resistance}")
    return lines


def logic_points(edges, initial, vdd):
    """PWL points of a logic level with EDGE ramps; edges are (time, level) pairs."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in edges:
        points += [(time, level * vdd), (time + EDGE, new * vdd)]
        level = new
    return points


def exponential_points(pulse, begin, end):
    """A·(1 - exp(-2πB(t - begin))) from begin to end, with steps short enough for the curvature."""
    omega = 2 * math.pi * pulse["b"]
    points = [(begin, 0.0)]
    t = 0.0
    while begin + t < end:
        curvature = pulse["a"] * omega ** 2 * math.exp(-omega * t)
        step = min(500e-12, max(5e-12, math.sqrt(8 * PWL_ERROR / curvature)))
        t = min(t + step, end - begin)
        points.append((begin + t, pulse["a"] * (1 - math.exp(-omega * t))))
    return points


def vin_points(pieces):
    """vin from pieces: ("exp", pulse, begin, hold_end) and ("box", amplitude, begin, width)."""
    points = [(0.0, 0.0)]
    for piece in pieces:
        if piece[0] == "exp":
            _, pulse, begin, end = piece
            rise = exponential_points(pulse, begin, end)
            points += rise
            points.append((end + RETURN_TIME, 0.0))
        else:
            _, amplitude, begin, width = piece
            points += [(begin, 0.0), (begin + PULSE_EDGE, amplitude),
                       (begin + PULSE_EDGE + width, amplitude), (begin + 2 * PULSE_EDGE + width, 0.0)]
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 < t0:
            raise BenchError("vin pieces overlap")
    return points


def deck_head(env, title):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [title, f".include {env['header']}", f".include {env['netlist']}", f".include {cells}"]
    lines += [f".include {ROOT / 'circuits' / level}" for level in LEVELS]
    lines.append(LOADS)
    lines.append("vsupply vdd 0 {vdd}")

    # bench reference and bias
    lines.append(f"vcmsrc vcm_src 0 {VCM}")
    lines.append("rvcm vcm_src vcm 1k")
    lines.append("cvcm vcm 0 10p")
    for node, level in REST_LEVELS.items():
        lines += [f"v{node}src {node}_src 0 {level}", f"r{node} {node}_src {node} 1k", f"c{node} {node} 0 10p"]
    lines.append("iref vdd ibias 10u")
    lines.append("rref vdd ibias 10meg")
    return lines


def dut_lines():
    lines = ["xdut " + " ".join(PORTS) + " vdd 0 temtoa"]
    for port in ["start"] + PORTS[7:]:
        lines.append(f"xload_{port} {port} vdd 0 logic_load")
    return lines


def run_deck(env, name, lines):
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = workdir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    # At the fast corner the operating point can fail and ngspice falls back to
    # a transient one. That is accepted, because start held low for the first
    # nanosecond sets the ring, the hit flags and the prescaler, and the logic
    # is reset by rst_n, so no latch state survives from the operating point.
    reported = text.splitlines()
    if "Transient op finished successfully" in text:
        reported = [line for line in reported if line.strip() not in STEPPING_WARNINGS]
    for bad in ("failed", "Error", "error:", "Timestep too small", "singular", "mismatched", "aborted"):
        for line in reported:
            if bad in line:
                raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {log}")


def simulate(env, name, lines, nodes, stop_time):
    lines.append(f".tran 50p {stop_time:.6e}")
    lines.append(".save " + " ".join(f"v({node})" for node in nodes))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in nodes), ".endc"]
    run_deck(env, name, lines)
    waves = read_waveforms(env["dir"] / f"{name}.txt")
    missing = [node for node in ["time"] + nodes if node not in waves]
    if missing:
        raise BenchError(f"{name}: the waveform file lacks {missing}")
    end = waves["time"][-1]
    if end < stop_time * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {end:.4e} s of {stop_time:.4e} s")
    return waves


def stop_node(bank):
    return f"xdut.stop{bank}"


def clock_node(bank):
    return f"xdut.xtdc.xlb{bank}.clk"


T0_NODE = "xdut.xtdc.t0"


# pilot run: comparator timing and ring period with the ring gated until the end

def pilot_run(env, pulse, short_pulses):
    vdd = env["vdd"]
    half = vdd / 2
    toa = FIRST_START
    omega = 2 * math.pi * pulse["b"]
    last_crossing = -math.log(1 - THRESHOLDS_MV[-1] * 1e-3 / pulse["a"]) / omega
    hold_end = toa + last_crossing + 15e-9
    pieces = [("exp", pulse, toa, hold_end)]
    boxes = []
    t = hold_end + RETURN_TIME + PILOT_GAP
    if short_pulses:
        for width in PILOT_WIDTHS:
            pieces.append(("box", SHORT_AMPLITUDE, t, width))
            boxes.append((t, width))
            t += width + PILOT_RECOVERY
    ring_start = t
    stop_time = ring_start + PILOT_RING + 1e-9

    lines = deck_head(env, "frontend pilot run")
    lines += pwl_lines("vinsrc", "vin", vin_points(pieces), "50")
    lines += pwl_lines("startsrc", "start", logic_points([(ring_start, 1), (ring_start + PILOT_RING, 0)], 0, vdd),
                       "1k")
    lines += dut_lines()
    nodes = ["start", T0_NODE] + [stop_node(b) for b in range(BANKS)]
    waves = simulate(env, "pilot", lines, nodes, stop_time)

    time = waves["time"]
    result = {"edge": [], "release": [], "widths": [], "short_delay": [], "short_release": []}
    for bank in range(BANKS):
        rises = crossings(time, waves[stop_node(bank)], half, "rise")
        falls = crossings(time, waves[stop_node(bank)], half, "fall")
        rise = first_after(rises, toa, hold_end)
        fall = first_after(falls, hold_end, hold_end + RETURN_TIME + PILOT_GAP)
        if rise is None or fall is None:
            raise BenchError(f"pilot: comparator {THRESHOLDS_MV[bank]} mV did not fire on the pulse and release")
        result["edge"].append(rise - toa)
        result["release"].append(fall - hold_end)
        widths = []
        for begin, width in boxes:
            rise = first_after(rises, begin, begin + width + PILOT_RECOVERY)
            fall = first_after(falls, begin, begin + width + PILOT_RECOVERY)
            if rise is None or fall is None or fall < rise:
                widths.append(None)
                continue
            widths.append(fall - rise)
            result["short_delay"].append(rise - begin)
            result["short_release"].append(fall - begin - width)
        result["widths"].append(widths)
    falls = edges_within(crossings(time, waves[T0_NODE], half, "fall"), ring_start, stop_time)
    result["lsb"] = stage_delay(falls)
    return result


def short_width(pilot):
    """Input pulse width for a shortest stop of about SHORT_STOP, never below the shortest pulse that fired all."""
    fired = [k for k in range(len(PILOT_WIDTHS)) if all(widths[k] is not None for widths in pilot["widths"])]
    if not fired:
        raise BenchError(f"pilot: no pulse up to {PILOT_WIDTHS[-1] * 1e9:.1f} ns fired every comparator")
    first = fired[0]
    shortest = min(widths[first] for widths in pilot["widths"])
    slope = 1.0
    if len(fired) > 1:
        second = fired[1]
        shortest_second = min(widths[second] for widths in pilot["widths"])
        slope = max(0.3, (shortest_second - shortest) / (PILOT_WIDTHS[second] - PILOT_WIDTHS[first]))
    width = PILOT_WIDTHS[first] + (SHORT_STOP - shortest) / slope
    return min(max(width, PILOT_WIDTHS[first]), LONGEST_SHORT)


# main run

def timeline(pulse, pilot, full):
    clock = 80 * pilot["lsb"]
    settle = LOGIC_CLOCKS * clock + MARGIN
    plan = []
    start = FIRST_START
    high = pulse["toa"] + max(pilot["edge"]) + settle
    plan.append({"start": start, "high": high, "pieces": [("exp", pulse, start + pulse["toa"], start + high)]})
    if not full:
        return plan

    # Start falls once the stamps are valid and the comparators release with
    # the ring stopped, which costs little simulation time.
    width = short_width(pilot)
    delay = max(pilot["short_delay"])
    start += high + max(pilot["release"]) + LOW_MARGIN
    shot = start + SHORT_DELAY
    high = SHORT_DELAY + delay + settle
    plan.append({"start": start, "high": high, "pieces": [("box", SHORT_AMPLITUDE, shot, width)]})
    last_end = shot + width

    # The two pulses must stay apart at vin, which caps their width.
    width = min(width, SECOND_PULSE - SECOND_GAP)
    start += high + max(0.0, last_end - start - high) + max(pilot["short_release"]) + LOW_MARGIN
    shot = start + SHORT_DELAY
    high = SHORT_DELAY + delay + settle
    pieces = [("box", SHORT_AMPLITUDE, shot, width), ("box", SHORT_AMPLITUDE, shot + SECOND_PULSE, width)]
    plan.append({"start": start, "high": high, "pieces": pieces})
    return plan


def main_run(env, plan):
    vdd = env["vdd"]
    workdir = env["dir"]
    vvp = workdir / "temtoa.vvp"
    # The logic takes its count delay from the reference decode, so the two never differ.
    compile_log = subprocess.run(["iverilog", "-g2012", "-P", f"frontend_cosim.COUNT_DELAY={COUNT_DELAY}",
                                  "-o", str(vvp), str(ROOT / "rtl" / "temtoa_logic.sv"),
                                  str(ROOT / "benches" / "frontend_cosim.sv")], capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_log.stderr.strip()}")
    stamps = workdir / "stamps.log"
    if stamps.exists():
        stamps.unlink()

    stop_time = plan[-1]["start"] + plan[-1]["high"] + LOW_MARGIN
    lines = deck_head(env, "frontend main run")
    pieces = [piece for measurement in plan for piece in measurement["pieces"]]
    lines += pwl_lines("vinsrc", "vin", vin_points(pieces), "50")
    edges = []
    for measurement in plan:
        edges += [(measurement["start"], 1), (measurement["start"] + measurement["high"], 0)]
    lines += pwl_lines("startsrc", "start", logic_points(edges, 0, vdd), "1k")
    lines += pwl_lines("rstsrc", "rst_n", logic_points([(0.2e-9, 0), (0.6e-9, 1)], 1, vdd), "1k")
    lines += dut_lines()
    lines.append("xload_rst_n rst_n vdd 0 logic_load")

    # logic
    # Both thresholds sit at vdd/2, because a bridge output between them is
    # unknown and reaches Icarus as x, where 1 to x to 0 would count as two edges.
    digital = [f"d_{node}" for node in LOGIC_INPUTS]
    lines.append(f"abridge [{' '.join(LOGIC_INPUTS)}] [{' '.join(digital)}] bridge")
    lines.append(f".model bridge adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
                 "rise_delay=1p fall_delay=1p")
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

    nodes = ["start", T0_NODE] + [stop_node(b) for b in range(BANKS)] + [clock_node(b) for b in range(BANKS)]
    waves = simulate(env, "main", lines, nodes, stop_time)
    return waves, read_stamps(stamps)


def evaluate(env, plan, waves, logged):
    half = env["vdd"] / 2
    time = waves["time"]
    rises = crossings(time, waves["start"], half, "rise")
    falls = crossings(time, waves["start"], half, "fall")
    if len(rises) != len(plan) or len(falls) != len(plan) or len(logged) != len(plan):
        raise BenchError(f"{len(plan)} measurements planned, {len(rises)} start pulses simulated "
                         f"and {len(logged)} logged")
    results = []
    for index, (begin, end, log) in enumerate(zip(rises, falls, logged)):
        if abs(log["start"] - begin) > 100e-12 or log["stop"] is None or abs(log["stop"] - end) > 100e-12:
            raise BenchError(f"measurement {index + 1}: the logic's start and stop times disagree with start")
        t0_falls = edges_within(crossings(time, waves[T0_NODE], half, "fall"), begin, end)
        lsb = stage_delay(t0_falls)
        t_zero = t0_falls[0]
        banks = []
        for bank in range(BANKS):
            if level_at(time, waves[stop_node(bank)], begin) > half:
                raise BenchError(f"measurement {index + 1}: stop{bank} is still high when start rises")
            stop = first_after(crossings(time, waves[stop_node(bank)], half, "rise"), begin, end)
            clock = first_after(crossings(time, waves[clock_node(bank)], half, "rise"), begin, end)
            record = {"stop": stop, "clock": clock, "ts": None, "error": MISSING_ERROR_LSB, "code": None,
                      "reference": None}
            if bank in log["stamps"] and clock is not None:
                record["ts"], _, record["code"] = log["stamps"][bank]
                record["reference"] = (clock - t_zero) / lsb
                record["error"] = stamp_error(record["ts"], t_zero, clock, lsb)
            banks.append(record)
        results.append({"start": begin, "lsb": lsb, "t_zero": t_zero, "banks": banks})
    return results


def main():
    env = environment()
    pulse_text = os.environ.get("TEMTOA_PULSE", "").strip()
    full = not pulse_text
    pulse = parse_pulse(pulse_text) if pulse_text else dict(MAIN_PULSE)

    pilot = pilot_run(env, pulse, full)
    plan = timeline(pulse, pilot, full)
    print("frontend: pilot edges " + " ".join(f"{edge * 1e9:.3f}" for edge in pilot["edge"])
          + f" ns after toa, LSB {pilot['lsb'] * 1e12:.2f} ps", file=sys.stderr)
    for bank, widths in enumerate(pilot["widths"]):
        shown = " ".join("none" if width is None else f"{width * 1e9:.3f}" for width in widths)
        print(f"frontend: pilot stop widths of bank {bank}: {shown} ns", file=sys.stderr)
    for index, measurement in enumerate(plan, 1):
        shots = " ".join(f"{piece[2] * 1e9:.3f}" for piece in measurement["pieces"])
        print(f"frontend: measurement {index} start {measurement['start'] * 1e9:.3f} ns, high "
              f"{measurement['high'] * 1e9:.3f} ns, pulses at {shots} ns", file=sys.stderr)
    waves, logged = main_run(env, plan)
    results = evaluate(env, plan, waves, logged)

    errors = {}
    missing = 0
    for index, result in enumerate(results, 1):
        for bank, record in enumerate(result["banks"]):
            errors[f"measurement {index} comparator {THRESHOLDS_MV[bank]} mV"] = record["error"]
            if record["ts"] is None:
                missing += 1
    where, worst_error = worst(errors)

    # The Python decode of each logged code must give the logic's stamp.
    for index, result in enumerate(results, 1):
        for bank, record in enumerate(result["banks"]):
            if record["ts"] is None:
                continue
            taps, q, q_late = split_code(record["code"])
            try:
                decoded = stamp(taps, q, q_late, record["ts"] // 80)
            except ValueError as error:
                decoded = f"none ({error})"
            print(f"frontend: measurement {index} bank {bank}: ts {record['ts']}, reference "
                  f"{record['reference']:.2f}, taps {taps}, q {q}, q_late {q_late}, decoded {decoded}",
                  file=sys.stderr)

    main_result = results[0]
    rows = []
    for bank, record in enumerate(main_result["banks"]):
        if record["ts"] is not None and record["stop"] is not None:
            rows.append((THRESHOLDS_MV[bank], record["ts"], main_result["lsb"] * 1e12,
                         (record["stop"] - main_result["start"]) * 1e9))
    if len(rows) == BANKS:
        write_codes(env["dir"] / "codes.csv", rows)
    else:
        print("frontend: codes.csv not written, a stamp of the main pulse is missing", file=sys.stderr)

    print(f"code_error_lsb = {abs(worst_error):.3f}")
    print(f"missing_stamps = {missing}")
    print(f"lsb_ps = {main_result['lsb'] * 1e12:.3f}")
    for bank, record in enumerate(main_result["banks"]):
        if record["ts"] is not None:
            print(f"ts{bank} = {record['ts']}")
            print(f"error{bank}_lsb = {record['error']:.3f}")
        if record["stop"] is not None and record["clock"] is not None:
            print(f"clock_path{bank}_ps = {(record['clock'] - record['stop']) * 1e12:.2f}")
    if full:
        widths = []
        for bank in range(BANKS):
            stop_rises = crossings(waves["time"], waves[stop_node(bank)], env["vdd"] / 2, "rise")
            stop_falls = crossings(waves["time"], waves[stop_node(bank)], env["vdd"] / 2, "fall")
            rise = first_after(stop_rises, results[1]["start"])
            fall = first_after(stop_falls, rise) if rise is not None else None
            if rise is None or fall is None:
                raise BenchError(f"short pulse: stop{bank} has no complete pulse")
            widths.append(fall - rise)
        print(f"short_stop_ns = {min(widths) * 1e9:.3f}")
    print(f"frontend: worst error {worst_error:+.3f} LSB at {where}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
