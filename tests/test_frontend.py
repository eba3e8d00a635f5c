import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model.temtoa.codes import CodesError, read_codes, read_pulse, write_codes, write_pulse
from model.temtoa.decode import codes_at
from model.temtoa.measure import (MISSING_ERROR_LSB, MeasureError, crossings, first_after, read_stamps,
                                  read_waveforms, split_code, stage_delay, stamp_error, worst)
from model.temtoa.spice import crossing_time

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
LSB = 35e-12
CODE = "10101000000"


def load_bench():
    spec = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches" / "frontend.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def square(time, first_fall, period, vdd=VDD, edge=10e-12):
    """A tap that rests high, falls at first_fall and then toggles every half period, with linear edges."""
    phase = (time - first_fall) / period
    level = np.where(time < first_fall, 1.0, 0.0)
    running = time >= first_fall
    fraction = phase - np.floor(phase)
    ramp = edge / period
    low = np.clip(fraction / ramp + 0.5, 0, 1)
    high = np.clip((fraction - 0.5) / ramp + 0.5, 0, 1)
    level = np.where(running, np.where(fraction < 0.5, 1 - low, high), level)
    return vdd * level


def step(time, at, vdd=VDD, edge=20e-12):
    return vdd * np.clip((time - at) / edge + 0.5, 0, 1)


# edge extraction

def test_crossings_of_a_trapezoid():
    time = np.array([0, 1, 2, 5, 7, 9]) * 1e-9
    value = np.array([0, 0, 1, 1, 0, 0]) * VDD
    assert crossings(time, value, VDD / 2, "rise") == pytest.approx([1.5e-9], abs=1e-15)
    assert crossings(time, value, VDD / 2, "fall") == pytest.approx([6.0e-9], abs=1e-15)


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 1e9 * time)
    assert crossings(time, value, 0, "rise") == pytest.approx(np.arange(1, 10) * 1e-9, abs=1e-14)
    assert crossings(time, value, 0, "fall") == pytest.approx(np.arange(0, 10) * 1e-9 + 0.5e-9, abs=1e-14)


def test_crossings_reject_an_unknown_direction():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_first_after_window():
    edges = [1.0, 2.0, 3.0]
    assert first_after(edges, 1.0) == 2.0
    assert first_after(edges, 0.0, 0.5) is None


def test_stage_delay_is_a_tenth_of_the_period():
    falls = 1e-9 + np.arange(12) * 10 * LSB
    assert stage_delay(falls) == pytest.approx(LSB, rel=1e-9)
    with pytest.raises(MeasureError):
        stage_delay(falls[:2])


def test_stage_delay_from_a_tap_waveform():
    time = np.arange(0, 20e-9, 1e-12)
    tap = square(time, 2e-9, 10 * LSB)
    falls = crossings(time, tap, VDD / 2, "fall")
    assert falls[0] == pytest.approx(2e-9, abs=1e-13)
    assert stage_delay(falls) == pytest.approx(LSB, rel=1e-4)


# error figure

def test_stamp_error_known_answer():
    t_zero = 2e-9
    assert stamp_error(12, t_zero, t_zero + 12.3 * LSB, LSB) == pytest.approx(0.2)
    assert stamp_error(13, t_zero, t_zero + 12.3 * LSB, LSB) == pytest.approx(1.2)
    assert stamp_error(12, t_zero + 12.3 * LSB, t_zero, LSB) == pytest.approx(24.8)


def test_stamp_error_rejects_bad_inputs():
    with pytest.raises(MeasureError):
        stamp_error(-1, 0, 1e-9, LSB)
    with pytest.raises(MeasureError):
        stamp_error(3, 0, 1e-9, 0.0)


def test_error_figure_from_waveforms():
    # a stop sampled 123.4 stages after t0 falls, so floor gives 123 and the error is +0.1
    time = np.arange(0, 10e-9, 0.5e-12)
    t_zero = 1e-9
    tap = square(time, t_zero, 10 * LSB)
    clock = step(time, t_zero + 123.4 * LSB)
    falls = crossings(time, tap, VDD / 2, "fall")
    lsb = stage_delay(falls)
    t_sample = first_after(crossings(time, clock, VDD / 2, "rise"), t_zero)
    assert stamp_error(123, falls[0], t_sample, lsb) == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("errors, key, value", [
    ({"a": 0.3, "b": -1.2}, "b", -1.2),
    ({"b": -1.2, "a": 0.3}, "b", -1.2),
    ({"a": 1.2, "b": -0.3}, "a", 1.2),
    ({"b": -0.3, "a": 1.2}, "a", 1.2),
])
def test_worst_picks_the_largest_magnitude(errors, key, value):
    assert worst(errors) == (key, value)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 0.1, "b": math.nan})


# bench evaluation on synthetic waveforms

def synthetic_run(stamps, expected=(0, 1, 2), high_banks=()):
    bench = load_bench()
    time = np.arange(0, 12e-9, 0.5e-12)
    start_at, stop_at, t_zero = 1e-9, 11e-9, 1.15e-9
    samples = [40.2, 80.7, 120.5]
    waves = {"time": time, "start": step(time, start_at) - step(time, stop_at) + 0.0,
             bench.T0_NODE: square(time, t_zero, 10 * LSB)}
    for bank, stages in enumerate(samples):
        if bank in high_banks:
            waves[bench.stop_node(bank)] = np.full_like(time, VDD)
        else:
            waves[bench.stop_node(bank)] = step(time, start_at + stages * LSB)
        waves[bench.clock_node(bank)] = step(time, start_at + stages * LSB + 100e-12)
    log = [{"start": start_at, "stop": stop_at, "stamps": stamps}]
    plan = [{"start": start_at, "high": stop_at - start_at, "pieces": [], "stamps": set(expected)}]
    return bench, bench.evaluate({"vdd": VDD}, plan, waves, log)


def test_evaluate_refers_each_stamp_to_its_stop_from_start():
    _, results = synthetic_run({0: (40, 5e-9, CODE), 1: (80, 5e-9, CODE), 2: (121, 5e-9, CODE)})
    errors = [bank["error"] for bank in results[0]["banks"]]
    assert errors == pytest.approx([0.3, -0.2, 1.0], abs=0.02)
    assert results[0]["lsb"] == pytest.approx(LSB, rel=1e-3)
    assert results[0]["t_zero"] == pytest.approx(1.15e-9, abs=1e-12)


def test_evaluate_missing_stamp_counts_1000():
    bench, results = synthetic_run({0: (40, 5e-9, CODE), 2: (120, 5e-9, CODE)})
    banks = results[0]["banks"]
    assert banks[1]["ts"] is None
    assert banks[1]["error"] == MISSING_ERROR_LSB
    figures = bench.summary(results)
    assert figures["missing"] == 1 and figures["false"] == 0
    assert figures["error"] == MISSING_ERROR_LSB


def test_evaluate_counts_a_stamp_of_a_comparator_high_at_start():
    bench, results = synthetic_run({0: (9, 5e-9, CODE), 1: (80, 5e-9, CODE), 2: (121, 5e-9, CODE)},
                                   expected=(1, 2), high_banks=(0,))
    figures = bench.summary(results)
    assert figures["false"] == 1 and figures["missing"] == 0
    assert abs(figures["error"]) == pytest.approx(1.0, abs=0.02)
    bench, results = synthetic_run({1: (80, 5e-9, CODE), 2: (121, 5e-9, CODE)}, expected=(1, 2),
                                   high_banks=(0,))
    assert bench.summary(results)["false"] == 0


def test_evaluate_fails_when_the_case_was_not_made():
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        synthetic_run({1: (80, 5e-9, CODE), 2: (121, 5e-9, CODE)}, expected=(1, 2))


def test_evaluate_fails_on_a_missing_measurement():
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.evaluate({"vdd": VDD}, [{"start": 1e-9, "high": 1e-9, "pieces": [], "stamps": {0}}],
                       {"time": np.array([0.0, 1e-9]), "start": np.array([0.0, 0.0]),
                        bench.T0_NODE: np.array([0.0, 0.0])}, [])


def test_plans_of_every_case():
    bench = load_bench()
    for case in bench.CASES.values():
        plan = bench.plan_case(case, bench.MAIN_PULSE, LSB)
        starts = [m["start"] for m in plan]
        assert starts == sorted(starts)
        for a, b in zip(plan, plan[1:]):
            assert a["start"] + a["high"] + bench.LOW_TIME <= b["start"] + 1e-15
        points = bench.vin_points([piece for m in plan for piece in m["pieces"]])
        assert all(t1 >= t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    high = bench.plan_case("high", bench.MAIN_PULSE, LSB)
    assert high[-1]["stamps"] == {1, 2}


def test_a_primer_is_not_judged_but_must_write_no_stamp():
    bench = load_bench()
    time = np.arange(0, 12e-9, 0.5e-12)
    waves = {"time": time, "start": step(time, 1e-9) - step(time, 11e-9),
             bench.T0_NODE: square(time, 1.15e-9, 10 * LSB)}
    for bank in range(3):
        waves[bench.stop_node(bank)] = step(time, 2e-9)
        waves[bench.clock_node(bank)] = step(time, 2.1e-9)
    plan = [{"start": 1e-9, "high": 10e-9, "pieces": [], "stamps": set(), "primer": True}]
    log = [{"start": 1e-9, "stop": 11e-9, "stamps": {}}]
    assert bench.evaluate({"vdd": VDD}, plan, waves, log) == []
    log[0]["stamps"] = {1: (30, 5e-9, CODE)}
    with pytest.raises(bench.BenchError):
        bench.evaluate({"vdd": VDD}, plan, waves, log)


# Stops of the 150 mV comparator from ttoa, as the model bench measured them on
# transistors at slow_cold (A in V, B in Hz, stop in s).
SLOW_COLD_STOPS = [(0.2, 20e6, 20.67e-9), (0.2, 100e6, 6.19e-9), (0.3, 50e6, 4.81e-9), (0.4, 100e6, 2.46e-9)]


@pytest.mark.parametrize("a, b, stop", SLOW_COLD_STOPS)
def test_last_stop_bounds_the_transistors(a, b, stop):
    bench = load_bench()
    bound = bench.last_stop({"a": a, "b": b})
    assert stop < bound < stop + 3e-9


def test_last_stop_is_tight_on_a_fast_pulse():
    bench = load_bench()
    fast = {"a": 0.4, "b": 100e6}
    assert bench.last_stop(fast) < crossing_time(fast, 0.15) + 3e-9
    slow = {"a": 0.2, "b": 20e6}
    assert bench.last_stop(slow) > crossing_time(slow, 0.15) + 9e-9


def test_last_stop_from_a_held_level():
    bench = load_bench()
    pulse = {"a": 0.25, "b": 50e6}
    rest = bench.last_stop(pulse)
    held = bench.last_stop(pulse, bench.HOLD_LEVEL)
    assert held == pytest.approx(rest - crossing_time(pulse, bench.HOLD_LEVEL), abs=1e-15)


def test_last_stop_of_a_pulse_below_the_firing_level_is_finite():
    bench = load_bench()
    low = bench.last_stop({"a": 0.16, "b": 50e6})
    assert math.isfinite(low)
    assert low > bench.last_stop({"a": 0.2, "b": 50e6})


def test_main_plan_keeps_start_high_past_the_last_stop():
    bench = load_bench()
    pulse = {"a": 0.2, "b": 20e6, "toa": 5e-9}
    plan = bench.plan_case("main", pulse, LSB)
    logic = bench.LOGIC_CLOCKS * 80 * LSB
    assert plan[0]["high"] > pulse["toa"] + SLOW_COLD_STOPS[0][2] + logic
    main = bench.plan_case("main", bench.MAIN_PULSE, LSB)[0]["high"]
    assert main < bench.MAIN_PULSE["toa"] + crossing_time(bench.MAIN_PULSE, 0.15) + 4.5e-9 + logic + bench.MARGIN


def test_case_numbers(monkeypatch):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_CASE", "4")
    assert bench.case_name() == "high"
    monkeypatch.setenv("SIGNOFF_CASE", "3.0")
    assert bench.case_name() == "double"
    monkeypatch.delenv("SIGNOFF_CASE")
    assert bench.case_name() == "main"
    monkeypatch.setenv("SIGNOFF_CASE", "7")
    with pytest.raises(bench.BenchError):
        bench.case_name()


def test_exponential_from_a_held_level():
    bench = load_bench()
    pulse = {"a": 0.25, "b": 50e6, "toa": 0}
    t = crossing_time(pulse, 0.1, 0.075)
    assert 0.075 + 0.175 * (1 - math.exp(-2 * math.pi * 50e6 * t)) == pytest.approx(0.1)
    points = bench.exponential_points(pulse, 1e-9, 30e-9, 0.075)
    assert points[0] == (1e-9, 0.075)
    assert points[-1][1] == pytest.approx(0.25, abs=0.01)
    with pytest.raises(bench.BenchError):
        bench.vin_points([("exp", pulse, 1e-9, 5e-9, 0.075)])


def test_pulse_text():
    bench = load_bench()
    assert bench.parse_pulse("A=0.25 B=50e6 TOA=20n") == pytest.approx({"a": 0.25, "b": 50e6, "toa": 20e-9})
    assert bench.parse_pulse("toa=1.5n b=0.1g a=400m") == pytest.approx({"a": 0.4, "b": 1e8, "toa": 1.5e-9})
    for text in ["A=0.25 B=50e6", "A=0.25 B=50e6 TOA=20n TOA=3n", "A=0.1 B=50e6 TOA=20n", "A=x B=1 TOA=1"]:
        with pytest.raises(bench.BenchError):
            bench.parse_pulse(text)


# codes file

def test_codes_round_trip(tmp_path):
    rows = [(150, 760, 35.22, 26.79), (50, 626, 35.22, 22.061), (100, 688, 35.22, 24.25)]
    write_codes(tmp_path / "codes.csv", rows)
    codes = read_codes(tmp_path / "codes.csv")
    assert codes[50] == (626, pytest.approx(35.22), pytest.approx(22.061))
    assert codes[150][0] == 760
    assert read_codes(CASES / "frontend_codes.csv") == read_codes(tmp_path / "codes.csv")


def test_codes_missing_file(tmp_path):
    with pytest.raises(CodesError):
        read_codes(tmp_path / "codes.csv")


@pytest.mark.parametrize("damage", ["truncated_row", "truncated_file", "garbled", "duplicate", "header", "nan"])
def test_codes_damaged_file(tmp_path, damage):
    lines = (CASES / "frontend_codes.csv").read_text().splitlines()
    if damage == "truncated_row":
        lines[3] = lines[3][:lines[3].rindex(",")]
    elif damage == "truncated_file":
        lines = lines[:3]
    elif damage == "garbled":
        lines[2] = lines[2].replace("688", "6x8")
    elif damage == "duplicate":
        lines[3] = lines[2]
    elif damage == "header":
        lines[0] = "threshold,ts,lsb,edge"
    elif damage == "nan":
        lines[1] = "50,626,nan,22.061"
    path = tmp_path / "codes.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CodesError):
        read_codes(path)


def test_pulse_file_round_trip(tmp_path):
    write_pulse(tmp_path / "pulse.json", 0.25, 50e6, 6e-9, 1.046e-9)
    pulse = read_pulse(tmp_path / "pulse.json")
    assert pulse["ttoa_s"] == pytest.approx(4.954e-9, abs=1e-18)
    assert pulse["a"] == 0.25 and pulse["b"] == 50e6


def test_pulse_file_missing(tmp_path):
    with pytest.raises(CodesError, match="missing"):
        read_pulse(tmp_path / "pulse.json")


@pytest.mark.parametrize("text", [
    "",
    "[1, 2]",
    '{"a": 0.25, "b": 50e6, "begin_s": 6e-9, "start_crossing_s": 1e-9}',
    '{"a": 0.25, "b": 50e6, "begin_s": 6e-9, "start_crossing_s": 1e-9, "ttoa_s": "5n"}',
    '{"a": 0.25, "b": 50e6, "begin_s": 6e-9, "start_crossing_s": 1e-9, "ttoa_s": 5.02e-9}',
    '{"a": -0.25, "b": 50e6, "begin_s": 6e-9, "start_crossing_s": 1e-9, "ttoa_s": 5e-9}',
])
def test_pulse_file_damaged(tmp_path, text):
    (tmp_path / "pulse.json").write_text(text)
    with pytest.raises(CodesError):
        read_pulse(tmp_path / "pulse.json")


def test_codes_writer_needs_every_comparator(tmp_path):
    with pytest.raises(CodesError):
        write_codes(tmp_path / "codes.csv", [(50, 1, 35.0, 1.0), (100, 2, 35.0, 1.0)])


# stamp log and waveform file

def test_stamp_log_of_three_measurements():
    measurements = read_stamps(CASES / "frontend_stamps.log")
    assert len(measurements) == 3
    assert measurements[0]["start"] == pytest.approx(1e-9)
    assert measurements[0]["stamps"][0] == (626, pytest.approx(27.012e-9), "01001101101")
    assert measurements[2]["stamps"][2][0] == 120
    assert measurements[1]["stop"] == pytest.approx(50e-9)


def test_logged_code_order():
    taps, q, q_late, _ = codes_at(626, delay=4)
    assert split_code("01001101101") == (taps, q, q_late)
    taps, q, q_late, _ = codes_at(375, delay=8)
    assert split_code("".join(str(bit) for bit in taps[::-1] + q + q_late)) == (taps, q, q_late)
    assert split_code("00001" + "000" + "000")[0] == [1, 0, 0, 0, 0]
    with pytest.raises(MeasureError):
        split_code("0100110110")


def test_stamp_log_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_stamps(tmp_path / "stamps.log")


@pytest.mark.parametrize("damage", ["truncated", "garbled", "short_code", "outside", "duplicate", "double_start"])
def test_stamp_log_damaged(tmp_path, damage):
    lines = (CASES / "frontend_stamps.log").read_text().splitlines()
    if damage == "truncated":
        lines[1] = lines[1][:lines[1].rindex(" ")]
    elif damage == "garbled":
        lines[2] = "stamp 0 6#6 27012 01001101101"
    elif damage == "short_code":
        lines[3] = lines[3][:-1]
    elif damage == "outside":
        lines.insert(5, "stamp 1 3 33500 01001101101")
    elif damage == "duplicate":
        lines.insert(2, lines[1])
    elif damage == "double_start":
        del lines[4]
    path = tmp_path / "stamps.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_stamps(path)


def test_waveform_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(start) v(xdut.xtdc.t0)\n0 0 1.2\n1e-9 0.6 1.2\n2e-9 1.2 0\n")
    waves = read_waveforms(path)
    assert set(waves) == {"time", "start", "xdut.xtdc.t0"}
    assert crossings(waves["time"], waves["xdut.xtdc.t0"], 0.6, "fall") == pytest.approx([1.5e-9])


@pytest.mark.parametrize("text", [
    "time v(start)\n0 0\n1e-9\n2e-9 1.2\n",
    "time v(start)\n0 0\n1e-9 abc\n2e-9 1.2\n",
    "time v(start)\n0 0\n2e-9 0.6\n1e-9 1.2\n",
    "time v(start)\n",
])
def test_waveform_file_damaged(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_waveforms(path)


def test_waveform_file_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_waveforms(tmp_path / "waves.txt")
