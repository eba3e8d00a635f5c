#!/usr/bin/env python3
"""Ring bench: stage delay, start-up, prescaler delay and a stop sweep over the three banks."""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from temtoa.decode import stamp  # noqa: E402

LEVELS = ["tdc.sp"]
PHASES = 10
COUNTER_PERIOD = 80
STEP_STAGES = 1.1
SPAN_STAGES = 11.0
# The prescaler sees no t4 edge at start, so a stop within COUNT_DELAY stages of
# phase 0 decodes one ring period late. Bank 0 starts its sweep past that, and
# bank 2 crosses both the 80-stage boundary and the wrap that q2 shows after it.
OFFSETS = (12.0, 40.0, 79.0)
BANKS = 3
PULSE_STAGES = 6.0
SECOND_STOP_STAGES = 12.0
HIGH_STAGES = 112.0
LOW_STAGES = 15.0
EDGE = 50e-12
TIMEOUT = 3600

OUTPUTS = ["f{b}0", "f{b}1", "f{b}2", "f{b}3", "f{b}4", "c{b}2", "c{b}1", "c{b}0", "l{b}2", "l{b}1", "l{b}0", "hit{b}"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

# Logic inputs (one kit inverter a pin) load the bank outputs and wrap.
LOADS = """
.subckt logic_load a vdd vss
xi y a vdd vss sg13g2_inv_1
.ends logic_load
"""


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    except KeyError as missing:
        raise BenchError(f"missing environment variable {missing}") from None


def deck_head(env, title):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [title, f".include {env['header']}", f".include {env['netlist']}", f".include {cells}"]
    lines += [f".include {ROOT / 'circuits' / level}" for level in LEVELS]
    lines.append(LOADS)
    lines.append("vsupply vdd 0 {vdd}")
    return lines


def dut_lines():
    ports = ["start", "stop0", "stop1", "stop2", "wrap"]
    for bank in range(BANKS):
        ports += [f"hit{bank}"] + [f"f{bank}{k}" for k in range(5)]
        ports += [f"c{bank}{k}" for k in range(3)] + [f"l{bank}{k}" for k in range(3)]
    lines = ["xtdc " + " ".join(ports) + " vdd 0 tdc"]
    for port in ports[4:]:
        lines.append(f"xload_{port} {port} vdd 0 logic_load")
    return lines


def pwl(name, node, edges, vdd, resistance):
    """A PWL source with EDGE ramps behind a resistance; edges are (time, level) pairs."""
    points = ["0 0"]
    level = 0.0
    for time, new in edges:
        points.append(f"{time:.6e} {level * vdd:.4f}")
        points.append(f"{time + EDGE:.6e} {new * vdd:.4f}")
        level = new
    body = " ".join(points)
    return [f"v{name} {name}_src 0 pwl({body})", f"r{name} {name}_src {node} {resistance}"]


def stop_driver(bank, edges, vdd):
    # The stop comes from a comparator's output inverter, so a kit inverter pair drives it.
    lines = pwl(f"stopsrc{bank}", f"stopin{bank}", edges, vdd, "1k")
    lines.append(f"xsd{bank}a stopmid{bank} stopin{bank} vdd 0 sg13g2_inv_1")
    lines.append(f"xsd{bank}b stop{bank} stopmid{bank} vdd 0 sg13g2_inv_2")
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
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    text = result.stdout + result.stderr
    for bad in ("failed", "Error", "error:", "Timestep too small", "singular"):
        if bad in text:
            line = next(l for l in text.splitlines() if bad in l)
            raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {log}")
    values = {}
    for match in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"measure {name} is missing")
    return values[name]


# first run: stage delay, start-up and prescaler delay

def timing_run(env):
    vdd = env["vdd"]
    half = vdd / 2
    start_at = 1e-9
    high = 6e-9
    lines = deck_head(env, "ring timing run")
    lines += pwl("startsrc", "start", [(start_at, 1), (start_at + high, 0)], vdd, "1k")
    for bank in range(BANKS):
        lines += stop_driver(bank, [], vdd)
    lines += dut_lines()
    lines.append(".tran 5p {:.4e}".format(start_at + high + 1e-9))
    lines.append(".save v(start) v(xtdc.xring.p0) v(xtdc.xring.p4) v(xtdc.t0) v(xtdc.t4) "
                 "v(xtdc.q0) v(xtdc.q1) v(xtdc.q2)")
    lines.append(f".meas tran t_start when v(start)={half} rise=1")
    lines.append(f".meas tran t_p0 when v(xtdc.xring.p0)={half} fall=1")
    for k in range(1, 11):
        lines.append(f".meas tran t0_rise{k} when v(xtdc.t0)={half} rise={k}")
        lines.append(f".meas tran t4_rise{k} when v(xtdc.t4)={half} rise={k}")
        lines.append(f".meas tran p4_rise{k} when v(xtdc.xring.p4)={half} rise={k}")
    # Gray count 1..8 moves q0, q1, q0, q2, q0, q1, q0, q2
    order = [("q0", "rise", 1), ("q1", "rise", 1), ("q0", "fall", 1), ("q2", "rise", 1),
             ("q0", "rise", 2), ("q1", "fall", 1), ("q0", "fall", 2), ("q2", "fall", 1)]
    for k in range(5):
        for way in ("rise", "fall"):
            for index in (3, 4):
                lines.append(f".meas tran tap{k}_{way}{index} when v(xtdc.t{k})={half} {way}={index}")
    for count, (bit, way, index) in enumerate(order, 1):
        lines.append(f".meas tran q_change{count} when v(xtdc.{bit})={half} {way}={index}")
    values = run_deck(env, "timing", lines)

    t_start = need(values, "t_start")
    start_ps = (need(values, "t_p0") - t_start) * 1e12
    rises = [need(values, f"t0_rise{k}") for k in range(1, 11)]
    period = (rises[-1] - rises[1]) / (len(rises) - 2)
    stage = period / PHASES
    delays = []
    for count in range(1, 9):
        delays.append((need(values, f"q_change{count}") - need(values, f"t4_rise{count}")) / stage)
    begin, end = need(values, "t0_rise3"), need(values, "t0_rise4")
    crossings = sorted(need(values, f"tap{k}_{way}{index}") for k in range(5)
                       for way in ("rise", "fall") for index in (3, 4))
    crossings = [t for t in crossings if begin <= t <= end]
    if len(crossings) != PHASES + 1:
        raise BenchError(f"found {len(crossings) - 1} bins in one ring period")
    bins = [b - a for a, b in zip(crossings, crossings[1:])]
    p4_to_t4 = sum(need(values, f"t4_rise{k}") - need(values, f"p4_rise{k}") for k in range(1, 11)) / 10
    return {
        "stage": stage,
        "start_ps": start_ps,
        "delays": delays,
        "tap_ps": p4_to_t4 * 1e12,
        "t0_first": need(values, "t0_rise1") - t_start,
        "bins": bins,
    }


# second run: stop sweep over three banks

def sweep_plan(stage):
    cycles = int(round(SPAN_STAGES / STEP_STAGES))
    cycle_length = (HIGH_STAGES + LOW_STAGES) * stage
    plan = []
    for cycle in range(cycles):
        start = 1e-9 + cycle * cycle_length
        offset = cycle * STEP_STAGES
        stops = [start + (offset + OFFSETS[bank]) * stage for bank in range(BANKS)]
        plan.append({"start": start, "stops": stops, "read": start + (HIGH_STAGES - 2) * stage})
    return plan, cycle_length


def sweep_run(env, stage):
    vdd = env["vdd"]
    half = vdd / 2
    plan, cycle_length = sweep_plan(stage)
    lines = deck_head(env, "ring stop sweep")
    start_edges = []
    for cycle in plan:
        start_edges += [(cycle["start"], 1), (cycle["start"] + HIGH_STAGES * stage, 0)]
    lines += pwl("startsrc", "start", start_edges, vdd, "1k")
    for bank in range(BANKS):
        edges = []
        for cycle in plan:
            first = cycle["stops"][bank]
            # a second, later stop edge that the hit flag must block
            second = first + SECOND_STOP_STAGES * stage
            edges += [(first, 1), (first + PULSE_STAGES * stage, 0),
                      (second, 1), (second + PULSE_STAGES * stage, 0)]
        lines += stop_driver(bank, edges, vdd)
    lines += dut_lines()
    end = plan[-1]["start"] + cycle_length
    lines.append(f".tran 5p {end:.4e}")
    saved = ["start", "stop0", "stop1", "stop2", "xtdc.t0"]
    for bank in range(BANKS):
        saved += [name.format(b=bank) for name in OUTPUTS] + [f"xtdc.xlb{bank}.clk", f"xtdc.xlb{bank}.clkl"]
    lines.append(".save " + " ".join(f"v({node})" for node in saved))

    # Each stop is referred to the first t0 edge after start (the ring's phase 0 as
    # the latches see it) and to its bank's latch clock, so that the start-up,
    # tap buffer and stop-to-clock latencies do not count as phase errors.
    for index, cycle in enumerate(plan):
        lines.append(f".meas tran start{index} when v(start)={half} rise={index + 1}")
        lines.append(f".meas tran tap{index} when v(xtdc.t0)={half} fall=1 td={cycle['start']:.6e}")
        for bank in range(BANKS):
            lines.append(f".meas tran clock{index}_{bank} when v(xtdc.xlb{bank}.clk)={half} rise=1 "
                         f"td={cycle['start']:.6e}")
            lines.append(f".meas tran late{index}_{bank} when v(xtdc.xlb{bank}.clkl)={half} rise=1 "
                         f"td={cycle['start']:.6e}")
            for name in OUTPUTS:
                node = name.format(b=bank)
                lines.append(f".meas tran {node}_{index} find v({node}) at={cycle['read']:.6e}")
    lines.append(f".meas tran t0_a when v(xtdc.t0)={half} rise=2")
    lines.append(f".meas tran t0_b when v(xtdc.t0)={half} rise=10")
    values = run_deck(env, "sweep", lines)

    sweep_stage = (need(values, "t0_b") - need(values, "t0_a")) / 8 / PHASES
    records = []
    late = []
    undecided = 0
    for index in range(len(plan)):
        t_phase0 = need(values, f"tap{index}")
        if t_phase0 < need(values, f"start{index}"):
            raise BenchError(f"cycle {index}: t0 moved before start")
        for bank in range(BANKS):
            bits = {}
            for name in OUTPUTS:
                level = need(values, f"{name.format(b=bank)}_{index}") / vdd
                if 0.2 < level < 0.8:
                    undecided += 1
                bits[name.format(b="")] = int(level > 0.5)
            t_clock = need(values, f"clock{index}_{bank}")
            late.append((need(values, f"late{index}_{bank}") - t_clock) / sweep_stage)
            records.append({
                "cycle": index,
                "bank": bank,
                "t_lsb": (t_clock - t_phase0) / sweep_stage,
                "taps": [bits[f"f{k}"] for k in range(5)],
                "q": [bits["c2"], bits["c1"], bits["c0"]],
                "q_late": [bits["l2"], bits["l1"], bits["l0"]],
                "hit": bits["hit"],
            })
    return records, sweep_stage, undecided, sum(late) / len(late)


# checks of the captured codes

def raw_phase(taps):
    u = [tap ^ (k % 2 == 0) for k, tap in enumerate(taps)]
    ones = sum(u)
    return ones - 1 if u[0] else 4 + (5 - ones)


def gray_count(q):
    value, bit = 0, 0
    for gray in q:
        bit ^= gray
        value = 2 * value + bit
    return value


def qlate_errors(records, delay):
    errors = 0
    for record in records:
        f = raw_phase(record["taps"])
        step = (gray_count(record["q_late"]) - gray_count(record["q"])) % 8
        if step not in (0, 1):
            errors += 1
            continue
        # c moves at m = 0 and q_late at m = 6; next to either both steps are fine
        m = (f + 1 - delay) % PHASES
        if m in (9, 0, 5, 6):
            continue
        if step != (1 if m > 6 else 0):
            errors += 1
    return errors


def phase_errors(records):
    errors = 0
    for record in records:
        s = math.floor(record["t_lsb"])
        miss = (raw_phase(record["taps"]) - s) % PHASES
        if min(miss, PHASES - miss) > 1:
            errors += 1
    return errors


def count_errors(records):
    errors = 0
    for record in records:
        s = math.floor(record["t_lsb"])
        try:
            within = stamp(record["taps"], record["q"], record["q_late"], 0)
        except ValueError:
            errors += 1
            continue

        # The logic reads the wrap count from one of two synchronisers, chosen by the
        # captured q, so a stop next to a wrap takes the wrap count that fits its code.
        wraps = max(round((s - within) / COUNTER_PERIOD), 0)
        if abs(within + COUNTER_PERIOD * wraps - s) > 1:
            errors += 1
    return errors


def write_csv(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "bank", "t_lsb", "t0", "t1", "t2", "t3", "t4",
                         "q2", "q1", "q0", "l2", "l1", "l0", "hit"])
        for r in records:
            writer.writerow([r["cycle"], r["bank"], f"{r['t_lsb']:.4f}", *r["taps"], *r["q"],
                             *r["q_late"], r["hit"]])


def main():
    env = environment()
    timing = timing_run(env)
    delay = sum(timing["delays"]) / len(timing["delays"])
    records, sweep_stage, undecided, late_stages = sweep_run(env, timing["stage"])
    write_csv(env["dir"] / "codes.csv", records)

    decode_delay = max(1, min(PHASES, int(round(delay))))
    print(f"stage_ps = {timing['stage'] * 1e12:.3f}")
    print(f"start_ps = {timing['start_ps']:.3f}")
    print(f"prescaler_delay_stages = {delay:.3f}")
    print(f"prescaler_delay_max_stages = {max(timing['delays']):.3f}")
    bins = timing["bins"]
    print(f"bin_spread_pct = {(max(bins) - min(bins)) / (sum(bins) / len(bins)) * 100:.2f}")
    print(f"sweep_stage_ps = {sweep_stage * 1e12:.3f}")
    print(f"late_clock_stages = {late_stages:.3f}")
    print(f"stops = {len(records)}")
    print(f"undecided_bits = {undecided}")
    print(f"missing_hits = {sum(1 for r in records if not r['hit'])}")
    print(f"phase_errors = {phase_errors(records)}")
    print(f"qlate_errors = {qlate_errors(records, decode_delay)}")
    print(f"count_errors = {count_errors(records)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
