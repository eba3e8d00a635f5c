import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model.temtoa.codes import write_codes, write_pulse
from model.temtoa.spice import parse_pulse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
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
    assert len(pulses) == 12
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


def test_pulse_text_is_the_pulse():
    check = load_check()
    for pulse in check.draw_pulses():
        assert parse_pulse(check.pulse_text(pulse)) == pytest.approx(pulse, rel=1e-12)


def test_pulse_numbers():
    check = load_check()
    assert check.selected("3,1,3", 12) == [1, 3]
    for text in ["0", "13", "1,x", ""]:
        with pytest.raises(check.CheckError):
            check.selected(text, 12)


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


def fake_estimator(tmp_path, output, code=0):
    script = tmp_path / "estimator.py"
    script.write_text(f"import sys\nsys.stdout.write({output!r})\nsys.stderr.write('error: no luck\\n')\n"
                      f"sys.exit({code})\n")
    return [sys.executable, str(script)]


def test_estimate_through_the_command_line(tmp_path):
    check = load_check()
    values = check.estimate(tmp_path / "codes.csv", tmp_path / "fit.json", command=fake_estimator(tmp_path, OUTPUT))
    assert values["ttoa_ns"] == 4.9812
    with pytest.raises(check.CheckError, match="no luck"):
        check.estimate(tmp_path / "codes.csv", tmp_path / "fit.json", command=fake_estimator(tmp_path, OUTPUT, 1))


# table

def test_statistics_known_answer():
    check = load_check()
    mean, rms, found = check.statistics([3.0, None, -4.0, 7.0])
    assert (mean, found) == (2.0, 3)
    assert rms == pytest.approx(math.sqrt(74 / 3))
    assert check.statistics([None])[2] == 0


def test_table_errors_against_the_true_ttoa():
    check = load_check()
    pulse = {"a": 0.25, "b": 50e6, "toa": 5e-9}
    rows = [{"number": 1, "pulse": pulse, "true": 4.97e-9, "failures": [],
             "stamps": {"ttoa_ns": 4.99, "a_mv": 250.0, "b_mhz": 50.0, "residual_ps": 1.5},
             "edges": {"ttoa_ns": 4.965}},
            {"number": 2, "pulse": pulse, "true": 4.97e-9, "failures": ["estimate --edges failed"],
             "stamps": {"ttoa_ns": 4.95, "a_mv": 250.0, "b_mhz": 50.0, "residual_ps": 0.5}, "edges": None}]
    text = check.table(rows, "tt")
    assert "| 1 | 250.0 | 50.00 | 5.000 | 4.9700 | 4.9900 | 20.0 | -5.0 | 1.5 |" in text
    assert "| 2 | 250.0 | 50.00 | 5.000 | 4.9700 | 4.9500 | -20.0 | failed | 0.5 |" in text
    assert "stamps at tt, the error is +0.0 ps mean and 20.0 ps rms over 2 of 2 pulses" in text
    assert "edges at tt, the error is -5.0 ps mean and 5.0 ps rms over 1 of 2 pulses" in text
    assert "- pulse 2: estimate --edges failed" in text


def test_a_run_without_codes_is_a_failed_row(tmp_path):
    check = load_check()
    pulse = check.draw_pulses()[0]
    row = check.evaluate(1, pulse, "tt", tmp_path, CASES / "estimate" / "fit.json", returncode=1)
    assert row["stamps"] is None and row["true"] is None
    assert any("code 1" in reason for reason in row["failures"])
    assert any("missing" in reason for reason in row["failures"])


def test_a_run_without_a_pulse_file_fails(tmp_path):
    check = load_check()
    here = check.case_dir(tmp_path, 1, "tt")
    here.mkdir(parents=True)
    write_codes(here / "codes.csv", [(50, 100, 35.0, 3.5), (100, 150, 35.0, 5.3), (150, 200, 35.0, 7.0)])
    row = check.evaluate(1, check.draw_pulses()[0], "tt", tmp_path, CASES / "estimate" / "fit.json")
    assert row["true"] is None
    assert any("pulse file" in reason for reason in row["failures"])
    write_pulse(here / "pulse.json", 0.25, 30e6, 8.3e-9, 1.02e-9)
    row = check.evaluate(1, check.draw_pulses()[0], "tt", tmp_path, CASES / "estimate" / "fit.json")
    assert row["true"] == pytest.approx(7.28e-9)
