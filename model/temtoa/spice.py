"""Deck writing, ngspice runs and measure reading for the command benches."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .codes import THRESHOLDS_MV
from .measure import MeasureError, crossings, edges_within, read_waveforms, stage_delay

ROOT = Path(__file__).resolve().parents[2]
TIMEOUT = 3600
# largest deviation of a PWL pulse from its exponential, V
PWL_ERROR = 1e-5

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

# Rise and fall time of the benches' start, stop and rst_n drivers.
LOGIC_EDGE = 50e-12


@dataclass(frozen=True)
class Step:
    """Integration method and truncation-error tolerance of a transient, and a step limit where tmax is given."""

    method: str = "gear"
    trtol: float = 7.0
    tmax: float = None

    def __str__(self):
        return f"{self.method}, trtol {self.trtol:g}" + ("" if self.tmax is None else f", {self.tmax * 1e12:g} ps")

    def lines(self):
        # The deck's own options follow the header's, so they win.
        return [f".option method={self.method} trtol={self.trtol:g}"]

    def control(self):
        # With an XSPICE device in the deck ngspice sets trtol to 1 unless xtrtol is given.
        return [f"set xtrtol={self.trtol:g}"]


# At trtol 7 the ring runs 0.5 to 1 % slow and speeds up by up to 0.2 LSB of
# phase whenever a pulse's breakpoints shorten the step, so every deck that
# measures the TDC model or checks it against the whole circuit runs with the
# trapezoidal rule at this tolerance. Halving it moved the ring's phase at a
# stop and each bank's clock path by less than 0.01 LSB (design notes,
# Converged ring).
CONVERGED = Step("trap", 1.0)
NATURAL = Step()

# One kit inverter a pin stands for the logic's input.
LOGIC_LOAD = """
.subckt logic_load a vdd vss
xi y a vdd vss sg13g2_inv_1
.ends logic_load
"""

# ngspice prints these when its operating point falls back to a transient one
STEPPING_WARNINGS = {"Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                     "Warning: source stepping failed"}
FAILURES = ("failed", "Error", "error:", "Timestep too small", "singular", "mismatched", "aborted")

_MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)


class BenchError(Exception):
    pass


def environment():
    """What signoff hands a command bench: header, netlist, run folder, supply and corner."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    except KeyError as missing:
        raise BenchError(f"missing environment variable {missing}") from None
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def deck_head(env, title, levels):
    """Title, models, cells, the kit's standard cells, the levels above the cells and the logic load."""
    cells = f"{pdk_root()}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [title, f".include {env['header']}", f".include {env['netlist']}", f".include {cells}"]
    lines += [f".include {ROOT / 'circuits' / level}" for level in levels]
    lines.append(LOGIC_LOAD)
    return lines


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


def crossing_time(pulse, level, base=0.0):
    """Time after the pulse begins at which base + (A - base)(1 - exp(-2πBt)) reaches level."""
    return -math.log(1 - (level - base) / (pulse["a"] - base)) / (2 * math.pi * pulse["b"])


def exponential_points(pulse, begin, end, base=0.0):
    """base + (A - base)(1 - exp(-2πB(t - begin))) up to end, in steps short enough for the curvature."""
    omega = 2 * math.pi * pulse["b"]
    swing = pulse["a"] - base
    points = [(begin, base)]
    span = end - begin
    t = 0.0
    while t < span:
        curvature = swing * omega ** 2 * math.exp(-omega * t)
        step = min(500e-12, max(5e-12, math.sqrt(8 * PWL_ERROR / curvature)))
        t = min(t + step, span)
        points.append((begin + t, base + swing * (1 - math.exp(-omega * t))))
    return points


def pwl_lines(name, node, points, resistance):
    """A PWL source from (time, volts) points behind a series resistance."""
    body = [f"{t:.6e} {v:.6f}" for t, v in points]
    lines = [f"v{name} {name}_src 0 pwl("]
    for k in range(0, len(body), 8):
        lines.append("+ " + " ".join(body[k:k + 8]))
    lines.append("+ )")
    lines.append(f"r{name} {name}_src {node} {resistance}")
    return lines


def logic_points(edges, initial, vdd, edge_time):
    """PWL points of a logic level with linear edges; edges are (time, level) pairs."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in edges:
        if time <= points[-1][0]:
            raise BenchError(f"logic edge at {time:.4e} s comes before the last one")
        points += [(time, level * vdd), (time + edge_time, new * vdd)]
        level = new
    return points


def run_deck(env, name, lines, transient_op=False, timeout=TIMEOUT, stepping=False):
    """Write and run one deck in the run folder; returns ngspice's output.

    With transient_op, a failed operating point that ngspice replaced by a
    transient one is accepted, for decks whose start-up sets every latch.
    With stepping, a failed gmin or source stepping that a later stepping
    completed is accepted, for DC sweeps through a comparator's trip point.
    """
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = workdir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    reported = text.splitlines()
    if transient_op and "Transient op finished successfully" in text:
        reported = [line for line in reported if line.strip() not in STEPPING_WARNINGS]
    if stepping and ("True gmin stepping completed" in text or "Source stepping completed" in text):
        reported = [line for line in reported if line.strip() not in STEPPING_WARNINGS]
    for bad in FAILURES:
        for line in reported:
            if bad in line:
                raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {log}")
    return text


def tdc_outputs(banks=3):
    """The TDC's outputs to the logic after start, stops and wrap: each bank's hit, fine, count and late bits."""
    ports = ["wrap"]
    for bank in range(banks):
        ports += [f"hit{bank}"] + [f"f{bank}{k}" for k in range(5)]
        ports += [f"c{bank}{k}" for k in range(3)] + [f"l{bank}{k}" for k in range(3)]
    return ports


def calibration_off(vss_node, banks=3):
    """cal, ref_clk and each bank's ref_en held low, the logic's levels outside cal mode."""
    return " ".join([vss_node] * (2 + banks))


def tdc_lines(vdd_node, vss_node, banks=3):
    """The TDC alone with a logic load on each output; start and stop0.. are left to the deck."""
    outputs = tdc_outputs(banks)
    stops = " ".join(f"stop{b}" for b in range(banks))
    lines = [f"xtdc start {stops} {calibration_off(vss_node, banks)} {' '.join(outputs)} {vdd_node} {vss_node} tdc"]
    lines += [f"xload_{port} {port} {vdd_node} {vss_node} logic_load" for port in outputs]
    return lines


def transient(env, name, lines, nodes, stop_time, step, tmax=None, control=(), method=None):
    """Run a transient to stop_time and return the named node voltages by name, with "time".

    The deck's start-up must set every latch (start held low from time zero),
    because an operating point that ngspice replaced by a transient one is accepted.
    control holds lines for the .control section before the run. method, a
    Step, sets the integration method and step limit in place of tmax.
    """
    options = []
    if method is not None:
        tmax = method.tmax
        options = method.lines()
        control = tuple(method.control()) + tuple(control)
    tran = f".tran {step:.3e} {stop_time:.6e}" + ("" if tmax is None else f" 0 {tmax:.3e}")
    saved = " ".join(f"v({node})" for node in nodes)
    lines = lines + options + [tran, f".save {saved}", ".control", *control, "set wr_singlescale", "set wr_vecnames", "run",
                     f"wrdata {name}.txt {saved}", ".endc"]
    run_deck(env, name, lines, transient_op=True)
    try:
        waves = read_waveforms(env["dir"] / f"{name}.txt")
    except MeasureError as error:
        raise BenchError(str(error)) from None
    missing = [node for node in ["time"] + nodes if node.lower() not in waves]
    if missing:
        raise BenchError(f"{name}: the waveform file lacks {missing}")
    end = waves["time"][-1]
    if end < stop_time * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {end:.4e} s of {stop_time:.4e} s")
    return {node: waves[node.lower()] for node in ["time"] + nodes}


def ring_stage(env, start=1e-9, span=3e-9):
    """Ring stage at this corner, from the TDC alone with its stops held low, started once."""
    vdd = env["vdd"]
    lines = deck_head(env, "ring stage", ["tdc.sp"])
    lines.append("vsupplyd vddd 0 {vdd}")
    lines += pwl_lines("startsrc", "start", logic_points([(start, 1)], 0, vdd, LOGIC_EDGE), "1k")
    lines += [f"rstop{bank} stop{bank} 0 1k" for bank in range(3)]
    lines += tdc_lines("vddd", "0", 3)
    waves = transient(env, "pilot", lines, ["xtdc.t0"], start + span, 50e-12)
    falls = crossings(waves["time"], waves["xtdc.t0"], vdd / 2, "fall")
    return stage_delay(edges_within(falls, start, math.inf))


def measures(text):
    """Every "name = number" line that ngspice printed, by lower-case name."""
    return {match.group(1).lower(): float(match.group(2)) for match in _MEASURE.finditer(text)}


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"measure {name} is missing")
    return values[name]
