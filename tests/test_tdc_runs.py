import numpy as np
import pytest

from benches.latency import WINDOWS as LATENCY_WINDOWS
from benches.tdc_runs import (BANKS, CLOCK_MARGIN_LSB, FIRST_STOP_LSB, RECOVERY_MARGIN, Measured, Pilot,
                              clock_path_errors, comparison, count_zero, deck_shifts, measure, model_clock_paths,
                              phase_at_stop, sampling_fit, steady_bins, window_plan, window_shifts)
from model.temtoa.decode import STAMP_OFFSET
from model.temtoa.measure import crossings
from model.temtoa.spice import BenchError
from model.temtoa.tdc import Tdc, stamps

LSB = 40e-12
START = 4.1 * LSB
PATHS = (4.8 * LSB, 4.75 * LSB, 4.9 * LSB)
APERTURE = 0.87 * LSB
BINS = tuple(LSB * (1.08 if j % 2 == 0 else 0.92) for j in range(10))
PILOT = Pilot(LSB, (1.45e-9, 1.50e-9, 1.55e-9), (4.7e-9, 4.2e-9, 4.1e-9), (0.19e-9, 0.19e-9, 0.20e-9))


def built(paths=PATHS, aperture=APERTURE):
    return Tdc(LSB, START, tuple(path + aperture for path in paths), BINS)


def windows(count, paths=PATHS, aperture=APERTURE, first=45.0):
    """Windows as read_windows gives them, the stops on count fractions of an LSB, sampled aperture after
    the clock."""
    sampler = Tdc(LSB, START, (aperture,) * 3, BINS)
    result = []
    for shift in window_shifts(count):
        banks = []
        for bank in range(BANKS):
            x = (first + shift + 0.3 * bank) * LSB
            clock = x + paths[bank]
            banks.append({"x": x, "clock": clock, "ts": int(stamps(sampler, clock, bank)), "phase": 0.0})
        result.append({"begin": 0.0, "zero": START, "periods": [list(BINS)], "lsb": LSB, "banks": banks})
    return result


# window plan

@pytest.mark.parametrize("count", [20, 40])
def test_stops_fall_on_distinct_fractions_over_one_period(count):
    shifts = np.array(window_shifts(count))
    assert len(shifts) == count
    fractions = np.sort(np.round(shifts % 1 * count).astype(int) % count)
    assert np.array_equal(fractions, np.arange(count))
    assert shifts.min() >= 0 and shifts.max() < 10
    assert shifts.max() - shifts.min() > 9


def test_a_count_that_repeats_a_fraction_is_refused():
    with pytest.raises(BenchError):
        window_shifts(22)


def test_decks_take_every_window_once_each_spread_over_the_period():
    decks = deck_shifts(40, 10)
    assert [len(deck) for deck in decks] == [10, 10, 10, 10]
    assert sorted(np.concatenate(decks)) == sorted(window_shifts(40))
    for deck in decks:
        assert max(deck) - min(deck) > 8


def test_window_plan_places_stops_clocks_and_reads():
    shifts = [0.0, 3.3, 9.9]
    edges, pulses, reads, end = window_plan(PILOT, shifts)
    rises, falls = np.array(edges[0::2])[:, 0], np.array(edges[1::2])[:, 0]
    assert len(rises) == len(pulses) == len(reads) == 4
    for rise, fall, box, read, shift in zip(rises, falls, pulses, reads, [0.0] + shifts):
        first_stop = box + min(PILOT.stops) - rise
        assert first_stop == pytest.approx((FIRST_STOP_LSB + shift) * LSB)
        last_clock = box + max(s + p for s, p in zip(PILOT.stops, PILOT.clock_paths))
        assert fall - last_clock == pytest.approx(CLOCK_MARGIN_LSB * LSB)
        assert fall < read
    # every box after the comparators of the one before have fallen, and each read before the next start
    for box, next_box, read, next_rise in zip(pulses, pulses[1:], reads, rises[1:]):
        assert next_box - box >= max(PILOT.falls) + RECOVERY_MARGIN - 1e-15
        assert 0 < next_rise - read < 0.1e-9
    assert reads[-1] < end


def test_window_plan_with_a_stop_after_its_first_period_of_start():
    late = Pilot(LSB, (0.5e-9, 0.6e-9, 0.7e-9), (3e-9, 3e-9, 3e-9), (0.2e-9,) * 3)
    edges, pulses, _, _ = window_plan(late, [0.0])
    # the box comes after start when the comparators are faster than the first stop's place
    assert pulses[0] > edges[0][0]
    assert pulses[0] + late.stops[0] - edges[0][0] == pytest.approx(FIRST_STOP_LSB * LSB)


# ring timing

def test_count_zero_ignores_the_start_up():
    falls = 1e-9 + 4.1 * LSB + 10 * LSB * np.arange(8)
    falls[0] -= 0.6 * LSB
    falls[1] -= 0.2 * LSB
    assert count_zero(falls) == pytest.approx(1e-9 + 4.1 * LSB, abs=1e-16)


def test_count_zero_needs_two_steady_falls():
    with pytest.raises(BenchError):
        count_zero([1e-9, 1.4e-9, 1.8e-9])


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
    periods = steady_bins(time, taps, crossings(time, taps[0], 0.5, "fall"), 0.5)
    assert len(periods) == 5
    assert np.allclose(np.mean(periods, axis=0), BINS, rtol=0, atol=2 * step)


def test_phase_at_stop_sees_a_ring_that_speeds_up():
    falls = 4 * LSB + 10 * LSB * np.arange(8)
    assert phase_at_stop(falls, 45 * LSB, LSB) == pytest.approx(0.0, abs=1e-9)
    ahead = falls.copy()
    ahead[5:] -= 0.2 * LSB
    assert phase_at_stop(ahead, 45 * LSB, LSB) == pytest.approx(-0.2)
    late = falls.copy()
    late[5:] += 0.1 * LSB
    assert phase_at_stop(late, 45 * LSB, LSB) == pytest.approx(0.1)
    # no steady line before a stop in the second period
    assert phase_at_stop(falls, 15 * LSB, LSB) is None


# the TDC from its windows

def test_aperture_is_found_from_the_codes_of_all_banks():
    records = [record for window in windows(20) for record in window["banks"]]
    clocks = [record["clock"] for record in records]
    codes = [record["ts"] for record in records]
    aperture, shift, room, misses = sampling_fit(LSB, START, BINS, clocks, codes)
    assert misses == 0 and room > 0
    assert abs(aperture - APERTURE) <= room
    assert abs(shift) <= 2 * room


def test_a_later_sample_of_rising_taps_is_found_as_a_shift():
    # the latches take rising taps 0.05 LSB late: each rising edge of the bins moves by that
    shift = 0.05 * LSB
    moved = [width + shift * (1 if j % 2 == 0 else -1) for j, width in enumerate(BINS)]
    sampler = Tdc(LSB, START, (APERTURE,) * 3, tuple(moved))
    clocks = np.array([record["clock"] for window in windows(40) for record in window["banks"]])
    clocks = np.concatenate([clocks, clocks + 0.37 * LSB, clocks + 0.71 * LSB])
    codes = [int(stamps(sampler, clock, 0)) for clock in clocks]
    aperture, found, room, misses = sampling_fit(LSB, START, BINS, clocks, codes)
    assert misses == 0
    assert found == pytest.approx(shift, abs=0.02 * LSB)
    assert aperture == pytest.approx(APERTURE, abs=0.02 * LSB)


def test_codes_no_sample_can_give_count_as_misses():
    records = [record for window in windows(20) for record in window["banks"]]
    codes = [record["ts"] for record in records]
    codes[7] += 1
    codes[11] -= 1
    aperture, _, room, misses = sampling_fit(LSB, START, BINS, [record["clock"] for record in records], codes)
    assert 2 <= misses <= 3 and room >= 0
    assert abs(aperture - APERTURE) < 0.05 * LSB


def test_the_sampling_fit_needs_a_stop():
    with pytest.raises(BenchError):
        sampling_fit(LSB, START, BINS, [], [])


def test_measure_gives_each_bank_its_path_and_the_shared_aperture():
    measured = measure(windows(20))
    assert measured.misses == 0 and measured.undecided == 0
    assert measured.tdc.lsb_s == pytest.approx(LSB)
    assert measured.tdc.start_latency_s == pytest.approx(START)
    for bank in range(BANKS):
        assert measured.clock_paths[bank] == pytest.approx(PATHS[bank])
        assert measured.tdc.bank_latency_s[bank] == pytest.approx(PATHS[bank] + APERTURE, abs=0.03 * LSB)
    assert model_clock_paths(measured) == pytest.approx(list(PATHS))


def test_undecided_codes_are_counted_and_left_out():
    runs = windows(20)
    runs[3]["banks"][1]["ts"] = None
    measured = measure(runs)
    assert measured.undecided == 1 and measured.misses == 0


# model against the whole circuit

def test_model_against_itself_agrees():
    model = measure(windows(20))
    circuit = measure(windows(40))
    figures = comparison(model, circuit)
    assert figures["clock_path_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["stamp_difference_lsb"] <= 1 / 40 + 1e-12
    assert figures["latency_error_lsb"] <= 1 / 40 + 1e-12
    assert figures["latency_phases"] == 40


def test_a_differential_latency_fault_shows_on_the_clock_path():
    model = measure(windows(20))
    circuit = measure(windows(40))
    skewed = Tdc(LSB, START, tuple(t + s for t, s in zip(model.tdc.bank_latency_s, (2e-12, -2e-12, 0.0))), BINS)
    faulty = Measured(skewed, model.clock_paths, model.aperture_s, model.room_s, 0, 0, model.windows)
    figures = comparison(faulty, circuit)
    assert figures["clock_path_error_lsb"] == pytest.approx(2e-12 / LSB)
    assert figures["clock_path_error_lsb"] > 0.02


def test_the_latency_bench_sees_both_planted_faults_on_five_phases():
    shifts = np.array(window_shifts(LATENCY_WINDOWS))
    fractions = np.sort(np.round(shifts % 1 * LATENCY_WINDOWS).astype(int) % LATENCY_WINDOWS)
    assert np.array_equal(fractions, np.arange(LATENCY_WINDOWS))
    model = measure(windows(LATENCY_WINDOWS))
    circuit = measure(windows(LATENCY_WINDOWS))
    assert max(clock_path_errors(model, circuit)) == pytest.approx(0.0, abs=1e-9)
    for shifts in ((2e-12, -2e-12, 0.0), (-10e-12,) * 3):
        latencies = tuple(t + s for t, s in zip(model.tdc.bank_latency_s, shifts))
        faulty = Measured(Tdc(LSB, START, latencies, BINS), model.clock_paths, model.aperture_s, model.room_s, 0, 0,
                          model.windows)
        errors = clock_path_errors(faulty, circuit)
        assert errors == pytest.approx([abs(shift) / LSB for shift in shifts])
        assert max(errors) > 0.02


def test_the_circuit_longer_path_by_a_fifth_of_an_lsb():
    model = measure(windows(20))
    longer = tuple(path + 0.2 * LSB for path in PATHS)
    circuit = measure(windows(40, paths=longer))
    figures = comparison(model, circuit)
    assert figures["clock_path_error_lsb"] == pytest.approx(0.2)
    assert 0.1 < figures["stamp_difference_lsb"] < 0.3
    assert 0.1 < figures["latency_error_lsb"] < 0.3
    assert figures["bank_offset0_lsb"] > figures["model_offset0_lsb"]


def test_a_circuit_without_a_decided_stop_fails():
    model = measure(windows(20))
    runs = windows(40)
    for window in runs:
        window["banks"][2]["ts"] = None
    runs[0]["banks"][2]["ts"] = int(stamps(built(), runs[0]["banks"][2]["x"], 2))
    circuit = measure(runs)
    for window in circuit.windows:
        window["banks"][2]["ts"] = None
    with pytest.raises(BenchError):
        comparison(model, circuit)


def test_stamp_offset_is_the_decode_one():
    assert built().stamp_offset == STAMP_OFFSET


# reading a run

def synthetic_run(paths, aperture, vdd=1.0, step=0.5e-12):
    """Waves of two windows of an ideal ring, stops and clocks, with each bank's latches holding the ideal code of
    its clock plus aperture; returns the waves, the read times and the true (x, clock, stamp) of each stop."""
    from benches.ring import OUTPUTS
    from model.temtoa.decode import codes_at
    begins, high, end = [1e-9, 4e-9], 60 * LSB, 7e-9
    time = np.arange(0.0, end, step)
    waves = {"time": time, "start": np.zeros_like(time), "xtdc.q2": np.zeros_like(time)}
    order = [(0, "fall"), (3, "rise"), (1, "fall"), (4, "rise"), (2, "fall"),
             (0, "rise"), (3, "fall"), (1, "rise"), (4, "fall"), (2, "rise")]
    taps = {k: np.full_like(time, level) for k, level in enumerate((1.0, 1.0, 1.0, 0.0, 0.0))}
    truth = []
    for bank in range(BANKS):
        for name in ("stop{b}", "xtdc.xlb{b}.clk") + tuple(OUTPUTS):
            waves[name.format(b=bank)] = np.zeros_like(time)
    for number, begin in enumerate(begins):
        waves["start"][(time >= begin) & (time < begin + high)] = vdd
        for turn in range(6):
            for j, (tap, way) in enumerate(order):
                at = begin + START + turn * 10 * LSB + j * LSB
                if at < begin + high:
                    taps[tap][(time >= at) & (time < begin + high)] = 0.0 if way == "fall" else 1.0
        for bank in range(BANKS):
            x = (41.3 + 2.7 * number + 1.1 * bank) * LSB
            clock = x + paths[bank]
            stage = int((clock + aperture - START) // LSB)
            tap_bits, q, q_late, _ = codes_at(stage)
            bits = dict(zip(["f{b}0", "f{b}1", "f{b}2", "f{b}3", "f{b}4"], tap_bits))
            bits.update(zip(["c{b}2", "c{b}1", "c{b}0"], q))
            bits.update(zip(["l{b}2", "l{b}1", "l{b}0"], q_late))
            bits["hit{b}"] = 1
            held = (time >= begin + clock) & (time < begin + 3e-9)
            for name, bit in bits.items():
                waves[name.format(b=bank)][held] = bit * vdd
            waves[f"stop{bank}"][(time >= begin + x) & (time < begin + x + 1e-9)] = vdd
            waves[f"xtdc.xlb{bank}.clk"][(time >= begin + clock) & (time < begin + clock + 0.1e-9)] = vdd
            truth.append((x, clock, stage + STAMP_OFFSET))
    for k in range(5):
        waves[f"xtdc.t{k}"] = taps[k] * vdd
    reads = [begin + 2.9e-9 for begin in begins]
    return waves, reads, truth


def test_windows_read_back_the_stops_clocks_and_stamps_of_an_ideal_run():
    from benches.tdc_runs import MODEL_NODES, read_windows
    waves, reads, truth = synthetic_run(PATHS, APERTURE)
    found = read_windows(waves, [0.0] + reads[1:], 1.0, MODEL_NODES, 1)
    assert len(found) == 1
    window = found[0]
    assert window["lsb"] == pytest.approx(LSB, rel=1e-3)
    assert window["zero"] == pytest.approx(START, abs=0.01 * LSB)
    for bank, record in enumerate(window["banks"]):
        x, clock, ts = truth[BANKS + bank]
        assert record["x"] == pytest.approx(x, abs=1e-12)
        assert record["clock"] == pytest.approx(clock, abs=1e-12)
        assert record["ts"] == ts


def test_a_stop_that_never_clocks_its_bank_fails_the_run():
    from benches.tdc_runs import MODEL_NODES, read_windows
    waves, reads, _ = synthetic_run(PATHS, APERTURE)
    waves["xtdc.xlb1.clk"][:] = 0.0
    with pytest.raises(BenchError):
        read_windows(waves, [0.0] + reads[1:], 1.0, MODEL_NODES, 1)
