"""TDC runs: the TDC as built at one corner, and its bank latencies against the whole circuit."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.frontend import LEVELS as FRONTEND_LEVELS  # noqa: E402
from benches.frontend import REST_LEVELS, VCM, dut_lines, reference_lines, supply_lines  # noqa: E402
from benches.ring import OUTPUTS, counted_wraps, tdc_deck  # noqa: E402
from model.temtoa.decode import RING_PHASES, STAMP_OFFSET, stamp  # noqa: E402
from model.temtoa.measure import MeasureError, crossings, level_at  # noqa: E402
from model.temtoa.spice import (LOGIC_EDGE, BenchError, deck_head, logic_points,  # noqa: E402
                                pwl_lines, ring_stage, transient)
from model.temtoa.tdc import Tdc, scaled, stamps, to_dict  # noqa: E402

BANKS = 3
PERIOD = RING_PHASES
# a bit read between these fractions of vdd is undecided
UNDECIDED = (0.2, 0.8)

# The model's own run: the bank and the TDC on one supply, as they sit in the
# whole circuit, twenty short pulses into the three comparators, the k-th
# shifted by 11 k / 20 LSB modulo a ring period against start. Each bank's
# twenty stops then fall on twenty fractions of an LSB 0.05 LSB apart over the
# whole ring period. With ten cycles the latency ranges were 0.1 LSB wide at tt
# and 0.18 at slow. Driven by kit inverters or by a copy of the comparator's
# output inverter, the stops gave bank latencies 0.1 to 0.15 LSB away from the
# whole circuit's, because the stop-to-clock path follows the comparator's
# own edge (Design notes, Bank latencies short of the whole circuit at slow).
TDC_CYCLES = 20
TDC_STEP_LSB = 11.0 / 20.0
READ_STAGES = 18.0
STEADY_FROM = 2
TDC_LEVELS = ["tdc.sp", "bank.sp", "slice.sp"]
# 80 um of wire from each comparator, as in the top level
STOP_WIRE = "10f"

# whole circuit: one warm-up and thirteen measurements, the pulse 10/13 LSB
# later against start each time
MEASUREMENTS = 13
PULSE_STEP_LSB = 10.0 / 13.0
FIRST_START = 1e-9
BOX_AMPLITUDE = 0.4
BOX_EDGE = 100e-12
BOX_WIDTH = 1.2e-9
# The comparators take 1.4 to 1.9 ns at the corners, so their stops land 40 to
# 80 LSB after start, before the prescaler's first wrap.
COMPARATOR_SPAN = 2.5e-9
LOW_TIME = 1.5e-9
STOP_NODE = "xdut.stop{b}"
T0_NODE = "xdut.xtdc.t0"
Q2_NODE = "xdut.xtdc.q2"
CLOCK_NODE = "xdut.xtdc.xlb{b}.clk"
# the comparators' output inverter inputs, for their fall time
D_NODES = ["xdut.xbank.xs50.xcmp.d", "xdut.xbank.xs100.xcmp.d", "xdut.xbank.xs150.xcmp.d"]
D_FALL_SPAN = (0.2, 0.8)


# code reading

def read_code(time, waves, bank, at, vdd):
    """Taps, q and q_late of one bank at time at, and whether any bit is undecided."""
    levels = {name.format(b=""): level_at(time, waves[name.format(b=bank)], at) / vdd for name in OUTPUTS}
    undecided = any(UNDECIDED[0] < level < UNDECIDED[1] for level in levels.values())
    bits = {name: int(level > 0.5) for name, level in levels.items()}
    code = {"taps": [bits[f"f{k}"] for k in range(5)], "q": [bits["c2"], bits["c1"], bits["c0"]],
            "q_late": [bits["l2"], bits["l1"], bits["l0"]], "hit": bits["hit"]}
    return code, undecided


def logic_code(code, clock, stage, q2_falls):
    """The stamp that the logic writes for a code, the wraps counted from q2 as the ring bench does."""
    within = stamp(code["taps"], code["q"], code["q_late"], 0)
    wraps = counted_wraps(within // PERIOD, clock, stage, q2_falls)
    return stamp(code["taps"], code["q"], code["q_late"], wraps) + STAMP_OFFSET


# ring timing from the waveforms

def steady_bins(time, taps, falls, half):
    """Mean width of the ten bins over the periods from the third t0 fall on, ordered from a t0 fall."""
    edges = np.sort(np.concatenate([crossings(time, tap, half, way) for tap in taps for way in ("rise", "fall")]))
    periods = []
    for begin, end in zip(falls[STEADY_FROM:], falls[STEADY_FROM + 1:]):
        inside = edges[(edges >= begin) & (edges < end)]
        if len(inside) != PERIOD:
            raise BenchError(f"found {len(inside)} tap edges in the ring period from {begin:.4e} s")
        periods.append(np.diff(np.append(inside, end)))
    if not periods:
        raise BenchError("no steady ring period to take the bins from")
    return np.mean(periods, axis=0)


def count_zero(falls):
    """The count-0 t0 fall, from a line through the t0 falls of the third one on."""
    index = np.arange(STEADY_FROM, len(falls))
    if len(index) < 2:
        raise BenchError("too few t0 falls for the line back to count 0")
    slope, intercept = np.polyfit(index, np.asarray(falls)[STEADY_FROM:], 1)
    return intercept


# latency fit

def latency_range(tdc, bank, stops, codes):
    """Latencies of one bank for which stamps() gives every code; returns (middle, width, misses).

    When no latency fits them all, the widest range with the fewest misses is taken.
    """
    if not len(stops):
        raise BenchError(f"bank {bank} has no decided stop to fit its latency to")
    period = PERIOD * tdc.lsb_s
    bounds = np.concatenate(([0.0], np.cumsum(tdc.bins_s[:-1]), [period]))
    turns, inside = np.divmod(np.asarray(codes, np.int64) - tdc.stamp_offset, PERIOD)
    base = turns * period - np.asarray(stops, float) + tdc.start_latency_s
    low, high = base + bounds[inside], base + bounds[inside + 1]
    if low.max() < high.min():
        return 0.5 * (low.max() + high.min()), high.min() - low.max(), 0

    # Misses are constant between the sorted ends, so test one point in each gap.
    ends = np.unique(np.concatenate([low, high]))
    points = 0.5 * (ends[:-1] + ends[1:])
    misses = np.array([np.sum((point < low) | (point >= high)) for point in points])
    fewest = misses.min()
    best = None
    run = None
    for index, miss in enumerate(misses):
        if miss == fewest:
            run = (run[0], index) if run else (index, index)
            width = ends[run[1] + 1] - ends[run[0]]
            if best is None or width > best[1]:
                best = (0.5 * (ends[run[0]] + ends[run[1] + 1]), width)
        else:
            run = None
    return best[0], best[1], int(fewest)


# TDC alone

def tdc_shifts():
    """Shift of each cycle's pulse against its start, in LSB."""
    return [(TDC_STEP_LSB * cycle) % PERIOD for cycle in range(TDC_CYCLES)]


def tdc_run(env, lsb):
    """Bank and TDC on one supply with a short pulse into the comparators in each start cycle."""
    vdd = env["vdd"]
    edges, pulses, reads, end = circuit_plan(lsb, tdc_shifts())
    lines = deck_head(env, "tdc as built, comparator stops over one ring period", TDC_LEVELS)
    lines += tdc_deck()
    lines += [f"vref_cm refcm 0 {VCM}", "rref_cm refcm vcm 1k", "cref_cm vcm 0 10p"]
    for node, level in REST_LEVELS.items():
        lines += [f"vref_{node} ref_{node} 0 {level}", f"rref_{node} ref_{node} {node} 1k", f"cref_{node} {node} 0 10p"]
    lines += ["iref vdd ibias 10u", "rref_out vdd ibias 10meg", "cwin vin 0 30f",
              "xbank vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd 0 bank"]
    lines += [f"cstopwire{bank} stop{bank} 0 {STOP_WIRE}" for bank in range(BANKS)]
    lines += pwl_lines("vinsrc", "vin", box_points(pulses), "50")
    lines += pwl_lines("startsrc", "start", logic_points(edges, 0, vdd, LOGIC_EDGE), "1k")
    lines.append("xload_start start vdd 0 logic_load")
    nodes = ["start"] + [f"xtdc.t{k}" for k in range(5)] + ["xtdc.q2"]
    for bank in range(BANKS):
        nodes += [f"stop{bank}", f"xtdc.xlb{bank}.clk"] + [name.format(b=bank) for name in OUTPUTS]
    waves = transient(env, "tdc", lines, nodes, end, 10e-12)
    return waves, [{"read": read} for read in reads[1:]]


def measure_tdc(env):
    """The Tdc of this corner from one run of the TDC alone, and the figures for the report."""
    vdd = env["vdd"]
    half = vdd / 2
    waves, cycles = tdc_run(env, ring_stage(dict(env, dir=env["dir"] / "pilot")))
    time = waves["time"]

    rises = crossings(time, waves["start"], half, "rise")[1:]
    falls_start = crossings(time, waves["start"], half, "fall")[1:]
    if len(rises) != TDC_CYCLES or len(falls_start) != TDC_CYCLES:
        raise BenchError(f"{TDC_CYCLES} start pulses planned after the warm-up, {len(rises)} simulated")
    t0_falls = crossings(time, waves["xtdc.t0"], half, "fall")
    q2_falls = crossings(time, waves["xtdc.q2"], half, "fall")
    taps = [waves[f"xtdc.t{k}"] for k in range(5)]

    bins, zeros, slopes = [], [], []
    for begin, end in zip(rises, falls_start):
        ring = t0_falls[(t0_falls > begin) & (t0_falls < end)]
        bins.append(steady_bins(time, taps, ring, half))
        zeros.append(count_zero(ring) - begin)
    bins = np.mean(bins, axis=0)
    lsb = float(np.sum(bins)) / PERIOD
    start_latency = float(np.mean(zeros))

    stops = [[] for _ in range(BANKS)]
    undecided = 0
    lost = 0
    clock_paths = [[] for _ in range(BANKS)]
    for cycle, (begin, end, record) in enumerate(zip(rises, falls_start, cycles)):
        for bank in range(BANKS):
            edge = crossings(time, waves[f"stop{bank}"], half, "rise")
            edge = edge[(edge > begin) & (edge < end)]
            clock = crossings(time, waves[f"xtdc.xlb{bank}.clk"], half, "rise")
            clock = clock[(clock > begin) & (clock < end)]
            if len(edge) != 1:
                raise BenchError(f"cycle {cycle}: stop{bank} rose {len(edge)} times, once planned")
            if len(clock) != 1:
                lost += 1
                continue
            clock_paths[bank].append(clock[0] - edge[0])
            code, unsure = read_code(time, waves, bank, record["read"], vdd)
            if unsure:
                undecided += 1
                continue
            try:
                ts = logic_code(code, clock[0], lsb, q2_falls[(q2_falls > begin) & (q2_falls < end)])
            except ValueError:
                lost += 1
                continue
            stops[bank].append((edge[0] - begin, ts))

    draft = Tdc(lsb, start_latency, (0.0,) * BANKS, tuple(bins))
    latencies, widths, misses = [], [], []
    for bank in range(BANKS):
        if not stops[bank]:
            raise BenchError(f"bank {bank}: no stop gave a decided code")
        x, ts = zip(*stops[bank])
        middle, width, miss = latency_range(draft, bank, x, ts)
        latencies.append(middle)
        widths.append(width)
        misses.append(miss)
    tdc = Tdc(lsb, start_latency, tuple(latencies), tuple(bins))

    figures = {
        "lsb_ps": lsb * 1e12,
        "start_latency_lsb": start_latency / lsb,
        "bin_spread_pct": (bins.max() - bins.min()) / lsb * 100,
        "latency_range_lsb": max(widths) / lsb,
        "tdc_undecided": undecided,
        "tdc_misfit_stops": sum(misses) + lost,
    }
    for bank in range(BANKS):
        figures[f"bank_latency{bank}_lsb"] = latencies[bank] / lsb
        figures[f"latency_range{bank}_lsb"] = widths[bank] / lsb
        figures[f"clock_path{bank}_lsb"] = float(np.mean(clock_paths[bank])) / lsb
    for index, width in enumerate(bins):
        figures[f"bin{index}_lsb"] = width / lsb
    (env["dir"] / "tdc.json").write_text(json.dumps(to_dict(tdc), indent=1) + "\n")
    with open(env["dir"] / "tdc_stops.csv", "w") as handle:
        handle.write("bank,x_s,ts\n")
        for bank in range(BANKS):
            handle.writelines(f"{bank},{x:.6e},{ts}\n" for x, ts in stops[bank])
    return tdc, figures


# whole circuit

def box_points(begins):
    points = [(0.0, 0.0)]
    for begin in begins:
        points += [(begin, 0.0), (begin + BOX_EDGE, BOX_AMPLITUDE), (begin + BOX_EDGE + BOX_WIDTH, BOX_AMPLITUDE),
                   (begin + 2 * BOX_EDGE + BOX_WIDTH, 0.0)]
    return points


def circuit_plan(lsb, shifts=None):
    """Start edges, pulse starts and the read time of each measurement, the warm-up first.

    shifts gives each measurement's pulse shift against its start in LSB,
    by default PULSE_STEP_LSB more each time.
    """
    if shifts is None:
        shifts = [PULSE_STEP_LSB * index for index in range(MEASUREMENTS)]
    edges, pulses, reads = [], [], []
    begin = FIRST_START
    for index in range(len(shifts) + 1):
        shift = (shifts[index - 1] if index else 0.0) * lsb
        high = shift + COMPARATOR_SPAN + (READ_STAGES + 1.0) * lsb
        edges += [(begin, 1), (begin + high, 0)]
        pulses.append(begin + shift)
        reads.append(begin + high - lsb)
        begin += high + LOW_TIME
    return edges, pulses, reads, begin


def circuit_run(env, lsb):
    vdd = env["vdd"]
    edges, pulses, reads, end = circuit_plan(lsb)
    lines = deck_head(env, "tdc latencies in the whole circuit, short pulses", FRONTEND_LEVELS)
    lines += supply_lines(False)
    lines += reference_lines()
    lines += pwl_lines("vinsrc", "vin", box_points(pulses), "50")
    lines += pwl_lines("startsrc", "start", logic_points(edges, 0, vdd, LOGIC_EDGE), "1k")
    lines += dut_lines()
    nodes = ["start", T0_NODE, Q2_NODE]
    for bank in range(BANKS):
        nodes += [STOP_NODE.format(b=bank), CLOCK_NODE.format(b=bank), D_NODES[bank]]
        nodes += [name.format(b=bank) for name in OUTPUTS]
    return transient(env, "circuit", lines, nodes, end, 50e-12), reads


def fall_time(time, wave, vdd, edge):
    """Fall time of d through D_FALL_SPAN, from its last upper crossing before the stop edge."""
    high = crossings(time, wave, D_FALL_SPAN[1] * vdd, "fall")
    low = crossings(time, wave, D_FALL_SPAN[0] * vdd, "fall")
    high = high[high < edge]
    if not len(high):
        raise BenchError(f"d did not fall before the stop edge at {edge:.4e} s")
    low = low[low > high[-1]]
    if not len(low):
        raise BenchError(f"d did not finish its fall after {high[-1]:.4e} s")
    return low[0] - high[-1]


def offsets(tdc, records, lsb):
    """Each bank's mean of ts + 0.5 - x / LSB in the circuit and in the model, over the same stops."""
    model = scaled(tdc, lsb)
    result = []
    for bank in range(BANKS):
        x = np.array([record["x"] for record in records if record["bank"] == bank])
        ts = np.array([record["ts"] for record in records if record["bank"] == bank])
        if not len(x):
            raise BenchError(f"bank {bank}: no decided stop in the whole circuit")
        result.append((float(np.mean(ts + 0.5 - x / lsb)), float(np.mean(stamps(model, x, bank) + 0.5 - x / lsb))))
    return result


def circuit_records(env, lsb):
    """Stop edges and stamps of the whole circuit's measurements, pulses placed for lsb.

    Returns the records, the run's own LSB and the count of undecided codes.
    """
    vdd = env["vdd"]
    half = vdd / 2
    waves, reads = circuit_run(env, lsb)
    time = waves["time"]
    rises = crossings(time, waves["start"], half, "rise")
    falls = crossings(time, waves["start"], half, "fall")
    if len(rises) != MEASUREMENTS + 1 or len(falls) != MEASUREMENTS + 1:
        raise BenchError(f"{MEASUREMENTS + 1} start pulses planned, {len(rises)} simulated")
    t0_falls = crossings(time, waves[T0_NODE], half, "fall")
    q2_falls = crossings(time, waves[Q2_NODE], half, "fall")

    periods = []
    for begin, end in zip(rises[1:], falls[1:]):
        ring = t0_falls[(t0_falls > begin) & (t0_falls < end)]
        periods += list(np.diff(ring[STEADY_FROM:]))
    if not periods:
        raise BenchError("the ring gave no steady period in the whole circuit")
    lsb = float(np.mean(periods)) / PERIOD

    records = []
    undecided = 0
    for index in range(1, MEASUREMENTS + 1):
        begin, end, read = rises[index], falls[index], reads[index]
        for bank in range(BANKS):
            node = STOP_NODE.format(b=bank)
            if level_at(time, waves[node], begin) > half:
                raise BenchError(f"measurement {index}: stop{bank} is still high when start rises")
            edge = crossings(time, waves[node], half, "rise")
            edge = edge[(edge > begin) & (edge < end)]
            clock = crossings(time, waves[CLOCK_NODE.format(b=bank)], half, "rise")
            clock = clock[(clock > begin) & (clock < end)]
            if len(edge) != 1 or len(clock) != 1:
                raise BenchError(f"measurement {index}: stop{bank} rose {len(edge)} times and clocked its bank "
                                 f"{len(clock)} times, once each planned")
            if clock[0] + READ_STAGES * lsb > read:
                raise BenchError(f"measurement {index}: stop{bank} came too late to read its code")
            code, unsure = read_code(time, waves, bank, read, vdd)
            if unsure:
                undecided += 1
                continue
            try:
                ts = logic_code(code, clock[0], lsb, q2_falls[(q2_falls > begin) & (q2_falls < end)])
            except ValueError as error:
                raise BenchError(f"measurement {index}, bank {bank}: {error}") from None
            fall = fall_time(time, waves[D_NODES[bank]], vdd, edge[0])
            records.append({"measurement": index, "bank": bank, "x": float(edge[0] - begin), "ts": int(ts),
                            "clock_path": float(clock[0] - edge[0]), "d_fall": float(fall)})
    (env["dir"] / "latency_stops.json").write_text(json.dumps({"lsb_s": lsb, "stops": records}, indent=1) + "\n")
    return records, lsb, undecided


def latency_figures(tdc, records, lsb, undecided):
    """Each bank's mean stamp offset in the circuit and in the model for the same stops, and the worst gap."""
    pairs = offsets(tdc, records, lsb)
    figures = {"latency_lsb_ps": lsb * 1e12}
    for bank, (circuit, model) in enumerate(pairs):
        figures[f"bank_offset{bank}_lsb"] = circuit
        figures[f"model_offset{bank}_lsb"] = model
        paths = [record["clock_path"] for record in records if record["bank"] == bank]
        figures[f"circuit_clock_path{bank}_lsb"] = float(np.mean(paths)) / lsb
        falls = [record["d_fall"] for record in records if record["bank"] == bank]
        figures[f"circuit_d_fall{bank}_lsb"] = float(np.mean(falls)) / lsb
    figures["latency_error_lsb"] = max(abs(circuit - model) for circuit, model in pairs)
    figures["latency_stops"] = len(records)
    figures["latency_undecided"] = undecided
    return figures
