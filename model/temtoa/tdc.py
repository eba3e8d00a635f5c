"""The TDC as built: its LSB, start and bank latencies and the widths of its ten bins."""

import math
from dataclasses import dataclass

import numpy as np

from .decode import RING_PHASES, STAMP_OFFSET

BANKS = 3
# bins must add up to one ring period to this fraction
PERIOD_TOLERANCE = 1e-3
KEYS = ("lsb_s", "start_latency_s", "bank_latency_s", "bins_s", "stamp_offset")


@dataclass(frozen=True)
class Tdc:
    """Times in seconds, all counted from the start crossing.

    The ring's count 0 begins at the steady-state t0 fall start_latency_s after
    the start crossing, and bank b samples bank_latency_s[b] after its stop
    crossing. Bin j spans bins_s[j], the first beginning at a t0 fall.
    """

    lsb_s: float
    start_latency_s: float
    bank_latency_s: tuple
    bins_s: tuple
    stamp_offset: int = STAMP_OFFSET

    def __post_init__(self):
        for key in ("bank_latency_s", "bins_s"):
            value = getattr(self, key)
            if not isinstance(value, (tuple, list, np.ndarray)):
                raise ValueError(f"{key} must be a list of times, not {value!r}")
            object.__setattr__(self, key, tuple(float(t) if isinstance(t, np.floating) else t for t in value))
        _check(self)


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, not {value!r}")
    return float(value)


def _check(tdc):
    lsb = _finite(tdc.lsb_s, "lsb_s")
    if lsb <= 0:
        raise ValueError(f"lsb_s must be positive, not {lsb!r}")
    _finite(tdc.start_latency_s, "start_latency_s")
    if len(tdc.bank_latency_s) != BANKS:
        raise ValueError(f"bank_latency_s needs {BANKS} latencies, got {len(tdc.bank_latency_s)}")
    for bank, latency in enumerate(tdc.bank_latency_s):
        _finite(latency, f"bank_latency_s[{bank}]")
    if len(tdc.bins_s) != RING_PHASES:
        raise ValueError(f"bins_s needs {RING_PHASES} widths, got {len(tdc.bins_s)}")
    for index, width in enumerate(tdc.bins_s):
        if _finite(width, f"bins_s[{index}]") <= 0:
            raise ValueError(f"bins_s[{index}] must be positive, not {width!r}")
    period = RING_PHASES * lsb
    if abs(sum(tdc.bins_s) - period) > PERIOD_TOLERANCE * period:
        raise ValueError(f"the bins add up to {sum(tdc.bins_s):.6e} s, "
                         f"not the ring period of {period:.6e} s")
    offset = tdc.stamp_offset
    if isinstance(offset, bool) or not isinstance(offset, (int, np.integer)):
        raise ValueError(f"stamp_offset must be a whole number, not {offset!r}")


def _edges(tdc):
    """Bin boundaries E_0 = 0 .. E_9 within one period, and the period."""
    period = RING_PHASES * tdc.lsb_s
    edges = np.concatenate(([0.0], np.cumsum(tdc.bins_s[:-1])))
    return edges, period


def _latency(tdc, bank):
    return np.asarray(tdc.bank_latency_s, float)[np.asarray(bank)]


def stamps(tdc, x, bank):
    """Codes ts of stop times x (s, from the start crossing) on one bank, or banks broadcast with x."""
    edges, period = _edges(tdc)
    u = np.asarray(x, float) + _latency(tdc, bank) - tdc.start_latency_s
    turns = np.floor(u / period)
    rest = u - turns * period

    # u just below a whole period can round to rest = period, which counts as the last bin
    inside = np.searchsorted(edges, rest, side="right") - 1
    inside = np.clip(inside, 0, RING_PHASES - 1)
    return (tdc.stamp_offset + RING_PHASES * turns + inside).astype(np.int64)


def centres(tdc, ts, bank, lsb=None):
    """Centre of each code's bin as a stop time from the start crossing.

    With lsb given, every time of tdc is first scaled to that LSB.
    """
    if lsb is not None:
        tdc = scaled(tdc, lsb)
    edges, period = _edges(tdc)
    bounds = np.append(edges, period)
    k = np.asarray(ts, np.int64) - tdc.stamp_offset
    turns, inside = np.divmod(k, RING_PHASES)
    middle = 0.5 * (bounds[inside] + bounds[inside + 1])
    return turns * period + middle - _latency(tdc, bank) + tdc.start_latency_s


def ideal(lsb, latencies, stamp_offset=0):
    """Ten equal bins from the start crossing, with the given bank latencies, for fits that carry no TDC."""
    return Tdc(lsb, 0.0, tuple(float(value) for value in latencies), (lsb,) * RING_PHASES, stamp_offset)


def scaled(tdc, lsb):
    """The same TDC with every time scaled to the LSB lsb."""
    lsb = _finite(lsb, "lsb")
    if lsb <= 0:
        raise ValueError(f"lsb must be positive, not {lsb!r}")
    factor = lsb / tdc.lsb_s
    return Tdc(lsb, tdc.start_latency_s * factor, tuple(t * factor for t in tdc.bank_latency_s),
               tuple(t * factor for t in tdc.bins_s), tdc.stamp_offset)


def to_dict(tdc):
    return {"lsb_s": float(tdc.lsb_s), "start_latency_s": float(tdc.start_latency_s),
            "bank_latency_s": [float(t) for t in tdc.bank_latency_s], "bins_s": [float(t) for t in tdc.bins_s],
            "stamp_offset": int(tdc.stamp_offset)}


def from_dict(data, where):
    """The Tdc of a to_dict() object; where names the source in the error messages."""
    if not isinstance(data, dict):
        raise ValueError(f"{where}: the TDC must be an object, not {type(data).__name__}")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ValueError(f"{where}: the TDC lacks {', '.join(missing)}")
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise ValueError(f"{where}: the TDC has unknown keys {', '.join(unknown)}")
    for key in ("bank_latency_s", "bins_s"):
        if not isinstance(data[key], list):
            raise ValueError(f"{where}: {key} must be a list")
    try:
        return Tdc(data["lsb_s"], data["start_latency_s"], tuple(data["bank_latency_s"]), tuple(data["bins_s"]),
                   data["stamp_offset"])
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None
