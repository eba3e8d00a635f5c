import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model.temtoa.decode import COUNT_DELAY, bin_to_gray, codes_at, gray_to_bin, uses_late
from model.temtoa.measure import crossings

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring.py"
STAGE = 50e-12
PHASE0 = 1e-9
# q changes this many stages after 10k in the stop's frame, as the timing run measures it
EDGE = COUNT_DELAY - 1 - 0.2


@pytest.fixture(scope="module")
def ring():
    spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ideal_falls(last):
    """q2 falling edges of an ideal prescaler, one a wrap, up to stage last."""
    return [PHASE0 + (80 * k + EDGE) * STAGE for k in range(1, last // 80 + 2)]


def record(s, fraction=0.5, delay=COUNT_DELAY, falls=None):
    taps, q, q_late, _ = codes_at(s, delay)
    t_lsb = s + fraction
    return {"kind": "stop", "t_lsb": t_lsb, "clock": PHASE0 + t_lsb * STAGE, "stage": STAGE,
            "falls": ideal_falls(s) if falls is None else falls,
            "taps": taps, "q": q, "q_late": q_late, "hit": 1, "clocks": 1}


def sweep(first, last):
    return [record(s) for s in range(first, last)]


# ideal codes

def test_raw_phase_of_every_phase(ring):
    for s in range(10):
        assert ring.raw_phase(record(s)["taps"]) == s


def test_ideal_sweep_is_clean(ring):
    records = sweep(0, 3 * ring.COUNTER_PERIOD)
    assert ring.phase_errors(records) == 0
    assert ring.qlate_errors(records, COUNT_DELAY) == 0
    assert ring.count_errors(records) == 0


def test_stops_from_the_first_edge(ring):
    # the reset count 0 holds until the first q change, which the convention expects
    for s in range(13):
        taps, q, q_late, _ = codes_at(s)
        real = dict(record(s), q=bin_to_gray(0) if s < 10 + EDGE else q)
        assert ring.count_errors([real]) == 0, s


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


def test_unclocked_stop_counts(ring):
    missing = dict(record(42))
    del missing["clock"]
    assert ring.count_errors([missing, record(43)]) == 1


def test_stop_next_to_a_wrap(ring):
    # codes that already show the new counter period a stage before the q2 fall
    for s in (159, 160, 161, 238, 239, 240, 241):
        assert ring.count_errors([record(s)]) == 0, s


# wraps counted from the waveform

def q2_waveform(changes, end):
    """Gray q2 of an ideal prescaler whose count moves at the given times, with 20 ps edges."""
    time = [0.0]
    level = [0.0]
    for count, at in enumerate(changes, 1):
        new = bin_to_gray(count % 8)[0]
        if new != level[-1]:
            time += [at, at + 20e-12]
            level += [level[-1], float(new)]
    time.append(end)
    level.append(level[-1])
    return np.array(time), np.array(level)


def test_wraps_from_a_known_waveform(ring):
    changes = [PHASE0 + (10 * k + EDGE) * STAGE for k in range(1, 40)]
    time, q2 = q2_waveform(changes, PHASE0 + 400 * STAGE)
    falls = list(crossings(time, q2, 0.5, "fall"))
    assert len(falls) == 4
    for s, expected in ((5, 0), (79, 0), (85, 1), (150, 1), (165, 2), (330, 4)):
        count = (s - COUNT_DELAY + 1) // 10 % 8
        t_stop = PHASE0 + (s + 0.5) * STAGE
        assert ring.counted_wraps(count, t_stop, STAGE, falls) == expected, s


def test_wraps_next_to_the_fall(ring):
    # a stop half a stage before the fall whose codes show count 0, and one just after it showing 7
    fall = PHASE0 + (160 + EDGE) * STAGE
    falls = [PHASE0 + (80 + EDGE) * STAGE, fall]
    assert ring.counted_wraps(0, fall - 0.5 * STAGE, STAGE, falls) == 2
    assert ring.counted_wraps(7, fall + 0.5 * STAGE, STAGE, falls) == 1
    assert ring.counted_wraps(3, fall + 30 * STAGE, STAGE, falls) == 2


def test_extra_wrap_edge_fails(ring):
    s = 120
    glitch = sorted(ideal_falls(s) + [PHASE0 + 100 * STAGE])
    assert ring.count_errors([record(s)]) == 0
    assert ring.count_errors([record(s, falls=glitch)]) == 1


def test_missing_wrap_edge_fails(ring):
    assert ring.count_errors([record(250, falls=ideal_falls(250)[:1])]) == 1


@pytest.mark.parametrize("falls", [[2e-9, 1e-9], [1e-9, math.nan], [1e-9, "2e-9"], [1e-9, 1e-9]])
def test_garbled_wrap_edges_raise(ring, falls):
    with pytest.raises(ring.BenchError):
        ring.counted_wraps(3, 5e-9, STAGE, falls)


@pytest.mark.parametrize("count", [-1, 8, 2.0, True])
def test_bad_count_raises(ring, count):
    with pytest.raises(ring.BenchError):
        ring.counted_wraps(count, 5e-9, STAGE, [1e-9])


def test_bad_stop_time_raises(ring):
    with pytest.raises(ring.BenchError):
        ring.counted_wraps(3, math.inf, STAGE, [1e-9])
    with pytest.raises(ring.BenchError):
        ring.counted_wraps(3, 5e-9, 0.0, [1e-9])


# hit flags

def test_hit_errors(ring):
    good = record(12)
    assert ring.hit_errors([good]) == 0
    assert ring.hit_errors([dict(good, hit=0)]) == 1
    assert ring.hit_errors([dict(good, clocks=2)]) == 1
    held = dict(good, kind="held", early_hit=0, early_clocks=0)
    assert ring.hit_errors([held]) == 0
    assert ring.hit_errors([dict(held, early_hit=1)]) == 1
    assert ring.hit_errors([dict(held, early_clocks=1)]) == 1
    stuck = {"kind": "stuck", "hit": 0, "clocks": 0}
    assert ring.hit_errors([stuck, good]) == 0
    assert ring.hit_errors([dict(stuck, hit=1), good]) == 1
    assert ring.hit_errors([dict(stuck, clocks=1), dict(good, hit=0)]) == 2


# sweep plan

def test_plan_covers_the_first_stages_on_every_bank(ring):
    targets = {bank: [] for bank in range(ring.BANKS)}
    for part in range(ring.EARLY_PARTS):
        for cycle in ring.part_plan(part):
            for bank, (kind, x) in enumerate(cycle):
                assert kind == "stop"
                targets[bank].append(x)
    for bank, xs in targets.items():
        assert min(xs) < 1 and max(xs) > 12, bank
        assert max(np.diff(sorted(xs))) < 0.6, bank
    every = sorted(x for xs in targets.values() for x in xs)
    assert sum(1 for x in every if every[0] <= x < every[0] + 10) >= 60


def test_plan_has_held_and_stuck_stops(ring):
    kinds = [kind for part in range(ring.PARTS) for cycle in ring.part_plan(part) for kind, _ in cycle]
    assert kinds.count("held") == 1 and kinds.count("stuck") == 1


def test_bad_part_raises(ring):
    with pytest.raises(ring.BenchError):
        ring.part_plan(ring.PARTS)
