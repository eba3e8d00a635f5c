"""Edge and delay extraction, and the timestamp error of the frontend bench."""

import math
import re
from pathlib import Path

import numpy as np

RING_PHASES = 10
MISSING_ERROR_LSB = 1000.0
PICOSECOND = 1e-12


class MeasureError(ValueError):
    pass


# waveforms

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by node name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} holds no waveform")
    names = [_node_name(name) for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"waveform file {path} repeats a column: {names}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"waveform file {path} runs backwards in time")
    return {name: data[:, k] for k, name in enumerate(names)}


def _node_name(name):
    match = re.fullmatch(r"v\((.+)\)", name, re.I)
    return (match.group(1) if match else name).lower()


def crossings(time, value, level, direction):
    """Times at which value crosses level in one direction ("rise" or "fall"), interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be vectors of one length")
    before, after = value[:-1], value[1:]
    if direction == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = before[index], after[index]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def first_after(edges, begin, end=math.inf):
    """The first edge in the window (begin, end], or None."""
    for edge in edges:
        if begin < edge <= end:
            return float(edge)
    return None


def edges_within(edges, begin, end):
    return [float(edge) for edge in edges if begin < edge <= end]


def level_at(time, value, at):
    return float(np.interp(at, time, value))


def stage_delay(t0_falls):
    """Mean ring stage delay from successive falling edges of one tap, one period being ten stages."""
    if len(t0_falls) < 3:
        raise MeasureError(f"{len(t0_falls)} tap edges are too few for a ring period")
    periods = np.diff(np.asarray(t0_falls, dtype=float))
    if np.any(periods <= 0):
        raise MeasureError("tap edges are not in time order")
    return float(np.mean(periods)) / RING_PHASES


# timestamp error

def stamp_error(ts, t_zero, t_sample, lsb):
    """Error in LSB of a stamp that counts whole stages from t_zero to the bank's sampling edge."""
    if isinstance(ts, bool) or not isinstance(ts, int) or ts < 0:
        raise MeasureError(f"a stamp is a count, not {ts!r}")
    if not lsb > 0:
        raise MeasureError(f"LSB must be positive, not {lsb!r}")
    reference = (t_sample - t_zero) / lsb
    return ts + 0.5 - reference


def worst(errors):
    """Key and value of the error with the largest magnitude, from a mapping of key to error."""
    if not errors:
        raise MeasureError("no errors to pick the worst from")
    for key, value in errors.items():
        if not math.isfinite(value):
            raise MeasureError(f"error of {key} is not finite")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


# stamp log

_START = re.compile(r"start (\d+)")
_STOP = re.compile(r"stop (\d+)")
_STAMP = re.compile(r"stamp ([0-2]) (\d+) (\d+) ([01]{11})")


def read_stamps(path):
    """Measurements from the logic's stamps.log: start and stop times, and each bank's stamp, time and code."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"stamp log {path} is missing")
    measurements = []
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := _START.fullmatch(line):
            if current is not None:
                raise MeasureError(f"{path}:{number}: start before the last measurement stopped")
            current = {"start": int(match.group(1)) * PICOSECOND, "stop": None, "stamps": {}}
            measurements.append(current)
        elif match := _STOP.fullmatch(line):
            if current is None:
                raise MeasureError(f"{path}:{number}: stop without a start")
            current["stop"] = int(match.group(1)) * PICOSECOND
            current = None
        elif match := _STAMP.fullmatch(line):
            bank = int(match.group(1))
            if current is None:
                raise MeasureError(f"{path}:{number}: stamp outside a measurement")
            if bank in current["stamps"]:
                raise MeasureError(f"{path}:{number}: second stamp of bank {bank} in one measurement")
            current["stamps"][bank] = (int(match.group(2)), int(match.group(3)) * PICOSECOND, match.group(4))
        else:
            raise MeasureError(f"{path}:{number}: unparsed line '{line}'")
    return measurements


def split_code(code):
    """Taps t0..t4, q and q_late, each [q2, q1, q0], from the logged bank code (t4 first)."""
    if not re.fullmatch(r"[01]{11}", code):
        raise MeasureError(f"bank code {code!r} is not 11 bits")
    bits = [int(bit) for bit in code]
    return bits[4::-1], bits[5:8], bits[8:11]
