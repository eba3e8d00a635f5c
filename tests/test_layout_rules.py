import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def make(shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for number, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def tie(x1, y1, x2, y2):
    return [(1, 0, x1, y1, x2, y2), (14, 0, x1, y1, x2, y2)]


def test_latchup_distance_known():
    layout, cell = make(tie(0, 0, 1, 1) + [(1, 0, 25, 0, 26, 1)])
    area, worst, where = rules.latchup(layout, cell)
    assert area == pytest.approx(1.0)
    assert worst == pytest.approx(25.0, abs=0.05)
    assert where[0] == pytest.approx(26.0, abs=0.05)


def test_latchup_ignores_active_in_well():
    layout, cell = make(tie(0, 0, 1, 1) + [(1, 0, 40, 0, 41, 1), (31, 0, 39, -1, 42, 2)])
    assert rules.latchup(layout, cell)[2] is None


@pytest.mark.parametrize("order", [(5, 30), (30, 5)])
def test_latchup_worst_in_both_orders(order):
    shapes = tie(0, 0, 1, 1)
    for offset in order:
        shapes.append((1, 0, 1 + offset - 1, 0, 1 + offset, 1))
    layout, cell = make(shapes)
    assert rules.latchup(layout, cell)[1] == pytest.approx(30.0, abs=0.05)


def test_latchup_without_tie_fails(tmp_path):
    layout, cell = make([(1, 0, 0, 0, 1, 1)])
    path = tmp_path / "untied.gds"
    layout.write(str(path))
    assert rules.check(str(path)) >= 1


@pytest.mark.parametrize("gap, ok", [(0.20, False), (0.25, True)])
def test_wide_metal1_spacing(gap, ok):
    layout, cell = make([(8, 0, 0, 0, 0.5, 5), (8, 0, 0.5 + gap, 1, 0.7 + gap, 4)])
    count, closest, _ = rules.wide_spacing(layout, cell, (8, 0), 0.3, 1.0, 0.22)
    assert count == 1
    assert closest == pytest.approx(gap)
    assert (closest >= 0.22) == ok


def test_narrow_and_short_runs_are_not_judged():
    layout, cell = make([(8, 0, 0, 0, 0.2, 5), (8, 0, 0.4, 0, 0.6, 5)])
    assert rules.wide_spacing(layout, cell, (8, 0), 0.3, 1.0, 0.22)[0] == 0
    layout, cell = make([(8, 0, 0, 0, 0.5, 5), (8, 0, 0.7, 1, 0.9, 1.8)])
    assert rules.wide_spacing(layout, cell, (8, 0), 0.3, 1.0, 0.22)[1] is None


@pytest.mark.parametrize("gaps", [(0.30, 0.26), (0.26, 0.30)])
def test_wide_metal2_closest_in_both_orders(gaps):
    left, right = gaps
    layout, cell = make([(10, 0, 0, 0, 0.5, 5), (10, 0, -left - 0.2, 0, -left, 5),
                         (10, 0, 0.5 + right, 0, 0.7 + right, 5)])
    assert rules.wide_spacing(layout, cell, (10, 0), 0.39, 1.0, 0.24)[1] == pytest.approx(0.26)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(Exception):
        rules.check(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05not a gds file at all")
    with pytest.raises(Exception):
        rules.check(str(garbled))
    assert rules.main([]) != 0
