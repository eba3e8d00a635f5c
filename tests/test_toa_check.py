import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.temtoa.codes import read_codes, write_codes, write_pulse
from model.temtoa.spice import parse_pulse
from model.temtoa.tdc import Tdc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
# fit with a TDC of LSB 10 ps, start latency 5 ps, bank latencies 1, 2 and 3 ps,
# bins of 8, 12 and eight of 10 ps, and stamp offset 3
TDC_FIT = CASES / "toa_check" / "fit.json"
NO_TDC_FIT = CASES / "estimate" / "fit.json"
OUTPUT = """ttoa_ns = 4.9812
a_mv = 251.30
b_mhz = 32.410
residual_ps = 3.2
"""


def load_check():
    spec = importlib.util.spec_from_file_location("toa_check", ROOT / "benches" / "toa_check.py")
    check = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(check)
    return check


# pulse drawing

def test_pulses_are_seeded_and_in_range():
    check = load_check()
    pulses = check.draw_pulses()
    assert pulses == check.draw_pulses()
    assert len(pulses) == 40
    for pulse in pulses:
        assert 0.2 <= pulse["a"] <= 0.4
        assert 20e6 <= pulse["b"] <= 100e6
        assert 4e-9 <= pulse["toa"] <= 8e-9
    assert pulses != check.draw_pulses(seed=check.SEED + 1)


def test_pulses_spread_over_their_ranges():
    # B is log-uniform, so about half of a large draw lies below the geometric mean
    check = load_check()
    pulses = check.draw_pulses(count=2000)
    b = np.array([pulse["b"] for pulse in pulses])
    assert np.mean(b < math.sqrt(20e6 * 100e6)) == pytest.approx(0.5, abs=0.05)
    toa = np.array([pulse["toa"] for pulse in pulses])
    assert toa.min() < 4.1e-9 and toa.max() > 7.9e-9


def test_fewer_pulses_are_the_first_ones():
    check = load_check()
    assert check.draw_pulses(count=3) == check.draw_pulses()[:3]
    # the twelve pulses of the earlier count are still the first twelve
    assert check.draw_pulses(count=12) == check.draw_pulses()[:12]


def test_pulse_text_is_the_pulse():
    check = load_check()
    for pulse in check.draw_pulses():
        assert parse_pulse(check.pulse_text(pulse)) == pytest.approx(pulse, rel=1e-12)


def test_pulse_numbers():
    check = load_check()
    assert check.selected("3,1,3", check.COUNT) == [1, 3]
    assert check.selected("40", check.COUNT) == [40]
    for text in ["0", "41", "1,x", ""]:
        with pytest.raises(check.CheckError):
            check.selected(text, check.COUNT)


# estimator output

def test_values_of_the_estimator():
    check = load_check()
    values = check.parse_values("solver note: 4 iterations\n" + OUTPUT, check.STAMP_VALUES, "test")
    assert values == {"ttoa_ns": 4.9812, "a_mv": 251.3, "b_mhz": 32.41, "residual_ps": 3.2}
    assert check.parse_values("ttoa_ns = -0.012\n", check.EDGE_VALUES, "test") == {"ttoa_ns": -0.012}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("residual_ps = 3.2\n", ""),
    OUTPUT.replace("4.9812", "4.98 ns"),
    OUTPUT.replace("4.9812", "nan"),
    OUTPUT.replace("a_mv = 251.30", "a_mv = x"),
    OUTPUT + "ttoa_ns = 5.0\n",
    "",
])
def test_damaged_estimator_output_fails(text):
    check = load_check()
    with pytest.raises(check.CheckError):
        check.parse_values(text, check.STAMP_VALUES, "test")


def fake_estimator(tmp_path, output, code=0, failing=None):
    """A command that prints output and exits with code, or exits 1 for codes files named failing."""
    script = tmp_path / "estimator.py"
    script.write_text(f"import sys\n"
                      f"if {failing!r} is not None and sys.argv[1].endswith({failing!r}):\n"
                      f"    sys.stderr.write('error: no pulse fits\\n')\n"
                      f"    sys.exit(1)\n"
                      f"sys.stdout.write({output!r})\nsys.stderr.write('error: no luck\\n')\n"
                      f"sys.exit({code})\n")
    return [sys.executable, str(script)]


def test_estimate_through_the_command_line(tmp_path):
    check = load_check()
    values = check.estimate(tmp_path / "codes.csv", tmp_path / "fit.json", command=fake_estimator(tmp_path, OUTPUT))
    assert values["ttoa_ns"] == 4.9812
    with pytest.raises(check.CheckError, match="no luck"):
        check.estimate(tmp_path / "codes.csv", tmp_path / "fit.json", command=fake_estimator(tmp_path, OUTPUT, 1))


# the model's stamps

# Stop edges and the model's codes, worked by hand. The codes' LSB of 20 ps
# doubles every time of the fit's TDC: start latency 10 ps, bank latencies 2,
# 4 and 6 ps, bin edges at 0, 16, 40, 60, ..., 180 ps of a 200 ps period. With
# u = edge + bank latency - start latency, the code is 3 + 10 turns + bin:
#   50 mV:  u = 507 + 2 - 10 = 499 ps, 2 turns and 99 ps, bin 4 -> 27
#   100 mV: u = 620.5 + 4 - 10 = 614.5 ps, 3 turns and 14.5 ps, bin 0 -> 33
#   150 mV: u = 744.5 + 6 - 10 = 740.5 ps, 3 turns and 140.5 ps, bin 7 -> 40
# Each edge lies within 1.5 ps of a bin edge that another bank's latency or
# the unscaled TDC would cross.
EDGES_NS = {50: 0.507, 100: 0.6205, 150: 0.7445}
MODEL_TS = {50: 27, 100: 33, 150: 40}
CIRCUIT_TS = {50: 27, 100: 34, 150: 39}


def write_circuit_codes(path, ts=CIRCUIT_TS, lsb_ps=20.0):
    write_codes(path, [(threshold, ts[threshold], lsb_ps, edge) for threshold, edge in EDGES_NS.items()])


def test_model_codes_known_answer(tmp_path):
    check = load_check()
    write_circuit_codes(tmp_path / "codes.csv")
    codes = read_codes(tmp_path / "codes.csv")
    differences = check.write_model_codes(tmp_path / "model_codes.csv", codes, check.model_fit(TDC_FIT))
    model = read_codes(tmp_path / "model_codes.csv")
    assert {threshold: row[0] for threshold, row in model.items()} == MODEL_TS
    # the LSB and the edges are the circuit's own
    assert {threshold: row[1:] for threshold, row in model.items()} == {threshold: row[1:]
                                                                        for threshold, row in codes.items()}
    assert differences == {50: 0, 100: 1, 150: -1}
    assert list(differences) == [50, 100, 150]
    assert (tmp_path / "model_codes.csv").read_text().splitlines()[0] == "threshold_mv,ts_lsb,lsb_ps,edge_ns"


def test_model_codes_follow_the_fits_bank_order():
    # bank b is comparators[b]: reversing both gives the same codes a threshold
    check = load_check()
    fit = check.model_fit(TDC_FIT)
    tdc = fit.tdc
    reversed_fit = replace(fit, comparators=fit.comparators[::-1],
                           tdc=Tdc(tdc.lsb_s, tdc.start_latency_s, tdc.bank_latency_s[::-1], tdc.bins_s,
                                   tdc.stamp_offset))
    codes = {threshold: (0, 20.0, edge) for threshold, edge in EDGES_NS.items()}
    assert sorted(check.model_rows(codes, reversed_fit)) == sorted(check.model_rows(codes, fit))
    # the same comparators on swapped latencies give other codes
    swapped = replace(fit, tdc=Tdc(tdc.lsb_s, tdc.start_latency_s, tdc.bank_latency_s[::-1], tdc.bins_s,
                                   tdc.stamp_offset))
    assert sorted(check.model_rows(codes, swapped)) != sorted(check.model_rows(codes, fit))


def test_model_codes_refuse_mismatched_codes(tmp_path):
    check = load_check()
    fit = check.model_fit(TDC_FIT)
    codes = {threshold: (0, 20.0, edge) for threshold, edge in EDGES_NS.items()}
    with pytest.raises(check.CheckError, match="different LSBs"):
        check.model_rows({**codes, 150: (0, 20.5, 0.7445)}, fit)
    with pytest.raises(check.CheckError, match="thresholds"):
        check.model_rows({50: codes[50], 100: codes[100], 200: codes[150]}, fit)
    # a stop before the ring's first count gives no stamp to write
    with pytest.raises(check.CheckError, match="model's codes"):
        check.write_model_codes(tmp_path / "model_codes.csv", {**codes, 50: (0, 20.0, -1.0)}, fit)


def test_a_fit_without_a_tdc_is_refused(tmp_path, capsys):
    check = load_check()
    with pytest.raises(check.CheckError, match="carries no TDC"):
        check.model_fit(NO_TDC_FIT)
    assert check.main(["--corner", "tt", "--fit", str(NO_TDC_FIT), "--out", str(tmp_path), "--no-sim"]) == 2
    assert "carries no TDC" in capsys.readouterr().err
    assert not (tmp_path / "table.md").exists()


def test_a_missing_or_garbled_fit_is_refused(tmp_path):
    check = load_check()
    with pytest.raises(check.CheckError, match="missing"):
        check.model_fit(tmp_path / "fit.json")
    (tmp_path / "fit.json").write_text("{")
    with pytest.raises(check.CheckError, match="not JSON"):
        check.model_fit(tmp_path / "fit.json")
    assert check.main(["--corner", "tt", "--fit", str(tmp_path / "none.json"), "--out", str(tmp_path),
                       "--no-sim"]) == 2


# statistics

def test_statistics_known_answer():
    # mean 2, deviations 1, -6 and 5 give a sample variance of 62 / 2 = 31
    check = load_check()
    for errors in ([3.0, None, -4.0, 7.0], [7.0, -4.0, None, 3.0]):
        mean, spread, rms, found = check.statistics(errors)
        assert (mean, found) == (2.0, 3)
        assert spread == pytest.approx(math.sqrt(31 / 3))
        assert rms == pytest.approx(math.sqrt(74 / 3))


def test_statistics_of_two_values_in_both_orders():
    # 1 and 4: mean 2.5, sample deviation 3 / sqrt 2, so the standard error is 1.5
    check = load_check()
    for errors in ([1.0, 4.0], [4.0, 1.0]):
        mean, spread, rms, found = check.statistics(errors)
        assert mean == 2.5 and found == 2
        assert spread == pytest.approx(1.5)
        assert rms == pytest.approx(math.sqrt(8.5))


def test_statistics_of_too_few_values():
    check = load_check()
    mean, spread, rms, found = check.statistics([None, -2.0])
    assert (mean, rms, found) == (-2.0, 2.0, 1)
    assert math.isnan(spread)
    mean, spread, rms, found = check.statistics([None])
    assert found == 0 and all(math.isnan(value) for value in (mean, spread, rms))


# table

def row_of(number, true, stamps, model, edges, differences, failures=()):
    pulse = {"a": 0.25, "b": 50e6, "toa": 5e-9}
    values = {"a_mv": 250.0, "b_mhz": 50.0}
    return {"number": number, "pulse": pulse, "true": true, "failures": list(failures),
            "stamps": None if stamps is None else {"ttoa_ns": stamps[0], "residual_ps": stamps[1], **values},
            "model": None if model is None else {"ttoa_ns": model, "residual_ps": 0.0, **values},
            "edges": None if edges is None else {"ttoa_ns": edges}, "differences": differences}


def test_table_errors_against_the_true_ttoa():
    check = load_check()
    rows = [row_of(1, 4.97e-9, (4.99, 1.5), 4.98, 4.965, {50: 0, 100: -1, 150: 0}),
            row_of(2, 4.97e-9, (4.95, 0.5), 4.96, None, {50: 1, 100: 0, 150: -2}, ["estimate --edges failed"]),
            row_of(3, 4.97e-9, (4.97, 0.7), None, 4.975, {50: 0, 100: 0, 150: 0},
                   ["estimate of model_codes.csv failed"])]
    text = check.table(rows, "tt")
    assert ("| 1 | 250.0 | 50.00 | 5.000 | 4.9700 | 4.9900 | 20.0 | 4.9800 | 10.0 | 10.0 | -5.0 | 1.5 "
            "| 1 (0/-1/0) |") in text
    assert ("| 2 | 250.0 | 50.00 | 5.000 | 4.9700 | 4.9500 | -20.0 | 4.9600 | -10.0 | -10.0 | failed | 0.5 "
            "| 2 (1/0/-2) |") in text
    assert "| 3 | 250.0 | 50.00 | 5.000 | 4.9700 | 4.9700 | 0.0 | failed | failed | failed | 5.0 | 0.7 | 0 (0/0/0) |" in text
    assert "circuit less model, 50/100/150 mV" in text
    # circuit 20, -20, 0: mean 0, sample deviation 20, standard error 20 / sqrt 3
    assert "| Circuit stamps | +0.0 | 11.5 | 16.3 | 3 |" in text
    assert "| Model stamps | +0.0 | 10.0 | 10.0 | 2 |" in text
    assert "| Circuit less model | +0.0 | 10.0 | 10.0 | 2 |" in text
    assert "| Stop edges | +0.0 | 5.0 | 5.0 | 2 |" in text
    assert "Stamps that differ from the model's: 1 of 3 at 50 mV, 1 of 3 at 100 mV, 1 of 3 at 150 mV, 3 of 9 in all." \
        in text
    assert "- pulse 2: estimate --edges failed" in text
    assert "- pulse 3: estimate of model_codes.csv failed" in text


def test_table_of_failed_rows_only():
    check = load_check()
    text = check.table([row_of(1, None, None, None, None, None, ["codes file x is missing"])], "slow")
    assert "| 1 | 250.0 | 50.00 | 5.000 | failed | failed | failed | failed | failed | failed | failed | failed " \
           "| failed |" in text
    assert "| Circuit stamps | n/a | n/a | n/a | 0 |" in text
    assert "No pulse gave stamps to compare with the model's." in text
    assert "- pulse 1: codes file x is missing" in text


# whole pulses, with the estimator stubbed

def write_case(check, out, number, ts=CIRCUIT_TS):
    here = check.case_dir(out, number, "tt")
    here.mkdir(parents=True)
    write_circuit_codes(here / "codes.csv", ts)
    write_pulse(here / "pulse.json", 0.25, 30e6, 8.3e-9, 1.02e-9)
    return here


def test_a_run_without_codes_is_a_failed_row(tmp_path):
    check = load_check()
    pulse = check.draw_pulses()[0]
    row = check.evaluate(1, pulse, "tt", tmp_path, TDC_FIT, check.model_fit(TDC_FIT), returncode=1)
    assert row["stamps"] is None and row["model"] is None and row["true"] is None and row["differences"] is None
    assert any("code 1" in reason for reason in row["failures"])
    assert any("missing" in reason for reason in row["failures"])


def test_a_run_without_a_pulse_file_fails(tmp_path, monkeypatch):
    check = load_check()
    monkeypatch.setattr(check, "ESTIMATOR", fake_estimator(tmp_path, OUTPUT))
    fit = check.model_fit(TDC_FIT)
    here = check.case_dir(tmp_path, 1, "tt")
    here.mkdir(parents=True)
    write_circuit_codes(here / "codes.csv")
    row = check.evaluate(1, check.draw_pulses()[0], "tt", tmp_path, TDC_FIT, fit)
    assert row["true"] is None
    assert any("pulse file" in reason for reason in row["failures"])
    write_pulse(here / "pulse.json", 0.25, 30e6, 8.3e-9, 1.02e-9)
    row = check.evaluate(1, check.draw_pulses()[0], "tt", tmp_path, TDC_FIT, fit)
    assert row["true"] == pytest.approx(7.28e-9)


def test_a_garbled_codes_file_fails(tmp_path):
    check = load_check()
    here = check.case_dir(tmp_path, 1, "tt")
    here.mkdir(parents=True)
    (here / "codes.csv").write_text((CASES / "estimate" / "garbled_codes.csv").read_text())
    write_pulse(here / "pulse.json", 0.25, 30e6, 8.3e-9, 1.02e-9)
    row = check.evaluate(1, check.draw_pulses()[0], "tt", tmp_path, TDC_FIT, check.model_fit(TDC_FIT))
    assert row["stamps"] is None and row["model"] is None and row["differences"] is None
    assert any("garbled" in reason for reason in row["failures"])


def test_a_pulse_estimated_from_both_stamps(tmp_path, monkeypatch):
    check = load_check()
    monkeypatch.setattr(check, "ESTIMATOR", fake_estimator(tmp_path, OUTPUT))
    here = write_case(check, tmp_path, 1)
    row = check.evaluate(1, check.draw_pulses()[0], "tt", tmp_path, TDC_FIT, check.model_fit(TDC_FIT))
    assert row["failures"] == []
    assert row["stamps"]["ttoa_ns"] == row["model"]["ttoa_ns"] == row["edges"]["ttoa_ns"] == 4.9812
    assert row["differences"] == {50: 0, 100: 1, 150: -1}
    assert {threshold: values[0] for threshold, values in read_codes(here / "model_codes.csv").items()} == MODEL_TS


def test_a_failed_model_estimate_stays_a_listed_failure(tmp_path, monkeypatch, capsys):
    check = load_check()
    monkeypatch.setattr(check, "ESTIMATOR", fake_estimator(tmp_path, OUTPUT, failing="model_codes.csv"))
    write_case(check, tmp_path, 1)
    write_case(check, tmp_path, 2)
    code = check.main(["--corner", "tt", "--fit", str(TDC_FIT), "--out", str(tmp_path), "--no-sim",
                       "--pulses", "1,2", "--jobs", "2"])
    assert code == 1
    text = (tmp_path / "table.md").read_text()
    assert text == capsys.readouterr().out
    rows = [line for line in text.splitlines() if line.startswith("| 1 |") or line.startswith("| 2 |")]
    assert len(rows) == 2
    for line in rows:
        assert line.split(" | ")[7:10] == ["failed", "failed", "failed"]
        assert line.endswith("| 3.2 | 2 (0/1/-1) |")
    for number in (1, 2):
        assert f"- pulse {number}: estimate of " in text
    assert text.count("model_codes.csv failed with code 1: error: no pulse fits") == 2
    assert "| Circuit stamps | " in text and "| Model stamps | n/a | n/a | n/a | 0 |" in text


def test_all_pulses_estimated_exit_zero(tmp_path, monkeypatch, capsys):
    check = load_check()
    monkeypatch.setattr(check, "ESTIMATOR", fake_estimator(tmp_path, OUTPUT))
    write_case(check, tmp_path, 3, ts=MODEL_TS)
    assert check.main(["--corner", "tt", "--fit", str(TDC_FIT), "--out", str(tmp_path), "--no-sim",
                       "--pulses", "3"]) == 0
    text = capsys.readouterr().out
    assert "| 3 | " in text and "| 0.0 | -2298.8 | 3.2 | 0 (0/0/0) |" in text
    assert "0 of 1 at 50 mV, 0 of 1 at 100 mV, 0 of 1 at 150 mV, 0 of 3 in all." in text
    assert "Failures:" not in text
