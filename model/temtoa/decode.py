"""Reference decode of the latched TDC codes into timestamps in LSB."""

RING_STAGES = 5
RING_PHASES = 10
PRESCALE = 8

# A stop in stage s reads the count (s + 1 - COUNT_DELAY) // 10. The prescaler
# runs on t3, so the latches see q move near the start of stage 10k + 1 and the
# reset count 0 fits from the ring's first edge on. The ring bench measures the
# q edge at every corner, and one value must serve them all.
COUNT_DELAY = 2

# The logic adds this to every stamp, so that a stamp counts from the start
# edge to the comparator edge. The ring's first t0 edge comes about 4 LSB
# after start, while a bank samples about 5 LSB after its stop (stop selector,
# clock gate and latch aperture), so without it a stamp reads 2 to 3 LSB late
# over the corners. What varies goes to the model.
STAMP_OFFSET = -2

# The logic's stamps are 18 bits, so a measurement spans 2**18 LSB from start.
# A later stamp is held at the last value and the logic sets overflow.
TS_BITS = 18
WINDOW = 1 << TS_BITS

# u codes of the ten ring phases, f = 0..9
PHASE_CODES = (
    (1, 0, 0, 0, 0), (1, 1, 0, 0, 0), (1, 1, 1, 0, 0), (1, 1, 1, 1, 0), (1, 1, 1, 1, 1),
    (0, 1, 1, 1, 1), (0, 0, 1, 1, 1), (0, 0, 0, 1, 1), (0, 0, 0, 0, 1), (0, 0, 0, 0, 0),
)


def _bits(values, count, what):
    values = list(values)
    if len(values) != count:
        raise ValueError(f"{what} needs {count} bits, got {len(values)}")
    for value in values:
        if isinstance(value, bool) or value not in (0, 1):
            raise ValueError(f"{what} holds {value!r}, which is not a bit")
    return [int(value) for value in values]


def phase(taps):
    """Ring phase 0..9 from the sampled taps t0..t4, with one bubble corrected."""
    taps = _bits(taps, RING_STAGES, "taps")
    u = tuple(tap ^ (k % 2 == 0) for k, tap in enumerate(taps))
    distance = [sum(a != b for a, b in zip(u, code)) for code in PHASE_CODES]
    nearest = [f for f, d in enumerate(distance) if d == min(distance)]

    # A code two or more bits from every phase code means a broken latch or ring.
    if min(distance) > 1:
        raise ValueError(f"tap code {taps} is no ring phase, not even with one bubble")

    # A bubble one bit from two phases two apart decodes to the phase between them.
    if len(nearest) == 1:
        return nearest[0]
    first, second = nearest
    if second - first > RING_PHASES // 2:
        first, second = second, first + RING_PHASES
    return (first + second) // 2 % RING_PHASES


def gray_to_bin(q):
    """Binary value of the Gray count q = [q2, q1, q0]."""
    q = _bits(q, 3, "q")
    value, bit = 0, 0
    for gray in q:
        bit ^= gray
        value = 2 * value + bit
    return value


def uses_late(f, delay=COUNT_DELAY):
    """Whether phase f lies within two stages of the q transition, where q_late is read."""
    edge = delay - 1
    offset = (f - edge + 5) % RING_PHASES - 5
    return abs(offset) <= 2


def stamp(taps, q, q_late, wraps, delay=COUNT_DELAY):
    """Timestamp in LSB from the taps, the two q samples and the counter's wraps before the stop."""
    if not 1 <= delay <= RING_PHASES:
        raise ValueError(f"count delay {delay} is outside 1..{RING_PHASES} stages")
    if isinstance(wraps, bool) or not isinstance(wraps, int) or wraps < 0:
        raise ValueError(f"wraps must be a count, got {wraps!r}")
    f = phase(taps)
    edge = delay - 1

    # q_late is taken four stages later, so near the end of the ring period
    # it may already hold the next count, and near the start the previous one.
    if uses_late(f, delay):
        offset = (f - edge + 5) % RING_PHASES - 5
        count = gray_to_bin(q_late) - (f - edge - offset) // RING_PHASES
    else:
        count = gray_to_bin(q) + (f < edge)
    return PRESCALE * RING_PHASES * wraps + RING_PHASES * (count % PRESCALE) + f


def codes_at(s, delay=COUNT_DELAY):
    """Ideal codes (taps, q, q_late, wraps) of a stop in stage s, by the timing convention."""
    if s < 0:
        raise ValueError("a stop comes after start")
    f = s % RING_PHASES
    u = PHASE_CODES[f]
    taps = [bit ^ (k % 2 == 0) for k, bit in enumerate(u)]
    early = (s + 1 - delay) // RING_PHASES
    late = (s + 5 - delay) // RING_PHASES
    return taps, bin_to_gray(early % PRESCALE), bin_to_gray(late % PRESCALE), s // (PRESCALE * RING_PHASES)


def bin_to_gray(value):
    """Gray code [q2, q1, q0] of a count 0..7."""
    gray = value ^ (value >> 1)
    return [(gray >> 2) & 1, (gray >> 1) & 1, gray & 1]


def count_start(count, delay=COUNT_DELAY):
    """First stage in which the latches see the prescaler at a count (0, 1, 2, ...), as codes_at places it."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a count, got {count!r}")
    return RING_PHASES * count + delay - 1


def logic_stamp(taps, q, q_late, wraps, delay=COUNT_DELAY):
    """The stamp that the logic writes: STAMP_OFFSET added, held at 0 and at the end of the window."""
    return min(max(stamp(taps, q, q_late, wraps, delay) + STAMP_OFFSET, 0), WINDOW - 1)
