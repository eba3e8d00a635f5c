import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.temtoa.estimate import (Estimator, Predictor, bias_table, decode_banks, delay_free, grid_amplitudes,
                                   grid_bandwidths, memory, phase_errors, phase_segments, phase_solutions, precision,
                                   refined_grid, solve, solve_batch, stamp_banks, tdc_of, toa_grid)
from model.temtoa.tdc import scaled
from model.temtoa.law import Pulse, fire_bank, load_fit, stop_times

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "estimate"
PS = 1e-12
NS = 1e-9
LSB = 35e-12

# A test set, not a fitted corner (see test_law.py), with bank latencies of
# 94, 95 and 96 ps.
FIT = load_fit(CASES / "fit.json")
PREDICT = Predictor(FIT.comparators)


def exact_stops(ttoa, a, b, comparators=FIT.comparators):
    return fire_bank(ttoa, a, b, comparators)[0]


def jacobian(ttoa, a, b):
    """Central differences of the stop times in (ttoa, A, B)."""
    steps = (1 * PS, 1e-4, b * 1e-4)
    columns = []
    for n, step in enumerate(steps):
        up, down = [ttoa, a, b], [ttoa, a, b]
        up[n] += step
        down[n] -= step
        columns.append((exact_stops(*up) - exact_stops(*down)) / (2 * step))
    return np.column_stack(columns)


# exact stops

@pytest.mark.parametrize("a, b", [(0.4, 100e6), (0.2, 20e6), (0.3, 45e6), (0.25, 250e6), (0.7, 8e6)])
def test_exact_stops_are_recovered(a, b):
    result = solve(exact_stops(20 * NS, a, b), PREDICT)
    assert result.converged and result.iterations < 20
    assert abs(result.ttoa - 20 * NS) < 0.1 * PS
    assert result.a == pytest.approx(a, rel=1e-4)
    assert result.b == pytest.approx(b, rel=1e-4)


def test_thresholds_in_any_order():
    stops = exact_stops(20 * NS, 0.3, 60e6) + np.array([7, -4, 11]) * PS
    reference = solve(stops, PREDICT)
    assert reference.converged
    for order in ([2, 1, 0], [1, 2, 0], [0, 2, 1]):
        shuffled = Predictor([FIT.comparators[n] for n in order])
        result = solve(stops[order], shuffled)
        assert result.converged
        assert result.ttoa == pytest.approx(reference.ttoa, abs=1e-3 * PS)
        assert result.a == pytest.approx(reference.a, rel=1e-6)


def test_plain_predict_with_a_guess():
    def predict(ttoa, a, b):
        return stop_times(Pulse(ttoa, a, b), FIT.comparators)

    result = solve(exact_stops(20 * NS, 0.35, 70e6), predict, guess=(19.5 * NS, 0.3, 50e6))
    assert result.converged and abs(result.ttoa - 20 * NS) < 0.1 * PS


def test_delay_free_guess_inverts_plain_crossings():
    thresholds = np.array([0.05, 0.1, 0.15])
    times = 20 * NS - np.log1p(-thresholds / 0.3) / (2 * math.pi * 40e6)
    ttoa, a, b = delay_free(times[[2, 0, 1]], thresholds[[2, 0, 1]])
    assert ttoa[0] == pytest.approx(20 * NS, abs=1e-3 * PS)
    assert a[0] == pytest.approx(0.3, rel=1e-6) and b[0] == pytest.approx(40e6, rel=1e-6)


def test_gain_from_the_middle_stop():
    stops = exact_stops(20 * NS, 0.4, 100e6)
    base = solve(stops, PREDICT)
    moved = solve(stops + np.array([0, 1, 0]) * PS, PREDICT)
    gain = (moved.ttoa - base.ttoa) / PS
    expected = np.linalg.inv(jacobian(20 * NS, 0.4, 100e6))[0, 1]
    print(f"ToA moves {gain:.3f} ps per ps on the 100 mV stop (Jacobian {expected:.3f})")
    assert -8 < gain < -3
    assert gain == pytest.approx(expected, rel=0.05)


# quantization

def test_decode_is_unbiased_over_start_phase():
    generator = np.random.default_rng(1)
    stops = 20 * NS + generator.random((50, 3)) * 10 * NS
    tdc = tdc_of(FIT)
    shifts = (np.arange(4000) + 0.5) / 4000 * 10 * LSB
    errors = [decode_banks(tdc, stamp_banks(tdc, stops + shift)) - (stops + shift) for shift in shifts]
    assert np.max(np.abs(np.mean(errors, axis=0))) < 0.01 * LSB
    assert np.max(np.abs(errors)) <= 0.5 * LSB + 1e-18


def test_phase_segments_give_the_exact_mean():
    tdc = tdc_of(FIT)
    stops = np.array([[20.013, 20.4571, 20.9]]) * NS
    middles, weights = phase_segments(tdc, stops)
    assert weights.sum() == pytest.approx(1.0) and np.all(weights >= 0)
    # stamps do not change within a segment: both ends of each give the same ones
    bounds = np.concatenate([[0.0], np.cumsum(weights[0]) * 10 * LSB])
    for low, high in zip(bounds[:-1], bounds[1:]):
        if high - low > 1e-16:
            inside = [low + 0.01 * (high - low), high - 0.01 * (high - low)]
            codes = [stamp_banks(tdc, stops + shift) for shift in inside]
            assert np.array_equal(codes[0], codes[1])
    # a fine even sweep of the phase agrees with the segments' weighted mean
    shifts = (np.arange(20000) + 0.5) / 20000 * 10 * LSB
    brute = np.mean([decode_banks(tdc, stamp_banks(tdc, stops + s))[0, 1] - s for s in shifts])
    exact = np.sum([w * (decode_banks(tdc, stamp_banks(tdc, stops + m))[0, 1] - m)
                    for m, w in zip(middles[0], weights[0])])
    assert exact == pytest.approx(brute, abs=0.01 * PS)


def test_latency_mismatch_shows_as_bias():
    from dataclasses import replace
    channel = replace(FIT, latency_s=(95 * PS, 95 * PS, 95 * PS))
    estimator = replace(FIT, latency_s=(90 * PS, 90 * PS, 90 * PS))
    means = phase_errors(*phase_solutions(channel, estimator, [0.3], [50e6], LSB))
    plain = phase_errors(*phase_solutions(estimator, estimator, [0.3], [50e6], LSB))
    # a latency the estimator does not know moves ttoa one for one
    assert means[0] - plain[0] == pytest.approx(5 * PS, abs=0.05 * PS)


# answers

def test_closest_pulse_where_none_fits():
    # the 150 mV stop only 1 ps after the 100 mV one fits no rising exponential
    result = solve(np.array([21.0, 22.0, 22.001]) * NS, PREDICT)
    assert result.converged and math.isfinite(result.ttoa)
    assert 0.15 <= result.a <= 0.8 and 5e6 <= result.b <= 300e6
    assert result.residual_s > 1 * PS


def test_noisy_stops_get_an_answer_with_their_residual():
    stops = exact_stops(20 * NS, 0.4, 100e6) + np.array([0.0, 17.0, -17.0]) * PS
    result = solve(stops, PREDICT)
    assert result.converged and result.residual_s < 17 * PS
    exact = solve(exact_stops(20 * NS, 0.4, 100e6), PREDICT)
    assert exact.residual_s < 1e-3 * PS


def test_missing_stop_gets_no_answer():
    stops = exact_stops(20 * NS, 0.3, 50e6)
    stops[2] = np.nan
    result = solve_batch(stops[None, :], PREDICT)
    assert not result.converged[0] and np.isnan(result.ttoa[0])


def test_channel_without_an_edge_has_no_mean():
    means = phase_errors(*phase_solutions(FIT, FIT, [0.16], [50e6], LSB))
    assert np.isnan(means[0])
    grid = toa_grid(FIT, FIT, LSB, steps=(1, 1))[0]
    assert math.isfinite(grid.worst_s)


# figures

def test_systematic_error_at_one_point():
    means = phase_errors(*phase_solutions(FIT, FIT, [0.3], [50e6], LSB))
    assert abs(means[0]) < 5 * PS


def test_grid_covers_the_range():
    assert list(grid_amplitudes()) == pytest.approx([0.2 + 0.025 * n for n in range(9)])
    bandwidths = grid_bandwidths()
    assert len(bandwidths) == 9 and bandwidths[0] == pytest.approx(20e6) and bandwidths[-1] == pytest.approx(100e6)
    grid = toa_grid(FIT, FIT, LSB, steps=(2, 2))[0]
    assert grid.means_s.shape == (3, 3)
    assert grid.worst_s == pytest.approx(np.max(np.abs(grid.means_s)))
    single = phase_errors(*phase_solutions(FIT, FIT, [grid.worst_a], [grid.worst_b], LSB))
    assert abs(single[0]) == pytest.approx(grid.worst_s, rel=1e-9)


def test_refined_grid_halves_its_steps():
    grids, plain = refined_grid(FIT, FIT, LSB, start=(1, 1), halvings=3, minimum=2, tolerance=1e3)
    assert [len(grid.amplitudes) for grid in grids] == [2, 3, 5]
    assert [len(grid.bandwidths) for grid in grids] == [2, 3, 5]
    every, _ = refined_grid(FIT, FIT, LSB, start=(1, 1), halvings=2, tolerance=0.0)
    assert len(every) == 3
    # the finer grid holds the coarser one's points, with the same means
    assert np.allclose(grids[2].means_s[::2, ::2], grids[1].means_s, rtol=0, atol=1e-18)
    assert np.allclose(grids[1].means_s[::2, ::2], grids[0].means_s, rtol=0, atol=1e-18)
    assert plain[0].means_s.shape == (2, 2)


def test_bias_is_taken_off_at_the_decode_lsb():
    # the ring runs 3 % slower than when the model was fitted; the stamps are
    # decoded with the LSB that calibration measures, and the table is made
    # for that LSB, here from a coarser set of training pulses to keep the test short
    lsb = 1.03 * LSB
    training = (np.linspace(0.1985, 0.4035, 11), 20e6 * 5 ** ((np.arange(-1, 17) + 0.37) / 16))
    raw = toa_grid(FIT, FIT, lsb, steps=(8, 8))[0]
    stale = toa_grid(FIT, FIT, lsb, FIT.bias, steps=(8, 8))[0]
    own = toa_grid(FIT, FIT, lsb, bias_table(FIT, lsb, training=training), steps=(8, 8))[0]
    print(f"worst over 9 x 9 points with the LSB 3 % off: {raw.worst_s / PS:.1f} ps raw, {stale.worst_s / PS:.1f} ps "
          f"with the fit's own table, {own.worst_s / PS:.1f} ps with a table at that LSB")
    assert own.worst_s < 20 * PS
    # an Estimator at that LSB makes its own table, at the fit's LSB it takes the fit's
    assert Estimator(FIT, 1.002 * LSB).table is FIT.bias


def test_bias_table_weights_match_its_interpolation():
    from model.temtoa.law import Table
    amplitudes, bandwidths = (0.2, 0.3, 0.4), (20e6, 45e6, 100e6)
    values = np.arange(9.0).reshape(3, 3) * 1e-12
    table = Table(amplitudes, bandwidths, values[:, :, None].tolist())
    a = np.array([0.2, 0.25, 0.39, 0.45, 0.1])
    b = np.array([20e6, 33e6, 99e6, 200e6, 5e6])
    weights = table.node_weights(a, b)
    assert np.allclose(weights @ values.ravel(), table.correction(a, b)[:, 0], rtol=0, atol=1e-18)
    assert np.allclose(weights.sum(axis=1), 1.0)
    curved = Table(amplitudes, bandwidths, values[:, :, None].tolist(), "quadratic")
    assert np.allclose(curved.node_weights(a, b) @ values.ravel(), curved.correction(a, b)[:, 0], rtol=0,
                       atol=1e-18)


def test_bias_table_trains_off_the_points_of_every_judged_grid():
    from model.temtoa.estimate import TRAINING_A, TRAINING_B
    judged_a = np.linspace(0.2, 0.4, 257)
    judged_b = np.log(np.geomspace(20e6, 100e6, 257))
    assert np.min(np.abs(np.subtract.outer(np.array(TRAINING_A), judged_a))) > 1e-5
    assert np.min(np.abs(np.subtract.outer(np.log(TRAINING_B), judged_b))) > 1e-5
    assert min(TRAINING_A) < 0.2 and max(TRAINING_A) > 0.4
    assert min(TRAINING_B) < 20e6 and max(TRAINING_B) > 100e6


def test_holdout_points_are_seeded_in_range_and_off_the_training_pulses():
    from model.temtoa.estimate import TRAINING_A, TRAINING_B, holdout_points
    a, b = holdout_points()
    again_a, again_b = holdout_points()
    assert np.array_equal(a, again_a) and np.array_equal(b, again_b)
    assert not np.array_equal(a, holdout_points(seed=1)[0])
    assert len(a) == len(b) == 400
    assert a.min() >= 0.2 and a.max() <= 0.4 and b.min() >= 20e6 and b.max() <= 100e6
    # spread over the range, B in log
    assert np.ptp(a) > 0.19 and np.ptp(np.log(b)) > 0.95 * np.log(5)
    assert np.min(np.abs(np.subtract.outer(a, np.array(TRAINING_A)))) > 1e-7
    assert np.min(np.abs(np.subtract.outer(np.log(b), np.log(TRAINING_B)))) > 1e-9


def test_holdout_gives_the_worst_of_its_points():
    from concurrent.futures import ThreadPoolExecutor
    from model.temtoa.estimate import PhaseMeans, holdout
    a = np.array([0.22, 0.31, 0.39])
    b = np.array([25e6, 60e6, 95e6])
    worst, worst_a, worst_b = holdout(FIT, FIT, LSB, points=(a, b))
    means = np.abs(PhaseMeans(FIT, FIT, LSB)(a, b)[0])
    assert worst == pytest.approx(means.max())
    assert (worst_a, worst_b) == (a[np.argmax(means)], b[np.argmax(means)])
    # the same on a pool, in chunks
    with ThreadPoolExecutor(2) as pool:
        assert holdout(FIT, FIT, LSB, points=(a[::-1], b[::-1]), pool=pool)[0] == pytest.approx(worst)


def test_precision_is_repeatable():
    first = precision(FIT, FIT, lsb=LSB, trials=200)
    second = precision(FIT, FIT, lsb=LSB, trials=200)
    assert first == second
    assert 30 * PS < first.rms_s < 400 * PS
    quiet = precision(FIT, FIT, lsb=LSB, comparator_noise_v=0.0, timing_noise_s=0.0, trials=200)
    assert quiet.rms_s < first.rms_s


def test_precision_follows_the_jacobian():
    # with a 0.01 ps LSB only the noise is left, and small noise stays linear
    row = np.linalg.inv(jacobian(20 * NS, 0.4, 100e6))[0]
    lsb = 0.01 * PS
    timing = precision(FIT, FIT, lsb=lsb, comparator_noise_v=0.0, timing_noise_s=5 * PS, trials=400)
    assert timing.rms_s == pytest.approx(5 * PS * np.linalg.norm(row), rel=0.15)

    trips = np.array([comparator.trip_v for comparator in FIT.comparators])
    up = fire_bank(20 * NS, 0.4, 100e6, FIT.comparators, trip_v=trips + 1e-4)[0]
    down = fire_bank(20 * NS, 0.4, 100e6, FIT.comparators, trip_v=trips - 1e-4)[0]
    per_volt = (up - down) / 2e-4
    level = precision(FIT, FIT, lsb=lsb, comparator_noise_v=0.5e-3, timing_noise_s=0.0, trials=400)
    assert level.rms_s == pytest.approx(0.5e-3 * np.linalg.norm(row * per_volt), rel=0.15)


def test_memory_of_a_held_pulse():
    # a 400 mV pulse held 101 ns leaves the threshold higher by about
    # 0.4 (1 - exp(-101 ns / tau)) exp(-100.5 ns / tau), 27.7 mV, and the fit
    # then sees a later pulse of less amplitude
    tau = FIT.comparators[0].tau
    offset = 0.4 * -math.expm1(-101 * NS / tau) * math.exp(-100.5 * NS / tau)
    expected = math.log(0.4 / (0.4 - offset)) / (2 * math.pi * 100e6)
    error = memory(FIT, FIT, 100 * NS)
    assert error == pytest.approx(expected, rel=0.15)
    assert abs(memory(FIT, FIT, 20 * tau)) < 0.1 * PS


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.temtoa.estimate", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def printed(output):
    return {key.strip(): float(value) for key, value in (line.split("=") for line in output.splitlines())}


def test_command_line_on_good_codes():
    # stamps of A = 300 mV, B = 60 MHz, ttoa = 20 ns at start phase 0.37
    done = run(CASES / "good_codes.csv", "--fit", CASES / "fit.json")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert set(values) == {"ttoa_ns", "a_mv", "b_mhz", "residual_ps"}
    estimator = Estimator(FIT, LSB)
    reference = estimator.from_stamps(np.array([[631, 654, 687]]))
    assert values["ttoa_ns"] == pytest.approx(reference.ttoa[0] / NS, abs=1e-4)
    assert values["residual_ps"] == pytest.approx(reference.residual_s[0] / PS, abs=0.01)
    assert values["a_mv"] == pytest.approx(reference.a[0] * 1e3, abs=0.01)
    assert values["b_mhz"] == pytest.approx(reference.b[0] / 1e6, abs=1e-3)
    assert abs(values["ttoa_ns"] - 20) < 0.1 and abs(values["a_mv"] - 300) < 30


def test_command_line_with_comparators_in_another_order(tmp_path):
    data = json.loads((CASES / "fit.json").read_text())
    data["comparators"].reverse()
    data["latency_s"].reverse()
    fit = tmp_path / "fit.json"
    fit.write_text(json.dumps(data))
    good = run(CASES / "good_codes.csv", "--fit", CASES / "fit.json")
    reversed_fit = run(CASES / "good_codes.csv", "--fit", fit)
    assert reversed_fit.returncode == 0, reversed_fit.stderr
    assert printed(reversed_fit.stdout) == pytest.approx(printed(good.stdout), abs=2e-4)


@pytest.mark.parametrize("name, message", [
    ("truncated_codes.csv", "2 fields, expected 4"),
    ("garbled_codes.csv", "garbled row"),
    ("missing_codes.csv", "is missing"),
])
def test_command_line_on_bad_codes(name, message):
    assert not (name == "missing_codes.csv" and (CASES / name).exists())
    done = run(CASES / name, "--fit", CASES / "fit.json")
    assert done.returncode == 2
    assert done.stdout == ""
    assert message in done.stderr and name in done.stderr


def test_command_line_on_a_fit_without_a_key(tmp_path):
    data = json.loads((CASES / "fit.json").read_text())
    del data["latency_s"]
    fit = tmp_path / "fit.json"
    fit.write_text(json.dumps(data))
    done = run(CASES / "good_codes.csv", "--fit", fit)
    assert done.returncode == 2 and done.stdout == ""
    assert "latency_s" in done.stderr


def test_command_line_answers_stamps_that_fit_no_pulse(tmp_path):
    codes = tmp_path / "codes.csv"
    codes.write_text("threshold_mv,ts_lsb,lsb_ps,edge_ns\n50,600,35.0,0\n100,630,35.0,0\n150,631,35.0,0\n")
    done = run(codes, "--fit", CASES / "fit.json")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["residual_ps"] > 35 / 2
    assert 150 <= values["a_mv"] <= 800


def test_command_line_on_edges(tmp_path):
    stops = exact_stops(20 * NS, 0.3, 60e6)
    codes = tmp_path / "codes.csv"
    rows = "".join(f"{mv},{int(stop / LSB)},35.0,{stop / NS:.6f}\n" for mv, stop in zip((50, 100, 150), stops))
    codes.write_text("threshold_mv,ts_lsb,lsb_ps,edge_ns\n" + rows)
    done = run(codes, "--fit", CASES / "fit.json", "--edges")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["ttoa_ns"] == pytest.approx(20, abs=2e-3)
    assert values["a_mv"] == pytest.approx(300, abs=0.5)


# residual and bias tables

def test_table_is_exact_at_nodes_and_bilinear_between():
    from model.temtoa.law import Table
    residual = [[[1e-12, 2e-12], [3e-12, 4e-12]], [[5e-12, 6e-12], [7e-12, 10e-12]]]
    table = Table((0.2, 0.4), (20e6, 80e6), residual)
    at_nodes = table.correction([0.2, 0.4, 0.4], [20e6, 20e6, 80e6])
    assert np.allclose(at_nodes, [[1e-12, 2e-12], [5e-12, 6e-12], [7e-12, 10e-12]])
    # halfway in A and in log B (40 MHz) takes the mean of the four corners
    middle = table.correction(0.3, 40e6)[0]
    assert np.allclose(middle, [4e-12, 5.5e-12])
    # held at the edges outside the grid
    assert np.allclose(table.correction(0.6, 200e6)[0], [7e-12, 10e-12])


def test_table_moves_the_prediction_and_the_estimate_follows():
    from dataclasses import replace

    from model.temtoa.law import Table
    shift = 3e-12
    table = Table((0.2, 0.4), (20e6, 100e6), [[[0.0, shift, 0.0]] * 2] * 2)
    corrected = replace(FIT, table=table)
    stops = Predictor.of(corrected)(np.array([20e-9]), np.array([0.3]), np.array([50e6]))
    assert np.allclose(stops - exact_stops(20e-9, 0.3, 50e6), [[0.0, shift, 0.0]])
    # the law alone reads the shifted middle stop as a different pulse, the table does not
    plain = solve_batch(stops, Predictor.of(FIT))
    assert abs(plain.ttoa[0] - 20e-9) > 5e-12
    assert abs(Estimator(corrected, bias=False).from_edges(stops).ttoa[0] - 20e-9) < 0.01e-12


def test_bias_table_is_taken_off_ttoa():
    from model.temtoa.law import Table
    estimator = Estimator(FIT, LSB, bias=False)
    ts = stamp_banks(scaled(tdc_of(FIT), LSB), exact_stops(20e-9, 0.3, 50e6)[None, :])
    plain = estimator.from_stamps(ts)
    estimator.table = Table((0.2, 0.4), (20e6, 100e6), [[[4e-12]] * 2] * 2)
    assert estimator.from_stamps(ts).ttoa[0] == pytest.approx(plain.ttoa[0] - 4e-12, abs=0.01e-12)


# sweep over A and B

def test_sweep_matches_the_estimator_at_each_point():
    from model.temtoa import sweep
    amplitudes, bandwidths, means = sweep.sweep(FIT)
    assert means.shape == (len(amplitudes), len(bandwidths))
    assert np.all(np.isfinite(means))
    i, j = 4, 4
    point = phase_errors(*phase_solutions(FIT, FIT, [amplitudes[i]], [bandwidths[j]], FIT.lsb_s), table=FIT.bias)
    assert math.isclose(means[i, j], point[0], abs_tol=0.01 * PS)


# model beside transistors for one pulse

def channel_codes(path, ttoa, a, b, offset=0.0):
    from model.temtoa.codes import write_codes
    stops = np.ravel(exact_stops(ttoa, a, b)) + offset
    rows = [(round(c.threshold_v * 1000), int(np.floor(stop / LSB)), LSB / PS, stop / NS)
            for c, stop in zip(FIT.comparators, stops)]
    write_codes(path, rows)
    return stops


def test_channel_compares_the_same_pulse(tmp_path):
    from model.temtoa import channel
    from model.temtoa.codes import read_codes
    pulse = {"a": 0.3, "b": 60e6, "ttoa": 4.97e-9}
    stops = channel_codes(tmp_path / "codes.csv", pulse["ttoa"], pulse["a"], pulse["b"])
    compared, (from_stamps, from_edges), reference = channel.compare(read_codes(tmp_path / "codes.csv"), FIT, pulse)
    assert reference == pulse["ttoa"]
    latency = FIT.latency_s
    for bank, ((threshold, stamp, edge, model, model_ts), stop) in enumerate(zip(compared, stops)):
        assert abs(model - edge) < 1e-3 * PS
        assert model_ts == int(np.floor((stop + latency[bank]) / LSB))
    assert from_stamps.converged[0]
    assert abs(from_edges.ttoa[0] - pulse["ttoa"]) < 0.1 * PS


def test_channel_takes_ttoa_from_the_pulse_file(tmp_path):
    from model.temtoa import channel
    from model.temtoa.codes import write_pulse
    write_pulse(tmp_path / "pulse.json", 0.3, 60e6, 6e-9, 1.047e-9)
    assert channel.pulse_of_file(tmp_path / "pulse.json") == pytest.approx({"a": 0.3, "b": 60e6, "ttoa": 4.953e-9})
    text = channel.pulse_of_text("A=0.3 B=60e6 TOA=5n")
    assert text == pytest.approx({"a": 0.3, "b": 60e6, "ttoa": 5e-9 - channel.START_CROSSING})


def test_channel_common_offset_moves_ttoa_one_for_one(tmp_path, capsys):
    # every stop 20 ps late, as a start crossing 20 ps early would make them
    from model.temtoa import channel
    from model.temtoa.codes import write_pulse
    ttoa = 4.975e-9
    channel_codes(tmp_path / "codes.csv", ttoa, 0.3, 60e6, offset=20 * PS)
    write_pulse(tmp_path / "pulse.json", 0.3, 60e6, ttoa + 1e-9, 1e-9)
    fit = tmp_path / "fit.json"
    fit.write_text((CASES / "fit.json").read_text())
    assert channel.main(["--codes", str(tmp_path / "codes.csv"), "--fit", str(fit),
                         "--pulse-file", str(tmp_path / "pulse.json")]) == 0
    output = capsys.readouterr().out
    assert "mean -20.0 ps" in output
    assert "true ttoa from the start crossing: 4.9750 ns" in output


def test_channel_needs_a_pulse(tmp_path, capsys):
    from model.temtoa import channel
    channel_codes(tmp_path / "codes.csv", 5e-9, 0.3, 60e6)
    arguments = ["--codes", str(tmp_path / "codes.csv"), "--fit", str(CASES / "fit.json")]
    with pytest.raises(SystemExit):
        channel.main(arguments)
    assert channel.main(arguments + ["--pulse-file", str(tmp_path / "pulse.json")]) == 2
    assert "pulse file" in capsys.readouterr().err


def test_phase_solutions_on_a_pool_keep_the_order_of_the_points():
    from concurrent.futures import ThreadPoolExecutor
    from model.temtoa.estimate import pooled_phase_solutions
    a = np.array([0.21, 0.26, 0.33, 0.38, 0.4])
    b = np.array([22e6, 90e6, 41e6, 70e6, 33e6])
    plain, shifts, weights = phase_solutions(FIT, FIT, a, b, LSB)
    with ThreadPoolExecutor(3) as pool:
        pooled, pooled_shifts, pooled_weights = pooled_phase_solutions(FIT, FIT, a, b, LSB, pool)
    # the law's searches run over a whole batch, so the last bits differ
    assert np.allclose(shifts, pooled_shifts, rtol=0, atol=1e-20)
    assert np.allclose(weights, pooled_weights, rtol=0, atol=1e-13)
    assert np.allclose(plain.ttoa, pooled.ttoa, rtol=0, atol=1e-18, equal_nan=True)
    assert np.array_equal(plain.converged, pooled.converged)
