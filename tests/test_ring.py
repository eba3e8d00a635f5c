import importlib.util
from pathlib import Path

import pytest

from model.temtoa.decode import COUNT_DELAY, bin_to_gray, codes_at, gray_to_bin, uses_late

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring.py"


@pytest.fixture(scope="module")
def ring():
    spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(s, fraction=0.5, delay=COUNT_DELAY):
    taps, q, q_late, _ = codes_at(s, delay)
    return {"t_lsb": s + fraction, "taps": taps, "q": q, "q_late": q_late, "hit": 1}


def sweep(first, last):
    return [record(s) for s in range(first, last)]


# ideal codes

def test_raw_phase_of_every_phase(ring):
    for s in range(10):
        assert ring.raw_phase(record(s)["taps"]) == s


def test_ideal_sweep_is_clean(ring):
    records = sweep(COUNT_DELAY, 3 * ring.COUNTER_PERIOD)
    assert ring.phase_errors(records) == 0
    assert ring.qlate_errors(records, COUNT_DELAY) == 0
    assert ring.count_errors(records) == 0


# planted faults

def test_phase_two_stages_off(ring):
    good = record(23)
    bad = dict(good, taps=record(25)["taps"])
    assert ring.phase_errors([good, bad]) == 1


def test_one_stage_latency_is_tolerated(ring):
    late = dict(record(23), taps=record(24)["taps"])
    assert ring.phase_errors([late]) == 0


def test_stale_late_count(ring):
    # a phase where q_late must already hold the next count
    s = next(s for s in range(10, 30) if (s % 10 + 1 - COUNT_DELAY) % 10 in (7, 8))
    good = record(s)
    assert gray_to_bin(good["q_late"]) == (gray_to_bin(good["q"]) + 1) % 8
    stale = dict(good, q_late=good["q"])
    assert ring.qlate_errors([good], COUNT_DELAY) == 0
    assert ring.qlate_errors([stale], COUNT_DELAY) == 1


def test_late_count_two_ahead(ring):
    good = record(34)
    ahead = dict(good, q_late=bin_to_gray((gray_to_bin(good["q"]) + 2) % 8))
    assert ring.qlate_errors([ahead], COUNT_DELAY) == 1


def test_count_one_period_off(ring):
    s = next(s for s in range(40, 50) if not uses_late(s % 10))
    good = record(s)
    wrong = dict(good, q=bin_to_gray((gray_to_bin(good["q"]) + 1) % 8))
    assert ring.count_errors([good]) == 0
    assert ring.count_errors([wrong]) == 1


def test_garbled_taps_count(ring):
    broken = dict(record(42), taps=[0, 0, 0, 0, 0])
    assert ring.count_errors([broken]) == 1


def test_stop_next_to_a_wrap(ring):
    # the code already shows the new counter period while the reference is a stage short of it
    code = record(2 * ring.COUNTER_PERIOD)
    early = dict(code, t_lsb=2 * ring.COUNTER_PERIOD - 0.3)
    assert ring.count_errors([early]) == 0


def test_first_period_reads_one_period_late(ring):
    # the prescaler has no edge at start, so its count stays 0 where the convention has 7
    s = next(s for s in range(COUNT_DELAY - 1) if not uses_late(s))
    taps, q, q_late, _ = codes_at(s)
    real = {"t_lsb": s + 0.5, "taps": taps, "q": [0, 0, 0], "q_late": q_late, "hit": 1}
    assert q == bin_to_gray(7)
    assert ring.count_errors([real]) == 1
