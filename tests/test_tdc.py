import json

import numpy as np
import pytest

from model.temtoa.decode import STAMP_OFFSET
from model.temtoa.tdc import Tdc, centres, from_dict, scaled, stamps, to_dict

LSB = 40e-12
START = 4.1 * LSB
LATENCY = (5.3 * LSB, 5.6 * LSB, 5.0 * LSB)
# alternating rising and falling tap edges, 15 % apart, as at the slow corner
UNEQUAL = tuple(LSB * (1.075 if j % 2 == 0 else 0.925) for j in range(10))


def uniform():
    return Tdc(LSB, START, LATENCY, (LSB,) * 10)


def unequal():
    return Tdc(LSB, START, LATENCY, UNEQUAL)


def instants(tdc, u, bank):
    """Stop times whose sampling instant lies u after the count-0 t0 fall."""
    return np.asarray(u) - tdc.bank_latency_s[bank] + tdc.start_latency_s


# stamps

def test_uniform_bins_count_whole_lsb():
    tdc = uniform()
    u = np.array([0.01, 0.99, 1.01, 7.5, 9.99, 10.01, 23.4, 80.2, 161.7]) * LSB
    for bank in range(3):
        expected = STAMP_OFFSET + np.floor(u / LSB)
        assert np.array_equal(stamps(tdc, instants(tdc, u, bank), bank), expected)


def test_first_bin_reads_the_offset():
    tdc = unequal()
    u = np.array([0.0, 0.5, 1.0]) * UNEQUAL[0]
    assert list(stamps(tdc, instants(tdc, u[:2], 0), 0)) == [STAMP_OFFSET] * 2
    assert stamps(tdc, instants(tdc, u[2] * 1.0001, 0), 0) == STAMP_OFFSET + 1


def test_unequal_bins_follow_their_edges():
    tdc = unequal()
    edges = np.concatenate(([0.0], np.cumsum(UNEQUAL)))
    for j in range(10):
        inside = instants(tdc, [edges[j] + 0.02 * LSB, edges[j + 1] - 0.02 * LSB], 2)
        assert list(stamps(tdc, inside, 2)) == [STAMP_OFFSET + j] * 2

    # a point that uniform bins put in bin 1 lies in the long bin 0 here
    u = 1.03 * LSB
    assert stamps(tdc, instants(tdc, u, 0), 0) == STAMP_OFFSET
    assert stamps(uniform(), instants(uniform(), u, 0), 0) == STAMP_OFFSET + 1


def test_stamps_repeat_every_period():
    tdc = unequal()
    u = np.linspace(0.0, 10 * LSB, 173, endpoint=False) + 0.001 * LSB
    base = stamps(tdc, instants(tdc, u, 1), 1)
    for turns in (1, 3, 8, 27):
        shifted = stamps(tdc, instants(tdc, u + turns * 10 * LSB, 1), 1)
        assert np.array_equal(shifted, base + 10 * turns)


def test_negative_instants_count_down():
    tdc = unequal()
    edges = np.cumsum(UNEQUAL)
    # just before the count-0 fall is the last bin of the period before
    assert stamps(tdc, instants(tdc, -0.01 * LSB, 0), 0) == STAMP_OFFSET - 1
    assert stamps(tdc, instants(tdc, edges[8] - 10 * LSB + 0.01 * LSB, 0), 0) == STAMP_OFFSET - 1
    assert stamps(tdc, instants(tdc, edges[8] - 10 * LSB - 0.01 * LSB, 0), 0) == STAMP_OFFSET - 2
    assert stamps(tdc, instants(tdc, -20 * LSB + 0.01 * LSB, 0), 0) == STAMP_OFFSET - 20


def test_latencies_carry_their_signs():
    tdc = uniform()
    x = np.array([20.7 * LSB])
    # a longer bank latency samples later and reads more
    assert stamps(tdc, x, 1) - stamps(tdc, x, 2) == 1
    later = Tdc(LSB, START + LSB, LATENCY, (LSB,) * 10)
    assert stamps(later, x, 0) == stamps(tdc, x, 0) - 1
    assert stamps(tdc, x, 0) == STAMP_OFFSET + 21


def test_banks_broadcast():
    tdc = unequal()
    x = np.array([[15.2], [31.9]]) * LSB
    banks = np.arange(3)
    table = stamps(tdc, x, banks)
    assert table.shape == (2, 3)
    for bank in banks:
        assert np.array_equal(table[:, bank], stamps(tdc, x[:, 0], bank))


# centres

def test_centres_sit_in_the_middle_of_their_bins():
    tdc = unequal()
    edges = np.concatenate(([0.0], np.cumsum(UNEQUAL)))
    ts = STAMP_OFFSET + np.arange(-10, 30)
    got = centres(tdc, ts, 1)
    k = ts - STAMP_OFFSET
    turns, j = np.divmod(k, 10)
    u = turns * 10 * LSB + 0.5 * (edges[j] + edges[j + 1])
    assert np.allclose(got, instants(tdc, u, 1), rtol=0, atol=1e-18)
    assert np.array_equal(stamps(tdc, got, 1), ts)


def test_round_trip_over_the_start_phase_is_unbiased():
    for tdc in (uniform(), unequal()):
        for bank in range(3):
            x = 60 * LSB + np.linspace(0.0, 10 * LSB, 20000, endpoint=False)
            error = centres(tdc, stamps(tdc, x, bank), bank) - x
            assert abs(np.mean(error)) < 1e-3 * LSB
            assert np.max(np.abs(error)) <= max(UNEQUAL) / 2 + 1e-18


def test_centres_with_an_lsb_scale_every_time():
    tdc = unequal()
    ts = STAMP_OFFSET + np.arange(0, 40)
    assert np.allclose(centres(tdc, ts, 2, lsb=2 * LSB), 2 * centres(tdc, ts, 2), rtol=1e-12, atol=0)
    assert np.allclose(centres(tdc, ts, 2, lsb=LSB), centres(tdc, ts, 2), rtol=1e-12, atol=0)


# scaling

def test_scaled_moves_every_time():
    tdc = scaled(unequal(), 1.5 * LSB)
    assert tdc.lsb_s == pytest.approx(1.5 * LSB)
    assert tdc.start_latency_s == pytest.approx(1.5 * START)
    assert tdc.bank_latency_s == pytest.approx(tuple(1.5 * t for t in LATENCY))
    assert tdc.bins_s == pytest.approx(tuple(1.5 * t for t in UNEQUAL))
    assert tdc.stamp_offset == STAMP_OFFSET
    x = np.linspace(0, 200 * LSB, 500)
    assert np.array_equal(stamps(tdc, 1.5 * x, 1), stamps(unequal(), x, 1))


def test_scaled_rejects_a_bad_lsb():
    for lsb in (0.0, -LSB, float("nan")):
        with pytest.raises(ValueError):
            scaled(uniform(), lsb)


# JSON form

def test_dict_round_trip():
    tdc = unequal()
    data = json.loads(json.dumps(to_dict(tdc)))
    assert from_dict(data, "fit.json") == tdc


def broken(change):
    data = to_dict(unequal())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda d: d.pop("bins_s"),
    lambda d: d.pop("stamp_offset"),
    lambda d: d.update(bins_s=d["bins_s"][:9]),
    lambda d: d.update(bins_s=d["bins_s"] + [LSB]),
    lambda d: d.update(bank_latency_s=d["bank_latency_s"][:2]),
    lambda d: d.update(lsb_s=2 * LSB),
    lambda d: d.update(lsb_s=-LSB),
    lambda d: d.update(lsb_s="40p"),
    lambda d: d.update(start_latency_s=float("nan")),
    lambda d: d.update(bank_latency_s=[LSB, float("inf"), LSB]),
    lambda d: d["bins_s"].__setitem__(3, -d["bins_s"][3]),
    lambda d: d["bins_s"].__setitem__(3, 2 * d["bins_s"][3]),
    lambda d: d.update(bins_s=None),
    lambda d: d.update(stamp_offset=-2.5),
    lambda d: d.update(spare=1),
])
def test_from_dict_rejects_a_broken_tdc(change):
    with pytest.raises(ValueError, match="fit.json"):
        from_dict(broken(change), "fit.json")


def test_from_dict_rejects_what_is_no_object():
    for data in (None, [], "tdc", 3):
        with pytest.raises(ValueError, match="fit.json"):
            from_dict(data, "fit.json")
