import numpy as np
import pytest

from benches.tdc_runs import (MEASUREMENTS, PULSE_STEP_LSB, circuit_plan, count_zero, latency_range, offsets,
                              steady_bins, tdc_shifts)
from model.temtoa.measure import crossings
from model.temtoa.spice import BenchError
from model.temtoa.tdc import Tdc, stamps

LSB = 40e-12
START = 4.1 * LSB
LATENCY = (5.3 * LSB, 5.55 * LSB, 4.9 * LSB)
BINS = tuple(LSB * (1.08 if j % 2 == 0 else 0.92) for j in range(10))


def built():
    return Tdc(LSB, START, LATENCY, BINS)


def draft():
    return Tdc(LSB, START, (0.0,) * 3, BINS)


def planned_stops(bank):
    positions = 13.0 + np.array(tdc_shifts())
    return (positions - LATENCY[bank] / LSB) * LSB + START


# stop plan

def test_stops_cover_every_fraction_once():
    shifts = np.array(tdc_shifts())
    steps = np.sort(np.round(shifts % 1 * 20).astype(int) % 20)
    assert np.array_equal(steps, np.arange(20))
    assert shifts.min() >= 0 and shifts.max() < 10
    assert 9 < shifts.max() - shifts.min()
    starts = np.array(circuit_plan(LSB, tdc_shifts())[0])[::2, 0]
    pulses = np.array(circuit_plan(LSB, tdc_shifts())[1])
    assert np.allclose((pulses - starts)[1:] / LSB, shifts)


def test_pulses_cover_one_period_on_distinct_fractions():
    _, pulses, _, _ = circuit_plan(LSB)
    starts = np.array(circuit_plan(LSB)[0])[::2, 0]
    shift = (np.array(pulses) - starts)[1:] / LSB
    assert len(shift) == MEASUREMENTS
    assert len(set(np.round(shift % 1 * 13).astype(int) % 13)) == MEASUREMENTS
    assert shift.max() - shift.min() == pytest.approx((MEASUREMENTS - 1) * PULSE_STEP_LSB)


# latency fit

def test_latency_range_finds_each_bank():
    for bank in range(3):
        x = planned_stops(bank)
        middle, width, misses = latency_range(draft(), bank, x, stamps(built(), x, bank))
        assert misses == 0
        assert 0 < width < 0.15 * LSB
        assert abs(middle - LATENCY[bank]) <= width / 2


def test_latency_range_holds_codes_a_count_off():
    x = planned_stops(0)
    ts = stamps(built(), x, 0)
    ts[4] += 1
    middle, _, misses = latency_range(draft(), 0, x, ts)
    assert misses == 1
    assert abs(middle - LATENCY[0]) < 0.2 * LSB

    # every code one period up moves the latency by a period, not by a miss
    middle, _, misses = latency_range(draft(), 0, x, stamps(built(), x, 0) + 10)
    assert misses == 0
    assert middle - LATENCY[0] == pytest.approx(10 * LSB, abs=0.1 * LSB)


def test_latency_range_needs_a_stop():
    with pytest.raises(BenchError):
        latency_range(draft(), 1, [], [])


# ring timing

def test_count_zero_ignores_the_start_up():
    falls = 1e-9 + 4.1 * LSB + 10 * LSB * np.arange(8)
    falls[0] -= 0.6 * LSB
    falls[1] -= 0.2 * LSB
    assert count_zero(falls) == pytest.approx(1e-9 + 4.1 * LSB, abs=1e-16)


def test_steady_bins_from_ideal_taps():
    step = 1e-13
    time = np.arange(0, 80 * LSB, step)
    edges = np.concatenate(([0.0], np.cumsum(BINS)))
    # tap k falls and rises at the edges the ring order gives it, t0 falling first
    order = [(0, "fall"), (3, "rise"), (1, "fall"), (4, "rise"), (2, "fall"),
             (0, "rise"), (3, "fall"), (1, "rise"), (4, "fall"), (2, "rise")]
    taps = [np.zeros_like(time) for _ in range(5)]
    levels = {0: 1.0, 1: 1.0, 2: 1.0, 3: 0.0, 4: 0.0}
    for k in range(5):
        taps[k][:] = levels[k]
    for turn in range(8):
        for j, (tap, way) in enumerate(order):
            at = 2 * LSB + turn * 10 * LSB + edges[j]
            taps[tap][time >= at] = 0.0 if way == "fall" else 1.0
    bins = steady_bins(time, taps, crossings(time, taps[0], 0.5, "fall"), 0.5)
    assert np.allclose(bins, BINS, rtol=0, atol=2 * step)


# circuit against model

def test_offsets_agree_for_the_model_itself():
    records = []
    for bank in range(3):
        x = 50 * LSB + np.arange(MEASUREMENTS) * PULSE_STEP_LSB * LSB
        records += [{"bank": bank, "x": float(v), "ts": int(t)} for v, t in zip(x, stamps(built(), x, bank))]
    for circuit, model in offsets(built(), records, LSB):
        assert circuit == pytest.approx(model, abs=1e-12)

    # 10 ps less latency in the model shows as more than 0.1 LSB
    short = Tdc(LSB, START, tuple(t - 10e-12 for t in LATENCY), BINS)
    shifted = offsets(short, records, LSB)
    assert max(abs(circuit - model) for circuit, model in shifted) > 0.1
