"""The codes file of one pulse: a timestamp per comparator, with the LSB and the comparator edge."""

import csv
import json
import math
from pathlib import Path

THRESHOLDS_MV = (50, 100, 150)
COLUMNS = ("threshold_mv", "ts_lsb", "lsb_ps", "edge_ns")
PULSE_KEYS = ("a", "b", "begin_s", "start_crossing_s", "ttoa_s")


class CodesError(ValueError):
    pass


def write_codes(path, rows):
    """Write rows of (threshold_mv, ts_lsb, lsb_ps, edge_ns), one for each comparator."""
    rows = sorted((_checked(row, f"row {row!r}") for row in rows), key=lambda row: row[0])
    _complete([row[0] for row in rows], path)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for threshold, ts, lsb, edge in rows:
            writer.writerow([threshold, ts, f"{lsb:.4f}", f"{edge:.6f}"])


def read_codes(path):
    """Rows of the codes file as a mapping of threshold_mv to (ts_lsb, lsb_ps, edge_ns)."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"codes file {path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(field.strip() for field in lines[0]) != COLUMNS:
        raise CodesError(f"{path}: the header must be {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise CodesError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = (int(fields[0]), int(fields[1]), float(fields[2]), float(fields[3]))
        except ValueError:
            raise CodesError(f"{path}:{number}: garbled row {fields}") from None
        rows.append(_checked(row, f"{path}:{number}"))
    _complete([row[0] for row in rows], path)
    return {row[0]: row[1:] for row in rows}


def _checked(row, where):
    threshold, ts, lsb, edge = row
    if threshold not in THRESHOLDS_MV:
        raise CodesError(f"{where}: no comparator at {threshold} mV")
    if isinstance(ts, bool) or not isinstance(ts, int) or ts < 0:
        raise CodesError(f"{where}: timestamp {ts!r} is not a count")
    if not (math.isfinite(lsb) and lsb > 0):
        raise CodesError(f"{where}: LSB {lsb!r} is not a positive time")
    if not math.isfinite(edge):
        raise CodesError(f"{where}: edge {edge!r} is not a time")
    return int(threshold), ts, float(lsb), float(edge)


def _complete(thresholds, where):
    for threshold in THRESHOLDS_MV:
        count = thresholds.count(threshold)
        if count == 0:
            raise CodesError(f"{where}: the {threshold} mV comparator is missing")
        if count > 1:
            raise CodesError(f"{where}: the {threshold} mV comparator appears {count} times")


# pulse file
#
# ttoa_s is the pulse's begin at the vin source less the start crossing, the
# arrival time in the frame of the codes' edge_ns.

def write_pulse(path, a, b, begin, start_crossing):
    values = {"a": a, "b": b, "begin_s": begin, "start_crossing_s": start_crossing,
              "ttoa_s": begin - start_crossing}
    for key, value in values.items():
        if not math.isfinite(value):
            raise CodesError(f"pulse {key} {value!r} is not a number")
    Path(path).write_text(json.dumps(values, indent=2) + "\n")


def read_pulse(path):
    """The pulse file as a mapping of PULSE_KEYS to floats."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"pulse file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CodesError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise CodesError(f"{path}: not a mapping")
    pulse = {}
    for key in PULSE_KEYS:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CodesError(f"{path}: {key} is missing or not a number")
        pulse[key] = float(value)
    if not (pulse["a"] > 0 and pulse["b"] > 0):
        raise CodesError(f"{path}: A and B must be positive")
    if abs(pulse["begin_s"] - pulse["start_crossing_s"] - pulse["ttoa_s"]) > 1e-15:
        raise CodesError(f"{path}: ttoa_s is not begin_s less start_crossing_s")
    return pulse
