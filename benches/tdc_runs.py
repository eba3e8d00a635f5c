"""TDC runs: the TDC as built at one corner, and the whole circuit's TDC measured the same way."""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.frontend import LEVELS as FRONTEND_LEVELS  # noqa: E402
from benches.frontend import REST_LEVELS, VCM, dut_lines, reference_lines, supply_lines  # noqa: E402
from benches.ring import OUTPUTS, counted_wraps, tdc_deck  # noqa: E402
from model.temtoa.decode import RING_PHASES, STAMP_OFFSET, stamp  # noqa: E402
from model.temtoa.measure import crossings, level_at  # noqa: E402
from model.temtoa.spice import (CONVERGED, LOGIC_EDGE, BenchError, deck_head, logic_points,  # noqa: E402
                                pwl_lines, transient)
from model.temtoa.tdc import Tdc, scaled, stamps, to_dict  # noqa: E402

BANKS = 3
PERIOD = RING_PHASES
# a bit read between these fractions of vdd is undecided
UNDECIDED = (0.2, 0.8)

# Each window fires the three comparators with a box pulse shifted by
# (PERIOD + 1) k / N LSB against its start, modulo a ring period, so the N
# windows' stops fall on N fractions of an LSB 1/N apart and cover one ring
# period. The model's run takes 20 windows, the whole circuit 40, and both
# run as decks of ten windows side by side, each deck after a warm-up window
# that clocks every latch once.
MODEL_WINDOWS = 20
CIRCUIT_WINDOWS = 40
WINDOWS_PER_DECK = 10
FIRST_START = 1e-9
# The pilot fires the comparators once, and the windows are placed from its
# box delays: the first stop comes FIRST_STOP_LSB after start, where the ring
# has run three periods, and start falls CLOCK_MARGIN_LSB after the last
# bank clock. The ring runs no longer than that, because it sets the time
# step.
FIRST_STOP_LSB = 34.0
CLOCK_MARGIN_LSB = 4.0
# The latches sample about 0.9 LSB after their clock, so a clock closer than
# this to the fall of start samples a ring that has stopped.
SAMPLED_LSB = 2.0
PILOT_HIGH = 3.5e-9
PILOT_LOW = 6.0e-9
# The next box waits until every comparator has fallen back, the 50 mV one
# slowest (about 3.3 ns after the box at tt, 50 mV below its threshold),
# and the next start until the latches have been read.
RECOVERY_MARGIN = 0.6e-9
READ_BEFORE = 50e-12
BOX_AMPLITUDE = 0.4
BOX_EDGE = 100e-12
BOX_WIDTH = 1.2e-9
STEADY_FROM = 2
# the bins' edges from a t0 fall: falling and rising taps in turn
RISING = np.arange(PERIOD) % 2 == 1
# largest shift of the rising tap edges that the sampling fit may take, in LSB
RISING_SHIFT_LIMIT = 0.3
# room given up to find the smallest shift that leaves it, in LSB
ROOM_SLACK_LSB = 1e-4
# print step; the tolerance sets the step while the ring runs, and idle spans take long steps
PRINT_STEP = 100e-12

MODEL_LEVELS = ["tdc.sp", "bank.sp", "slice.sp"]
# 80 um of wire from each comparator, as in the top level
STOP_WIRE = "10f"


@dataclass(frozen=True)
class Nodes:
    """Where a run keeps its ring, stops and bank clocks; the latch outputs are top-level nodes in both."""

    tdc: str
    stop: str

    def t(self, k):
        return f"{self.tdc}t{k}"

    def q2(self):
        return f"{self.tdc}q2"

    def clock(self, bank):
        return f"{self.tdc}xlb{bank}.clk"

    def stop_node(self, bank):
        return self.stop.format(b=bank)

    def saved(self):
        nodes = ["start"] + [self.t(k) for k in range(5)] + [self.q2()]
        for bank in range(BANKS):
            nodes += [self.stop_node(bank), self.clock(bank)] + [name.format(b=bank) for name in OUTPUTS]
        return nodes


MODEL_NODES = Nodes("xtdc.", "stop{b}")
CIRCUIT_NODES = Nodes("xdut.xtdc.", "xdut.stop{b}")


# window plan

def window_shifts(count):
    """Each window's pulse shift against its start, in LSB."""
    if math.gcd(PERIOD + 1, count) != 1:
        raise BenchError(f"{count} windows would put two stops on one fraction of an LSB")
    return [((PERIOD + 1) * k / count) % PERIOD for k in range(count)]


def deck_shifts(count, per_deck=None):
    """The shifts of count windows dealt out to decks of per_deck, each deck spread over the ring period."""
    per_deck = per_deck or WINDOWS_PER_DECK
    shifts = window_shifts(count)
    decks = -(-count // per_deck)
    return [shifts[deck::decks] for deck in range(decks)]


@dataclass(frozen=True)
class Pilot:
    """What one box tells the window plan: the steady LSB, each comparator's stop and fall after the box
    begins, and each bank's stop-to-clock path."""

    lsb: float
    stops: tuple
    falls: tuple
    clock_paths: tuple


def window_plan(pilot, shifts):
    """Start edges, box begins, read times and end of a deck, the warm-up window first."""
    lead = min(pilot.stops) - FIRST_STOP_LSB * pilot.lsb
    last_clock = max(stop + path for stop, path in zip(pilot.stops, pilot.clock_paths))
    edges, pulses, reads = [], [], []
    begin = FIRST_START + max(lead, 0.0)
    for shift in [0.0] + list(shifts):
        box = begin - lead + shift * pilot.lsb
        fall = box + last_clock + CLOCK_MARGIN_LSB * pilot.lsb
        edges += [(begin, 1), (fall, 0)]
        pulses.append(box)
        # The next start, and its box at any shift, come after this box's comparators have fallen.
        begin = max(box + max(pilot.falls) + RECOVERY_MARGIN + max(lead, 0.0), fall + 2 * READ_BEFORE)
        reads.append(begin - READ_BEFORE)
    return edges, pulses, reads, begin


def box_points(begins):
    points = [(0.0, 0.0)]
    for begin in begins:
        points += [(begin, 0.0), (begin + BOX_EDGE, BOX_AMPLITUDE), (begin + BOX_EDGE + BOX_WIDTH, BOX_AMPLITUDE),
                   (begin + 2 * BOX_EDGE + BOX_WIDTH, 0.0)]
    return points


# decks

def model_lines(env, pulses, edges):
    """Bank and TDC on one supply, as they sit in the whole circuit, the stops straight from the comparators."""
    lines = deck_head(env, "tdc as built, comparator stops over one ring period", MODEL_LEVELS)
    lines += tdc_deck()
    lines += [f"vref_cm refcm 0 {VCM}", "rref_cm refcm vcm 1k", "cref_cm vcm 0 10p"]
    for node, level in REST_LEVELS.items():
        lines += [f"vref_{node} ref_{node} 0 {level}", f"rref_{node} ref_{node} {node} 1k", f"cref_{node} {node} 0 10p"]
    lines += ["iref vdd ibias 10u", "rref_out vdd ibias 10meg", "cwin vin 0 30f",
              "xbank vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd 0 bank"]
    lines += [f"cstopwire{bank} stop{bank} 0 {STOP_WIRE}" for bank in range(BANKS)]
    lines += pwl_lines("vinsrc", "vin", box_points(pulses), "50")
    lines += pwl_lines("startsrc", "start", logic_points(edges, 0, env["vdd"], LOGIC_EDGE), "1k")
    lines.append("xload_start start vdd 0 logic_load")
    return lines


def circuit_lines(env, pulses, edges):
    """The whole circuit, separate supplies, decoupling and logic loads, without the logic."""
    lines = deck_head(env, "tdc latencies in the whole circuit, short pulses", FRONTEND_LEVELS)
    lines += supply_lines(False) + reference_lines()
    lines += pwl_lines("vinsrc", "vin", box_points(pulses), "50")
    lines += pwl_lines("startsrc", "start", logic_points(edges, 0, env["vdd"], LOGIC_EDGE), "1k")
    lines += dut_lines()
    return lines


# reading a run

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


def steady_bins(time, taps, falls, half):
    """Widths of the ten bins in each ring period from the third t0 fall on, ordered from a t0 fall.

    The bins' edges alternate between falling and rising taps, a falling one
    first, which the rising shift of the sampling relies on.
    """
    found = [(crossings(time, tap, half, way), way == "rise") for tap in taps for way in ("rise", "fall")]
    edges = np.concatenate([times for times, _ in found])
    rising = np.concatenate([np.full(len(times), rise) for times, rise in found])
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]
    periods = []
    for begin, end in zip(falls[STEADY_FROM:], falls[STEADY_FROM + 1:]):
        inside = (edges >= begin) & (edges < end)
        if np.count_nonzero(inside) != PERIOD:
            raise BenchError(f"found {np.count_nonzero(inside)} tap edges in the ring period from {begin:.4e} s")
        if not np.array_equal(rising[inside], RISING):
            raise BenchError(f"the tap edges of the ring period from {begin:.4e} s do not alternate from a fall")
        periods.append(np.diff(np.append(edges[inside], end)))
    if not periods:
        raise BenchError("no steady ring period to take the bins from")
    return periods


def count_zero(falls):
    """The count-0 t0 fall, from a line through the t0 falls of the third one on."""
    index = np.arange(STEADY_FROM, len(falls))
    if len(index) < 2:
        raise BenchError("too few t0 falls for the line back to count 0")
    slope, intercept = np.polyfit(index, np.asarray(falls)[STEADY_FROM:], 1)
    return intercept


def phase_at_stop(falls, stop, lsb):
    """The first t0 fall after a stop against the line through the steady falls before it, in LSB.

    None where fewer than two steady falls come before the stop.
    """
    falls = np.asarray(falls)
    index = np.arange(len(falls))
    before = (index >= STEADY_FROM) & (falls < stop)
    after = np.flatnonzero(falls >= stop)
    if np.count_nonzero(before) < 2 or not len(after):
        return None
    slope, intercept = np.polyfit(index[before], falls[before], 1)
    return float((falls[after[0]] - (slope * after[0] + intercept)) / lsb)


def read_windows(waves, reads, vdd, nodes, windows):
    """Each window's ring and each bank's stop, clock and stamp, from start rise; the warm-up is left out.

    A stop that does not clock its bank exactly once, or clocks it too late
    for the ring to be running at its sampling instant, fails the run; an
    undecided code is kept as a stop without a stamp.
    """
    half = vdd / 2
    time = waves["time"]
    rises = crossings(time, waves["start"], half, "rise")
    falls = crossings(time, waves["start"], half, "fall")
    if len(rises) != windows + 1 or len(falls) != windows + 1:
        raise BenchError(f"{windows + 1} start windows planned, {len(rises)} simulated")
    t0_falls = crossings(time, waves[nodes.t(0)], half, "fall")
    q2_falls = crossings(time, waves[nodes.q2()], half, "fall")
    taps = [waves[nodes.t(k)] for k in range(5)]

    result = []
    for index in range(1, windows + 1):
        begin, end, read = rises[index], falls[index], reads[index]
        ring = t0_falls[(t0_falls > begin) & (t0_falls < end)]
        periods = steady_bins(time, taps, ring, half)
        lsb = float(np.mean(np.sum(periods, axis=1))) / PERIOD
        window = {"begin": float(begin), "zero": float(count_zero(ring) - begin), "periods": periods,
                  "lsb": lsb, "banks": []}
        for bank in range(BANKS):
            stop_wave = waves[nodes.stop_node(bank)]
            if level_at(time, stop_wave, begin) > half:
                raise BenchError(f"window {index}: stop{bank} is still high when start rises")
            edge = crossings(time, stop_wave, half, "rise")
            edge = edge[(edge > begin) & (edge < end)]
            clock = crossings(time, waves[nodes.clock(bank)], half, "rise")
            clock = clock[(clock > begin) & (clock < read)]
            if len(edge) != 1 or len(clock) != 1:
                raise BenchError(f"window {index}: stop{bank} rose {len(edge)} times and clocked its bank "
                                 f"{len(clock)} times, once each planned")
            if clock[0] + SAMPLED_LSB * lsb > end:
                raise BenchError(f"window {index}: stop{bank} clocked its bank too late, after the ring stopped")
            code, unsure = read_code(time, waves, bank, read, vdd)
            record = {"x": float(edge[0] - begin), "clock": float(clock[0] - begin), "ts": None,
                      "phase": phase_at_stop(ring, clock[0], lsb)}
            if not unsure:
                try:
                    record["ts"] = int(logic_code(code, clock[0], lsb, q2_falls[(q2_falls > begin) & (q2_falls < end)]))
                except ValueError as error:
                    raise BenchError(f"window {index}, bank {bank}: {error}") from None
            window["banks"].append(record)
        result.append(window)
    return result


def box_pilot(env, method=CONVERGED):
    """The model's bank and TDC fired once, start rising with the box: the Pilot of this corner."""
    half = env["vdd"] / 2
    edges = [(FIRST_START, 1), (FIRST_START + PILOT_HIGH, 0)]
    lines = model_lines(env, [FIRST_START], edges)
    nodes = MODEL_NODES.saved()
    end = FIRST_START + PILOT_HIGH + PILOT_LOW
    waves = transient(dict(env, dir=env["dir"] / "pilot"), "pilot", lines, nodes, end, PRINT_STEP, method=method)
    time = waves["time"]
    begin = crossings(time, waves["start"], half, "rise")
    ring = crossings(time, waves[MODEL_NODES.t(0)], half, "fall")
    if len(begin) != 1:
        raise BenchError(f"pilot: start rose {len(begin)} times, once planned")
    ring = ring[(ring > begin[0]) & (ring < FIRST_START + PILOT_HIGH)]
    if len(ring) < STEADY_FROM + 2:
        raise BenchError("pilot: the ring gave too few periods for its LSB")
    lsb = float(np.mean(np.diff(ring[STEADY_FROM:]))) / PERIOD
    stops, falls, paths = [], [], []
    for bank in range(BANKS):
        rise = crossings(time, waves[MODEL_NODES.stop_node(bank)], half, "rise")
        fall = crossings(time, waves[MODEL_NODES.stop_node(bank)], half, "fall")
        clock = crossings(time, waves[MODEL_NODES.clock(bank)], half, "rise")
        if len(rise) != 1 or len(fall) != 1 or len(clock) != 1:
            raise BenchError(f"pilot: stop{bank} rose {len(rise)} and fell {len(fall)} times and clocked its bank "
                             f"{len(clock)} times, once each planned")
        stops.append(float(rise[0] - FIRST_START))
        falls.append(float(fall[0] - FIRST_START))
        paths.append(float(clock[0] - rise[0]))
    return Pilot(lsb, tuple(stops), tuple(falls), tuple(paths))


def run_decks(env, name, build, nodes, pilot, count, pool, method=CONVERGED):
    """The windows of count shifts, dealt out to decks that run side by side on the pool."""
    def one(number, shifts):
        edges, pulses, reads, end = window_plan(pilot, shifts)
        folder = dict(env, dir=env["dir"] / f"{name}{number}")
        waves = transient(folder, name, build(env, pulses, edges), nodes.saved(), end, PRINT_STEP, method=method)
        return read_windows(waves, reads, env["vdd"], nodes, len(shifts))

    futures = [pool.submit(one, number, shifts) for number, shifts in enumerate(deck_shifts(count))]
    return [window for future in futures for window in future.result()]


# the TDC from its windows

def sampling_fit(lsb, start_latency, bins, clocks, codes):
    """The clock-to-sample time a and the shift of the rising tap edges that leave every code the most room.

    Code k of a clock c holds where E_k + r_k <= c + a - start - turns period
    < E_k+1 + r_k+1, with E the bins' edges from the tap crossings and r_j the
    shift on rising edges (odd j). A linear program maximises the smallest
    room m over every code, and while m is negative the code furthest outside
    its bin is counted as a miss and left out, so the misses are at least the
    fewest that any sample leaves. Returns (a, shift, m, misses).
    """
    if not len(clocks):
        raise BenchError("no decided stop to fit the sampling aperture to")
    period = PERIOD * lsb
    bounds = np.concatenate(([0.0], np.cumsum(bins[:-1]), [period])) / lsb
    turns, inside = np.divmod(np.asarray(codes, np.int64) - STAMP_OFFSET, PERIOD)
    base = turns * PERIOD + (start_latency - np.asarray(clocks, float)) / lsb
    low, high = base + bounds[inside], base + bounds[inside + 1]
    rise_low, rise_high = RISING[inside].astype(float), np.append(RISING, False)[inside + 1].astype(float)

    # Codes that no sample can give are left out one at a time, the worst first.
    kept = np.ones(len(low), bool)
    while True:
        aperture, shift, room = _widest_room(low[kept], high[kept], rise_low[kept], rise_high[kept])
        if room >= 0 or np.count_nonzero(kept) <= 1:
            break
        outside = np.maximum(low + shift * rise_low - aperture, aperture - high - shift * rise_high)
        outside[~kept] = -np.inf
        kept[int(np.argmax(outside))] = False
    return aperture * lsb, shift * lsb, room * lsb, int(np.count_nonzero(~kept))


def _widest_room(low, high, rise_low, rise_high):
    """a, shift and m (LSB) with a - shift r_k - m >= low and a - shift r_k+1 + m <= high, m largest."""
    count = len(low)
    upper = np.vstack([np.column_stack([-np.ones(count), rise_low, np.ones(count)]),
                       np.column_stack([np.ones(count), -rise_high, np.ones(count)])])
    result = linprog([0.0, 0.0, -1.0], A_ub=upper, b_ub=np.concatenate([-low, high]),
                     bounds=[(None, None), (-RISING_SHIFT_LIMIT, RISING_SHIFT_LIMIT), (None, PERIOD)],
                     method="highs")
    if result.status != 0:
        raise BenchError(f"the sampling fit failed: {result.message}")
    room = result.x[2] - ROOM_SLACK_LSB

    # Many shifts can leave the same room, so take the smallest of them.
    upper = np.vstack([np.column_stack([-np.ones(count), rise_low, -rise_low]),
                       np.column_stack([np.ones(count), -rise_high, rise_high])])
    result = linprog([0.0, 1.0, 1.0], A_ub=upper, b_ub=np.concatenate([-low - room, high - room]),
                     bounds=[(None, None), (0, RISING_SHIFT_LIMIT), (0, RISING_SHIFT_LIMIT)], method="highs")
    if result.status != 0:
        raise BenchError(f"the sampling fit failed: {result.message}")
    aperture, up, down = result.x
    return aperture, up - down, room


@dataclass(frozen=True)
class Measured:
    """A TDC measured on its windows: the Tdc, each bank's clock path, the shared aperture, the room that
    the sampling fit left the codes, what did not fit, and the rising edges' shift."""

    tdc: Tdc
    clock_paths: tuple
    aperture_s: float
    room_s: float
    undecided: int
    misses: int
    windows: list
    rising_shift_s: float = 0.0


def measure(windows):
    """The TDC of a run's windows: LSB and bins of the steady ring, start latency, and each bank's
    latency as its mean stop-to-clock path plus one sampling aperture fitted on the codes of all banks.

    Each stop's own clock crossing enters the aperture's fit, so the fit sees
    no spread of the clock path.
    """
    periods = np.concatenate([window["periods"] for window in windows])
    bins = np.mean(periods, axis=0)
    lsb = float(np.sum(bins)) / PERIOD
    start_latency = float(np.mean([window["zero"] for window in windows]))

    paths = []
    for bank in range(BANKS):
        paths.append(float(np.mean([window["banks"][bank]["clock"] - window["banks"][bank]["x"]
                                    for window in windows])))
    decided = [record for window in windows for record in window["banks"] if record["ts"] is not None]
    undecided = sum(record["ts"] is None for window in windows for record in window["banks"])
    aperture, shift, room, misses = sampling_fit(lsb, start_latency, bins, [record["clock"] for record in decided],
                                                 [record["ts"] for record in decided])
    # The latches take a rising tap later than a falling one by the shift, which moves each bin's rising edge.
    sampled = bins + shift * (np.roll(RISING, -1).astype(float) - RISING.astype(float))
    tdc = Tdc(lsb, start_latency, tuple(path + aperture for path in paths), tuple(sampled))
    return Measured(tdc, tuple(paths), aperture, room, undecided, misses, windows, shift)


def measure_model(env, pilot, pool, windows=MODEL_WINDOWS):
    """The model's TDC from the bank and the TDC on one supply, and its figures for the report."""
    measured = measure(run_decks(env, "tdc", model_lines, MODEL_NODES, pilot, windows, pool))
    tdc = measured.tdc
    (env["dir"] / "tdc.json").write_text(json.dumps(to_dict(tdc), indent=1) + "\n")
    write_stops(env["dir"] / "tdc_stops.csv", measured.windows)
    bins = np.asarray(tdc.bins_s)
    figures = {
        "lsb_ps": tdc.lsb_s * 1e12,
        "start_latency_lsb": tdc.start_latency_s / tdc.lsb_s,
        "bin_spread_pct": (bins.max() - bins.min()) / tdc.lsb_s * 100,
        "aperture_lsb": measured.aperture_s / tdc.lsb_s,
        "rising_shift_lsb": measured.rising_shift_s / tdc.lsb_s,
        "sampling_room_lsb": measured.room_s / tdc.lsb_s,
        "tdc_undecided": measured.undecided,
        "tdc_misfit_stops": measured.undecided + measured.misses,
    }
    for bank in range(BANKS):
        figures[f"bank_latency{bank}_lsb"] = tdc.bank_latency_s[bank] / tdc.lsb_s
        figures[f"clock_path{bank}_lsb"] = measured.clock_paths[bank] / tdc.lsb_s
    for index, width in enumerate(bins):
        figures[f"bin{index}_lsb"] = width / tdc.lsb_s
    return measured, figures


def measure_circuit(env, pilot, pool, windows=CIRCUIT_WINDOWS):
    """The whole circuit's TDC measured as the model's is, over windows start phases."""
    measured = measure(run_decks(env, "circuit", circuit_lines, CIRCUIT_NODES, pilot, windows, pool))
    write_stops(env["dir"] / "circuit_stops.csv", measured.windows)
    return measured


def write_stops(path, windows):
    with open(path, "w") as handle:
        handle.write("window,bank,x_s,clock_s,phase_lsb,ts,lsb_s\n")
        for number, window in enumerate(windows):
            for bank, record in enumerate(window["banks"]):
                ts = "" if record["ts"] is None else record["ts"]
                phase = "" if record["phase"] is None else f"{record['phase']:.5f}"
                handle.write(f"{number},{bank},{record['x']:.6e},{record['clock']:.6e},{phase},{ts},"
                             f"{window['lsb']:.6e}\n")


# model against the whole circuit

def model_clock_paths(model):
    """The clock path that the model carries for each bank: its latency less the shared aperture."""
    return [latency - model.aperture_s for latency in model.tdc.bank_latency_s]


def stops_of(measured, bank):
    records = [window["banks"][bank] for window in measured.windows]
    decided = [record for record in records if record["ts"] is not None]
    return np.array([record["x"] for record in decided]), np.array([record["ts"] for record in decided])


def clock_path_errors(model, circuit):
    """Each bank's clock path as the model carries it against the whole circuit's, in LSB of each run."""
    return [abs(path / model.tdc.lsb_s - circuit_path / circuit.tdc.lsb_s)
            for path, circuit_path in zip(model_clock_paths(model), circuit.clock_paths)]


def comparison(model, circuit):
    """Figures of the model's TDC against the whole circuit's, every one in LSB of its own run."""
    lsb = circuit.tdc.lsb_s
    sent = scaled(model.tdc, lsb)
    figures = {"circuit_lsb_ps": lsb * 1e12, "circuit_aperture_lsb": circuit.aperture_s / lsb,
               "circuit_rising_shift_lsb": circuit.rising_shift_s / lsb,
               "circuit_sampling_room_lsb": circuit.room_s / lsb,
               "circuit_start_latency_lsb": circuit.tdc.start_latency_s / lsb,
               "circuit_undecided": circuit.undecided, "circuit_misfit_stops": circuit.undecided + circuit.misses}
    differences, offsets = [], []
    for bank in range(BANKS):
        circuit_path = circuit.clock_paths[bank] / lsb
        x, ts = stops_of(circuit, bank)
        if not len(x):
            raise BenchError(f"bank {bank}: no decided stop in the whole circuit")
        predicted = stamps(sent, x, bank)
        differences.append(float(np.mean(np.abs(ts - predicted))))
        circuit_offset = float(np.mean(ts + 0.5 - x / lsb))
        model_offset = float(np.mean(predicted + 0.5 - x / lsb))
        offsets.append(abs(circuit_offset - model_offset))
        figures[f"circuit_clock_path{bank}_lsb"] = circuit_path
        figures[f"circuit_latency{bank}_lsb"] = circuit.tdc.bank_latency_s[bank] / lsb
        figures[f"stamp_difference{bank}_lsb"] = differences[-1]
        figures[f"bank_offset{bank}_lsb"] = circuit_offset
        figures[f"model_offset{bank}_lsb"] = model_offset
    phases = [record["phase"] for window in circuit.windows for record in window["banks"]
              if record["phase"] is not None]
    figures["circuit_phase_at_stop_lsb"] = float(np.max(np.abs(phases))) if phases else math.nan
    figures["clock_path_error_lsb"] = max(clock_path_errors(model, circuit))
    figures["stamp_difference_lsb"] = max(differences)
    figures["latency_error_lsb"] = max(offsets)
    figures["latency_phases"] = len(circuit.windows)
    return figures


def measure_both(env, pool, windows=(MODEL_WINDOWS, CIRCUIT_WINDOWS)):
    """The pilot, then the model's TDC and the whole circuit's over windows (model, circuit) start phases,
    their decks side by side on the pool."""
    pilot = box_pilot(env)
    with ThreadPoolExecutor(max_workers=1) as lead:
        model_run = lead.submit(measure_model, env, pilot, pool, windows[0])
        circuit = measure_circuit(env, pilot, pool, windows[1])
        model, figures = model_run.result()
    figures["pilot_lsb_ps"] = pilot.lsb * 1e12
    figures.update(comparison(model, circuit))
    return model, circuit, figures
