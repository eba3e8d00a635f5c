import pytest

from model.temtoa.decode import (COUNT_DELAY, PHASE_CODES, bin_to_gray, codes_at, gray_to_bin, phase, stamp,
                                 uses_late)

PERIOD = 80


def taps_of(u):
    return [bit ^ (k % 2 == 0) for k, bit in enumerate(u)]


# phase and Gray count

def test_rest_state_is_last_phase():
    assert phase([1, 0, 1, 0, 1]) == 9


@pytest.mark.parametrize("f", range(10))
def test_every_phase_code(f):
    assert phase(taps_of(PHASE_CODES[f])) == f


def test_gray_sequence():
    sequence = ["000", "001", "011", "010", "110", "111", "101", "100"]
    assert [gray_to_bin([int(bit) for bit in code]) for code in sequence] == list(range(8))
    assert all(gray_to_bin(bin_to_gray(value)) == value for value in range(8))


def test_gray_is_not_binary():
    assert gray_to_bin([1, 1, 1]) == 5
    assert gray_to_bin([1, 0, 0]) == 7


# stop sweep

@pytest.mark.parametrize("delay", [COUNT_DELAY, 3, 5])
def test_sweep_one_counter_period_and_a_wrap(delay):
    for s in range(3 * PERIOD + 10):
        assert stamp(*codes_at(s, delay), delay=delay) == s, s


@pytest.mark.parametrize("delay", range(1, 11))
def test_sweep_every_delay(delay):
    assert [stamp(*codes_at(s, delay), delay=delay) for s in range(2 * PERIOD)] == list(range(2 * PERIOD))


def test_sweep_reads_both_samples():
    chosen = {uses_late(s % 10) for s in range(PERIOD)}
    assert chosen == {True, False}


def test_stale_late_count_is_seen():
    # q_late that failed to advance must move the stamp, or the sweep proves nothing about it
    s = 10 * 3 + COUNT_DELAY - 1
    taps, q, q_late, wraps = codes_at(s)
    assert uses_late(s % 10)
    stale = bin_to_gray((gray_to_bin(q_late) - 1) % 8)
    assert stamp(taps, q, stale, wraps) == s - 10


def test_stale_early_count_is_seen():
    s = 10 * 5 + COUNT_DELAY + 4
    taps, q, q_late, wraps = codes_at(s)
    assert not uses_late(s % 10)
    stale = bin_to_gray((gray_to_bin(q) - 1) % 8)
    assert stamp(taps, stale, q_late, wraps) == s - 10


def test_example_from_the_review():
    # a stop in the sixth count period shows q = 111 (count 5) and no wrap
    s = 50 + COUNT_DELAY + 2
    taps, q, q_late, wraps = codes_at(s)
    assert q == [1, 1, 1] and wraps == 0
    assert stamp(taps, q, q_late, wraps) == s


# bubbles

@pytest.mark.parametrize("code, expected", [
    ((1, 0, 1, 0, 0), 1),   # between 10000 and 11100
    ((1, 1, 1, 0, 1), 3),   # between 11100 and 11111
    ((1, 0, 1, 1, 1), 5),   # between 11111 and 00111
    ((0, 0, 1, 0, 1), 7),
    ((0, 1, 0, 0, 0), 0),   # between 00000 and 11000, across the wrap
    ((1, 0, 0, 0, 1), 9),
    ((1, 1, 0, 1, 1), 4),
    ((0, 1, 1, 0, 0), 2),
])
def test_bubble(code, expected):
    assert phase(taps_of(code)) == expected


@pytest.mark.parametrize("u", [(1, 0, 1, 0, 1), (0, 1, 0, 1, 0)])
def test_two_bubbles_raise(u):
    with pytest.raises(ValueError):
        phase(taps_of(u))


@pytest.mark.parametrize("taps", [[1, 0, 1, 0], [1, 0, 1, 0, 1, 0], [1, 0, 2, 0, 1], [1, 0, None, 0, 1], "10101"[:4]])
def test_garbled_taps_raise(taps):
    with pytest.raises(ValueError):
        phase(taps)


@pytest.mark.parametrize("q", [[1, 1], [1, 0, 0, 1], [0, -1, 0], [0.5, 0, 0]])
def test_garbled_q_raises(q):
    with pytest.raises(ValueError):
        gray_to_bin(q)


def test_bad_wraps_and_delay_raise():
    taps, q, q_late, wraps = codes_at(12)
    with pytest.raises(ValueError):
        stamp(taps, q, q_late, -1)
    with pytest.raises(ValueError):
        stamp(taps, q, q_late, 0.5)
    with pytest.raises(ValueError):
        stamp(taps, q, q_late, wraps, delay=0)
