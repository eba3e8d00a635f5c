import numpy as np
import pytest

from benches.convergence import largest
from model.temtoa import spice
from model.temtoa.spice import CONVERGED, NATURAL, Step


def test_a_step_sets_method_and_tolerance_in_the_deck_and_for_xspice():
    step = Step("trap", 0.5)
    assert step.lines() == [".option method=trap trtol=0.5"]
    assert step.control() == ["set xtrtol=0.5"]
    assert str(Step("gear", 7.0, 4e-12)) == "gear, trtol 7, 4 ps"
    assert CONVERGED.method == "trap" and CONVERGED.trtol < NATURAL.trtol


@pytest.fixture
def decks(monkeypatch):
    """The decks that transient() writes, by name, each answered with a two-point waveform of node a."""
    written = {}

    def fake_run(env, name, lines, transient_op=False):
        written[name] = lines
        (env["dir"] / f"{name}.txt").write_text(" time v(a)\n 0 0\n 1e-9 1\n")
        return ""

    monkeypatch.setattr(spice, "run_deck", fake_run)
    return written


def test_transient_puts_the_step_after_the_header_and_before_the_run(tmp_path, decks):
    env = {"dir": tmp_path}
    waves = spice.transient(env, "deck", ["title", ".include header"], ["a"], 1e-9, 1e-11,
                            control=["set foo"], method=Step("trap", 1.0, 2e-12))
    lines = decks["deck"]
    assert lines.index(".option method=trap trtol=1") > lines.index(".include header")
    assert ".tran 1.000e-11 1.000000e-09 0 2.000e-12" in lines
    control = lines[lines.index(".control"):]
    assert control.index("set xtrtol=1") < control.index("set foo") < control.index("run")
    assert np.allclose(waves["a"], [0, 1])


def test_transient_without_a_step_leaves_the_header_options(tmp_path, decks):
    spice.transient({"dir": tmp_path}, "deck", ["title"], ["a"], 1e-9, 1e-11)
    assert not any(line.startswith(".option") for line in decks["deck"])
    assert ".tran 1.000e-11 1.000000e-09" in decks["deck"]


def test_largest_takes_the_magnitude_and_leaves_out_missing_values():
    assert largest([0.001, -0.004, np.nan, 0.002]) == pytest.approx(0.004)
    assert largest([[-0.003], [0.0025]]) == pytest.approx(0.003)
    assert np.isnan(largest([np.nan]))
