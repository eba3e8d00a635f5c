import importlib.util
from pathlib import Path

import pytest

from model.temtoa.decode import STAMP_OFFSET, WINDOW, codes_at, count_start, logic_stamp
from tb.cases import (CORNERS, PERIOD, PICOSECOND, SETTLED, UNSETTLED, Bank, CaseError, Measurement, Timing,
                      all_cases, case_lines, expect, overflow_stage, ref_stops, stage_of, stop_at, wrap_edge,
                      write_cases)

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# decode additions

def test_count_start_matches_codes_at():
    for s in range(1, 3 * PERIOD):
        early = (s - 1) // 10
        assert count_start(early) <= s < count_start(early + 1)


def test_logic_stamp_saturates():
    assert logic_stamp(*codes_at(200)) == 200 + STAMP_OFFSET
    assert logic_stamp(*codes_at(WINDOW - STAMP_OFFSET - 1)) == WINDOW - 1
    assert logic_stamp(*codes_at(WINDOW - STAMP_OFFSET)) == WINDOW - 1
    assert logic_stamp(*codes_at(330000)) == WINDOW - 1


# timing convention

@pytest.mark.parametrize("corner", CORNERS)
def test_stop_lands_in_its_stage(corner):
    timing = Timing(CORNERS[corner], 0)
    for stage in range(0, 200, 7):
        for eighths in (1, 4, 7):
            assert stage_of(timing, stop_at(timing, stage, eighths)) == stage


def test_wraps_follow_the_count():
    timing = Timing(CORNERS["fast"], 0)
    fall = wrap_edge(timing, 1, False)
    assert (fall - timing.ring_start) // timing.lsb == count_start(8)
    assert wrap_edge(timing, 0, True) - wrap_edge(timing, 0, False) == PERIOD // 2 * timing.lsb


def test_overflow_wrap_is_the_first_past_the_window():
    stage = overflow_stage()
    assert stage + STAMP_OFFSET >= WINDOW
    assert stage - PERIOD + STAMP_OFFSET < WINDOW


# calibration

def calibration(rise, edge=2):
    return Measurement("cal", "fast", 1, [Bank(), Bank(), Bank()], cal=True, cal_edge=edge,
                       ref_period=20000 * PICOSECOND, ref_high=10000 * PICOSECOND, ref_rise=rise)


def test_first_rise_after_start_is_skipped():
    # ref_clk low at start: its next rise has no fall after start before it
    stops = ref_stops(calibration(4000 * PICOSECOND, 16))
    assert stops[0] == stops[2] == 24000 * PICOSECOND
    assert stops[1] - stops[0] == 15 * 20000 * PICOSECOND


def test_start_while_ref_clk_high():
    assert ref_stops(calibration(-3000 * PICOSECOND))[0] == 17000 * PICOSECOND


def test_fall_at_start_is_refused():
    with pytest.raises(CaseError):
        ref_stops(calibration(-10000 * PICOSECOND))


# expected results

def test_start_near_a_stamp_is_refused():
    timing = Timing(CORNERS["fast"], 0)
    stop = stop_at(timing, 100)
    high = stop + timing.hit + (UNSETTLED + SETTLED) / 2 * timing.lsb
    with pytest.raises(CaseError):
        expect(Measurement("near", "fast", high, [Bank([(stop, stop + 1000)], stop=stop), Bank(), Bank()]))


def test_start_near_the_overflow_wrap_is_refused():
    timing = Timing(CORNERS["fast"], 0)
    high = timing.ring_start + overflow_stage() * timing.lsb
    with pytest.raises(CaseError):
        expect(Measurement("edge", "fast", high, [Bank(), Bank(), Bank()]))


def test_cases_cover_every_kind():
    cases = all_cases()
    names = [case.name for case in cases]
    assert len(set(names)) == len(names)
    stages = {expect(case)[0][0]["stage"] % PERIOD for case in cases if "_sweep_" in case.name}
    assert stages == set(range(PERIOD))
    assert {case.cal_edge for case in cases if case.cal} >= {2, 16}
    assert any(expect(case)[1] for case in cases) and not all(expect(case)[1] for case in cases)


def test_case_file(tmp_path):
    count = write_cases(tmp_path / "cases.txt")
    lines = (tmp_path / "cases.txt").read_text().splitlines()
    assert lines[0] == f"cases {count}" and lines[-1] == "end"
    assert len(lines) == 2 + 5 * count


def test_bank_line_holds_the_codes():
    timing = Timing(CORNERS["slow"], 0)
    stop = stop_at(timing, 163)
    measurement = Measurement("one", "slow", stop + 400 * timing.lsb, [Bank(), Bank([(stop, stop + 1000)], stop=stop),
                                                                         Bank()])
    line = case_lines(measurement)[3].split()
    taps, q, q_late, _ = codes_at(163)
    assert line[8:11] == ["".join(map(str, reversed(taps))), "".join(map(str, q)), "".join(map(str, q_late))]
    assert line[11:] == ["1", str(163 + STAMP_OFFSET)]


# run summaries

def test_run_summary_is_cross_checked():
    bench = load_bench()
    good = ("logic_tb: FAIL a: ts0 is 3, expected 4\n"
            "logic_tb: measurements 1, checks 9, failures 1, unknown 0\n"
            "logic_tb: done\n")
    assert len(bench.read_run("logic_tb", 0, good)) == 1
    with pytest.raises(bench.BenchError):
        bench.read_run("logic_tb", 0, good.replace("failures 1", "failures 0"))
    with pytest.raises(bench.BenchError):
        bench.read_run("logic_tb", 0, good.replace("logic_tb: done\n", ""))
    with pytest.raises(bench.BenchError):
        bench.read_run("logic_tb", 1, good)
