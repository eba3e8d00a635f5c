import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from scipy.optimize import brentq

from model.temtoa.law import (Comparator, FitError, Pulse, Table, fire_bank, gate, gate_sampled, load_fit, ramp_delay,
                              settle, stop_times, stop_times_sampled)

FIT = Path(__file__).resolve().parent / "cases" / "estimate" / "fit.json"
PS = 1e-12
NS = 1e-9

# A test set, not a fitted corner: k 0.93, tau 1.3 us, pole 10 ps, trip_v
# VTH + 8 mV, t0 0.5 ns and K such that sqrt(K/S') is 0.8 ns on a 100 mV/ns
# vin ramp.
BANK = load_fit(FIT).comparators


def sampled_pulse(pulse, end, step=1e-12):
    t = pulse.ttoa + np.arange(0.0, end - pulse.ttoa, step)
    if pulse.ttoa > 0:
        t = np.concatenate([[0.0], t])
    vin = np.where(t >= pulse.ttoa, pulse.a * -np.expm1(-2 * math.pi * pulse.b * (t - pulse.ttoa)), 0.0)
    return t, vin


def test_test_set_is_as_described():
    for comparator in BANK:
        assert comparator.trip_v == pytest.approx(comparator.threshold_v + 8e-3)
        assert math.sqrt(comparator.K / (comparator.k * 0.1 / NS)) == pytest.approx(0.8 * NS, rel=1e-3)


# closed form against the sampled network

@pytest.mark.parametrize("a, b", [(0.4, 100e6), (0.2, 20e6), (0.3, 300e6), (0.8, 5e6)])
def test_closed_form_matches_sampled_network(a, b):
    pulse = Pulse(5 * NS, a, b)
    end = pulse.ttoa + 4 / (2 * math.pi * b) + 8 * NS
    t, vin = sampled_pulse(pulse, end)
    for comparator in BANK:
        closed = gate(t, pulse, comparator)
        assert np.max(np.abs(gate_sampled(t, vin, comparator) - closed)) < 1e-6
        assert np.max(closed) > 0.8 * comparator.k * a
    closed = stop_times(pulse, BANK)
    sampled = stop_times_sampled(t, vin, BANK)
    assert None not in closed and None not in sampled
    assert np.max(np.abs(np.subtract(closed, sampled))) < 0.01 * PS


def test_gate_droops_with_the_coupling_time_constant():
    comparator = BANK[1]
    pulse = Pulse(0.0, 0.4, 100e6)
    late = np.array([100e-9, 1.4e-6])
    rate, coupling = 2 * math.pi * pulse.b, 1 / comparator.tau
    expected = comparator.k * 0.4 * rate / (rate - coupling) * np.exp(-coupling * late)
    assert np.max(np.abs(gate(late, pulse, comparator) / expected - 1)) < 1e-4


# ramp delay against the firing rule

@pytest.mark.parametrize("slope", [0.03 / NS, 0.1 / NS, 0.3 / NS])
def test_ramp_delay_matches_firing_rule(slope):
    # a coupling time constant of 1 s leaves the ramp undrooped
    bank = [dataclasses.replace(comparator, tau=1.0) for comparator in BANK]
    t = np.array([0.0, 20 * NS])
    stops = stop_times_sampled(t, slope * t, bank)
    for comparator, stop in zip(bank, stops):
        assert stop - comparator.threshold_v / slope == pytest.approx(ramp_delay(slope, comparator), abs=0.01 * PS)


def test_ramp_delay_of_test_set():
    # (0.108/0.93 - 0.1) / (0.1 V/ns) + 0.5 + 0.8 ns + 10 ps
    assert ramp_delay(0.1 / NS, BANK[1]) == pytest.approx(1.4713 * NS, abs=0.1 * PS)


def test_ramp_droop_of_coupling_is_small():
    slope = 0.1 / NS
    t = np.array([0.0, 20 * NS])
    for comparator, stop in zip(BANK, stop_times_sampled(t, slope * t, BANK)):
        droop = stop - comparator.threshold_v / slope - ramp_delay(slope, comparator)
        assert 0 < droop < 3 * PS


def test_gate_ramp_gives_square_root_delay():
    # k = 1 and no pole or threshold offset leave t0 + sqrt(K / S')
    comparator = Comparator(0.1, 1.0, 1e-3, 1e-15, 0.1, 6e-11, 0.5 * NS)
    for slope in (0.05 / NS, 0.2 / NS):
        t = np.array([0.0, 20 * NS])
        stop = stop_times_sampled(t, slope * t, [comparator])[0]
        assert stop - 0.1 / slope == pytest.approx(0.5 * NS + math.sqrt(6e-11 / slope), abs=0.01 * PS)


# equal time constants

def test_input_pole_equal_to_pulse_rate():
    comparator = BANK[1]
    b = 1 / (2 * math.pi * comparator.pole)
    pulse = Pulse(1 * NS, 0.3, b)
    t, vin = sampled_pulse(pulse, 3 * NS, step=0.1 * PS)
    closed = gate(t, pulse, comparator)
    assert np.all(np.isfinite(closed))
    assert np.max(np.abs(closed - gate_sampled(t, vin, comparator))) < 1e-5
    nearby = gate(t, Pulse(1 * NS, 0.3, b * (1 + 1e-7)), comparator)
    assert np.max(np.abs(closed - nearby)) < 1e-7
    closed, sampled = stop_times(pulse, [comparator])[0], stop_times_sampled(t, vin, [comparator])[0]
    assert abs(closed - sampled) < 0.01 * PS


def test_all_time_constants_equal():
    comparator = dataclasses.replace(BANK[1], tau=BANK[1].pole)
    rate = 1 / comparator.pole
    pulse = Pulse(1 * NS, 0.3, rate / (2 * math.pi))
    t = np.linspace(0.0, 2 * NS, 2001)
    x = np.maximum(t - pulse.ttoa, 0.0)
    expected = comparator.k * pulse.a * rate ** 2 * x ** 2 * np.exp(-rate * x) / 2
    assert np.max(np.abs(gate(t, pulse, comparator) - expected)) < 1e-12


def test_coupling_equal_to_pulse_rate():
    b = 50e6
    comparator = dataclasses.replace(BANK[1], tau=1 / (2 * math.pi * b))
    t = np.linspace(0.0, 30 * NS, 3001)
    exact = gate(t, Pulse(0.0, 0.3, b), comparator)
    near = gate(t, Pulse(0.0, 0.3, b * (1 + 1e-6)), comparator)
    assert np.all(np.isfinite(exact)) and np.max(exact) > 0.05
    assert np.max(np.abs(exact - near)) < 1e-6


# no edge

def test_no_edge_below_threshold():
    comparator = BANK[2]
    a = 0.99 * comparator.trip_v / comparator.k
    pulse = Pulse(5 * NS, a, 100e6)
    assert stop_times(pulse, [comparator]) == [None]
    t, vin = sampled_pulse(pulse, 60 * NS, step=5 * PS)
    assert stop_times_sampled(t, vin, [comparator]) == [None]
    assert np.isnan(fire_bank(5 * NS, a, 100e6, [comparator])[0, 0])


def test_no_edge_when_gate_droops_before_the_integral():
    comparator = BANK[1]
    pulse = Pulse(20 * NS, 0.119, 100e6)
    t, vin = sampled_pulse(pulse, 300 * NS, step=5 * PS)
    assert np.max(gate(t, pulse, comparator)) > comparator.trip_v
    assert stop_times(pulse, [comparator]) == [None]
    assert stop_times_sampled(t, vin, [comparator]) == [None]
    # a little more amplitude fires, late
    stronger = Pulse(20 * NS, 0.12, 100e6)
    closed = stop_times(stronger, [comparator])[0]
    t, vin = sampled_pulse(stronger, 300 * NS, step=5 * PS)
    assert closed - stronger.ttoa > 15 * NS
    assert closed == pytest.approx(stop_times_sampled(t, vin, [comparator])[0], abs=0.01 * PS)


def test_mixed_batch_marks_only_missing_edges():
    stops = fire_bank(20 * NS, np.array([0.1, 0.119, 0.12, 0.4]), 100e6, [BANK[1]])[:, 0]
    assert np.isnan(stops[:2]).all() and np.isfinite(stops[2:]).all()


# memory of the level network

def held_pulse(amplitude, width, edge=1 * NS):
    return np.cumsum([0.0, edge, width, edge]), [0.0, amplitude, amplitude, 0.0]


def test_network_remembers_a_held_pulse():
    comparator = BANK[1]
    t, vin = held_pulse(0.4, 100 * NS)
    t, vin = np.append(t, t[-1] + 100 * NS), vin + [0.0]
    g = gate_sampled(t, vin, comparator)
    expected = -comparator.k * 0.4 * -math.expm1(-101 * NS / comparator.tau) * math.exp(-100.5 * NS / comparator.tau)
    assert g[-1] == pytest.approx(expected, rel=0.01)


def test_second_pulse_after_rest_matches_closed_form():
    pulse = Pulse(0.0, 0.4, 100e6)
    t, vin = sampled_pulse(pulse, 20 * NS)
    rested = stop_times(pulse, BANK)
    first_t, first_vin = held_pulse(0.4, 100 * NS)
    long_rest = settle(np.append(first_t, first_t[-1] + 100 * BANK[0].tau), first_vin + [0.0], BANK)
    assert np.max(np.abs(np.subtract(stop_times_sampled(t, vin, BANK, long_rest), rested))) < 0.01 * PS
    short_rest = settle(np.append(first_t, first_t[-1] + 100 * NS), first_vin + [0.0], BANK)
    later = np.subtract(stop_times_sampled(t, vin, BANK, short_rest), rested)
    assert np.all(later > 50 * PS)


def test_comparator_high_at_start_must_fall_first():
    comparator = BANK[1]
    high = [(0.3, 0.0)]
    t = np.array([0.0, 10 * NS])
    assert stop_times_sampled(t, [0.3, 0.3], [comparator], high) == [None]
    t = np.array([0.0, 1 * NS, 5 * NS, 7 * NS, 20 * NS])
    vin = [0.3, 0.0, 0.0, 0.3, 0.3]
    stop = stop_times_sampled(t, vin, [comparator], high)[0]
    assert 5 * NS < stop < 7 * NS + 3 * NS


# leaky, saturating first stage

def staged(tau_c, v_sat, bank=BANK):
    return [dataclasses.replace(comparator, tau_c=tau_c, v_sat=v_sat) for comparator in bank]


@pytest.mark.parametrize("tau_c, v_sat", [(2 * NS, math.inf), (math.inf, 0.04), (-3 * NS, 0.03)])
def test_stage_ramp_delay_matches_closed_form(tau_c, v_sat):
    # Gate ramp k S u from the crossing: with one of the two effects at a
    # time, s(u) has a closed form, and with both the rule is checked on
    # a fine trapezoid sum.
    comparator = staged(tau_c, v_sat)[1]
    rate = comparator.k * 0.1 / NS
    if math.isinf(v_sat):
        leak = 1 / tau_c

        def state(u):
            return rate * (leak * u - 1 + math.exp(-leak * u)) / leak ** 2
    elif math.isinf(tau_c):
        def state(u):
            return v_sat * u - v_sat ** 2 / rate * math.log1p(rate * u / v_sat)
    else:
        def state(u):
            v = np.linspace(0.0, u, 20001)
            drive = rate * v / (1 + rate * v / v_sat) * np.exp(-(u - v) / tau_c)
            return float(np.sum(0.5 * (drive[1:] + drive[:-1]) * np.diff(v)))
    rise = brentq(lambda u: state(u) - comparator.K / 2, 0.0, 20 * NS, xtol=1e-18)
    plain = ramp_delay(0.1 / NS, dataclasses.replace(comparator, tau_c=math.inf, v_sat=math.inf))
    expected = plain - math.sqrt(comparator.K / rate) + rise
    assert ramp_delay(0.1 / NS, comparator) == pytest.approx(expected, abs=0.01 * PS)


def test_stage_slows_the_edge_by_a_known_amount():
    # 40 mV of saturation on a 0.1 V/ns gate ramp: the rise from the crossing
    # grows from sqrt(K/kS) = 0.8 ns to 1.3565 ns, the root of V u - V^2/(kS) ln(1 + kS u/V) = K/2.
    comparator = staged(math.inf, 0.04)[1]
    extra = ramp_delay(0.1 / NS, comparator) - ramp_delay(0.1 / NS, BANK[1])
    assert extra == pytest.approx(0.5565 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("a, b", [(0.4, 100e6), (0.2, 20e6), (0.3, 300e6)])
def test_stage_closed_form_matches_sampled_network(a, b):
    bank = staged(2.5 * NS, 0.05)
    pulse = Pulse(5 * NS, a, b)
    t, vin = sampled_pulse(pulse, pulse.ttoa + 4 / (2 * math.pi * b) + 8 * NS)
    closed = stop_times(pulse, bank)
    sampled = stop_times_sampled(t, vin, bank)
    assert None not in closed and None not in sampled
    assert np.max(np.abs(np.subtract(closed, sampled))) < 0.02 * PS
    # the leak and the saturation both delay the edge
    assert min(np.subtract(closed, stop_times(pulse, BANK))) > 10 * PS


def test_stage_tends_to_the_plain_law():
    a = np.linspace(0.2, 0.4, 7)
    b = np.geomspace(5e6, 300e6, 7)
    plain = fire_bank(0.0, a, b, BANK)
    near = fire_bank(0.0, a, b, staged(1e3, 1e6))
    assert np.all(np.isfinite(plain))
    assert np.max(np.abs(near - plain)) < 0.01 * PS


def test_leaky_stage_gives_no_edge_below_its_static_trip():
    # s settles at (g - trip_v) tau_c, short of K/2 when the overdrive is below K / (2 tau_c)
    comparator = staged(0.1 * NS, math.inf)[1]
    static = comparator.trip_v + comparator.K / (2 * comparator.tau_c)
    low, high = (static / comparator.k) * np.array([0.98, 1.2])
    stops = fire_bank(0.0, np.array([low, high]), 20e6, [comparator])[:, 0]
    assert np.isnan(stops[0]) and np.isfinite(stops[1])


def test_quadratic_table_is_exact_on_a_parabola():
    amplitudes, bandwidths = (0.2, 0.25, 0.3, 0.4), (20e6, 50e6, 100e6)

    def surface(a, b):
        x = np.log(b)
        return (1 + 2 * a - 3 * a * a) * (0.5 - x / 20 + (x / 20) ** 2) * PS

    nodes = [[[surface(a, b)] for b in bandwidths] for a in amplitudes]
    a = np.array([0.21, 0.27, 0.33, 0.39])
    b = np.array([22e6, 90e6, 35e6, 61e6])
    quadratic = Table(amplitudes, bandwidths, nodes, "quadratic").correction(a, b)[:, 0]
    assert np.max(np.abs(quadratic - surface(a, b))) < 1e-6 * PS
    linear = Table(amplitudes, bandwidths, nodes).correction(a, b)[:, 0]
    assert np.max(np.abs(linear - surface(a, b))) > 1e-3 * PS


# fit file

def test_fit_loads():
    fit = load_fit(FIT)
    assert fit.corner == "test" and len(fit.latency_s) == 3
    assert [comparator.threshold_v for comparator in fit.comparators] == [0.05, 0.1, 0.15]


@pytest.mark.parametrize("drop", ["lsb_s", "latency_s", "comparators", "corner"])
def test_fit_without_a_key_fails(tmp_path, drop):
    data = json.loads(FIT.read_text())
    del data[drop]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match=drop):
        load_fit(path)


def test_fit_without_a_comparator_key_fails(tmp_path):
    data = json.loads(FIT.read_text())
    del data["comparators"][1]["K"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match=r"comparators\[1\] lacks the key K"):
        load_fit(path)


def test_garbled_and_missing_fit_fail(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(FIT.read_text()[:200])
    with pytest.raises(FitError, match="not JSON"):
        load_fit(path)
    with pytest.raises(FitError, match="missing"):
        load_fit(tmp_path / "none.json")


def test_fit_without_stage_keys_has_a_plain_stage():
    for comparator in load_fit(FIT).comparators:
        assert math.isinf(comparator.tau_c) and math.isinf(comparator.v_sat)


def test_fit_with_stage_keys_loads(tmp_path):
    data = json.loads(FIT.read_text())
    data["comparators"][2].update({"tau_c": -2.5e-9, "v_sat": 0.06})
    data["table"] = {"amplitudes": [0.2, 0.3, 0.4], "bandwidths": [2e7, 1e8],
                     "residual_s": [[[0.0] * 3] * 2] * 3, "interpolation": "quadratic"}
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    fit = load_fit(path)
    assert (fit.comparators[2].tau_c, fit.comparators[2].v_sat) == (-2.5e-9, 0.06)
    assert math.isinf(fit.comparators[1].tau_c)
    assert fit.table.interpolation == "quadratic"


@pytest.mark.parametrize("key, value, message", [("tau_c", 0, "tau_c must not be zero"),
                                                 ("tau_c", "fast", "tau_c is not a finite number"),
                                                 ("v_sat", -0.05, "v_sat must be positive"),
                                                 ("v_sat", None, "v_sat is not a finite number")])
def test_fit_with_garbled_stage_key_fails(tmp_path, key, value, message):
    data = json.loads(FIT.read_text())
    data["comparators"][0][key] = value
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match=message):
        load_fit(path)


def test_fit_with_unknown_interpolation_fails(tmp_path):
    data = json.loads(FIT.read_text())
    data["table"] = {"amplitudes": [0.2, 0.4], "bandwidths": [2e7, 1e8], "residual_s": [[[0.0] * 3] * 2] * 2,
                     "interpolation": "cubic"}
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match="interpolation"):
        load_fit(path)


def test_quadratic_table_runs_on_above_the_top_nodes_and_is_held_below():
    nodes = [[[0.0], [1.0]], [[1.0], [2.0]], [[3.0], [4.0]]]
    a = np.array([0.1, 0.5, 0.5])
    b = np.array([20e6, 100e6, 10e6])
    quadratic = Table((0.2, 0.3, 0.4), (20e6, 100e6), nodes, "quadratic").correction(a, b)[:, 0]
    assert quadratic == pytest.approx([0.0, 6.0, 5.0])
    linear = Table((0.2, 0.3, 0.4), (20e6, 100e6), nodes).correction(a, b)[:, 0]
    assert linear == pytest.approx([0.0, 4.0, 3.0])
