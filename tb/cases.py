"""Stimulus and expected stamps of the logic testbench, from the reference decode."""

from dataclasses import dataclass, field

from model.temtoa.decode import (PRESCALE, RING_PHASES, STAMP_OFFSET, WINDOW, codes_at, count_start,
                                 logic_stamp)

BANKS = 3
PERIOD = PRESCALE * RING_PHASES
PICOSECOND = 1000
NANOSECOND = 1000 * PICOSECOND

# LSB of each corner in fs, the ring bench's stage at fast and slow
CORNERS = {"fast": 24000, "slow": 55600}

# A slow latch that samples a tap in mid-swing takes up to 2 ns to resolve, so
# the bank's code outputs stay unknown that long after its clock.
RESOLVE = {"fast": 500 * PICOSECOND, "slow": 2 * NANOSECOND}

LOW = 2 * NANOSECOND
REF_PERIOD = 20 * NANOSECOND
REF_HIGH = 10 * NANOSECOND
REF_RISE = 7 * NANOSECOND

# A hit reaches the stamp 280 to 360 stages later, over both synchronisers
# and the register between the wrap product and the sum.
SETTLED = 380
UNSETTLED = 260

# Start must fall this many stages before or after the wrap that sets overflow.
WINDOW_MARGIN = 10

# Ring phases of the sweep's stops, in eighths of a stage
FRACTIONS = (1, 4, 7)

REST_TAPS = (1, 0, 1, 0, 1)


class CaseError(ValueError):
    pass


@dataclass
class Timing:
    """Delays of the TDC model around the logic, in fs."""

    lsb: int
    resolve: int

    @property
    def ring_start(self):
        # start to the ring's first t0 edge, where stage 0 begins
        return 4 * self.lsb

    @property
    def hit(self):
        return 3 * self.lsb // 2

    @property
    def clock(self):
        # stop to the bank's sampling edge
        return 7 * self.lsb // 2

    @property
    def output(self):
        return 2 * self.lsb

    @property
    def late(self):
        return 4 * self.lsb

    @property
    def clear(self):
        # start low to the hit flags and q2 low
        return self.lsb

    def line(self):
        return (f"timing {self.ring_start} {self.hit} {self.clock} {self.output} {self.late} "
                f"{self.resolve} {self.clear}")


@dataclass
class Bank:
    """Comparator pulses of one bank (relative to start, in fs) and the stop that must clock it."""

    pulses: list = field(default_factory=list)
    skew: int = 0
    stop: int | None = None


@dataclass
class Measurement:
    name: str
    corner: str
    high: int
    banks: list
    low: int = LOW
    cal: bool = False
    cal_edge: int = 2
    ref_period: int = REF_PERIOD
    ref_high: int = REF_HIGH
    ref_rise: int = REF_RISE

    @property
    def timing(self):
        return Timing(CORNERS[self.corner], RESOLVE[self.corner])


# timing convention

def stop_at(timing, stage, eighths=4, skew=0):
    """Stop time whose bank samples in the given stage, eighths/8 of a stage in."""
    sample = timing.ring_start + stage * timing.lsb + eighths * timing.lsb // 8
    return sample - timing.clock - skew


def stage_of(timing, stop, skew=0):
    sample = stop + skew + timing.clock - timing.ring_start
    if sample < 0:
        raise CaseError(f"a stop at {stop} fs samples before the ring's first edge")
    return sample // timing.lsb


def wrap_edge(timing, wrap, rising):
    """q2 edge relative to start: the fall that ends wrap - 1, or the rise in the middle of wrap."""
    count = PRESCALE * wrap + (PRESCALE // 2 if rising else 0)
    return timing.ring_start + count_start(count) * timing.lsb


def overflow_stage():
    """Stage of the first wrap after the ring has passed the window, on which the logic sets overflow."""
    wrap = -(-(WINDOW - STAMP_OFFSET - count_start(0)) // PERIOD)
    return count_start(PRESCALE * wrap)


def ref_stops(measurement):
    """Stops of the three banks in calibration mode: the ref_clk rise after the first fall, and N - 1 periods on."""
    period, high = measurement.ref_period, measurement.ref_high
    if not 0 < high < period:
        raise CaseError(f"{measurement.name}: ref_clk high time {high} fs is not inside its period {period} fs")
    # first fall after start
    first_fall = (measurement.ref_rise + high - 1) % period + 1
    if first_fall < 10 * PICOSECOND or first_fall > period - 10 * PICOSECOND:
        raise CaseError(f"{measurement.name}: a ref_clk fall within 10 ps of start is a race")
    first = first_fall + period - high
    edge = max(measurement.cal_edge, 2)
    return [first, first + (edge - 1) * period, first]


# expected results

def expect(measurement):
    """Each bank's expected clock, codes, valid and stamp, and the expected overflow."""
    timing = measurement.timing
    if len(measurement.banks) != BANKS:
        raise CaseError(f"{measurement.name}: {len(measurement.banks)} banks, not {BANKS}")
    stops = ref_stops(measurement) if measurement.cal else [bank.stop for bank in measurement.banks]
    results = []
    for index, (bank, stop) in enumerate(zip(measurement.banks, stops)):
        for rise, fall in bank.pulses:
            if not -measurement.low < rise < fall < measurement.high:
                raise CaseError(f"{measurement.name}: bank {index} pulse ({rise}, {fall}) leaves the measurement")
        if not measurement.cal and stop is not None and stop not in [rise for rise, _ in bank.pulses]:
            raise CaseError(f"{measurement.name}: bank {index} stop {stop} fs is none of its pulses")
        if stop is None:
            results.append({"stop": None, "valid": False, "ts": None, "codes": (REST_TAPS, [0, 0, 0], [0, 0, 0])})
            continue
        stage = stage_of(timing, stop, bank.skew)
        taps, q, q_late, wraps = codes_at(stage)
        settle = (measurement.high - stop - bank.skew - timing.hit) / timing.lsb
        if UNSETTLED < settle < SETTLED:
            raise CaseError(f"{measurement.name}: start falls {settle:.0f} stages after bank {index}'s hit, "
                            "too close to its stamp")
        results.append({"stop": stop, "stage": stage, "valid": settle >= SETTLED,
                        "ts": logic_stamp(taps, q, q_late, wraps), "codes": (taps, q, q_late)})

    end = (measurement.high - timing.ring_start) / timing.lsb
    if abs(end - overflow_stage()) < WINDOW_MARGIN:
        raise CaseError(f"{measurement.name}: start falls at stage {end:.0f}, too close to the wrap that sets overflow")
    overflow = end > overflow_stage()
    for index, result in enumerate(results):
        if result["valid"] and result["stage"] + STAMP_OFFSET >= WINDOW and not overflow:
            raise CaseError(f"{measurement.name}: bank {index} stops past the window, yet start falls inside it")
    return results, overflow


def bits(values):
    """A code as the testbench reads it with %b, last bit first (taps t4..t0, q q2 q1 q0)."""
    return "".join(str(bit) for bit in values)


def case_lines(measurement):
    results, overflow = expect(measurement)
    lines = [f"measure {measurement.name} {measurement.timing.lsb} {measurement.low} {measurement.high} "
             f"{int(measurement.cal)} {measurement.cal_edge} {measurement.ref_period} {measurement.ref_high} "
             f"{measurement.ref_rise} {int(overflow)}",
             measurement.timing.line()]
    for index, (bank, result) in enumerate(zip(measurement.banks, results)):
        pulses = list(bank.pulses) + [(0, 0)] * (2 - len(bank.pulses))
        if len(pulses) != 2:
            raise CaseError(f"{measurement.name}: bank {index} has more than two comparator pulses")
        taps, q, q_late = result["codes"]
        stop = -1 if result["stop"] is None else result["stop"]
        ts = result["ts"] if result["valid"] else -1
        lines.append(f"bank {index} {bank.skew} {pulses[0][0]} {pulses[0][1]} {pulses[1][0]} {pulses[1][1]} "
                     f"{stop} {bits(reversed(taps))} {bits(q)} {bits(q_late)} {int(result['valid'])} {ts}")
    return lines


# cases

def pulse_bank(stop, width, second=None):
    pulses = [(stop, stop + width)]
    if second is not None:
        pulses.append((second, second + width))
    return Bank(pulses=pulses, stop=stop)


def settle_time(timing, *stops):
    return max(stops) + timing.hit + (SETTLED + 20) * timing.lsb


def stops_measurement(name, corner, stops, width=None):
    """One stop per bank at the given stages (None for no stop), wide pulses, start held until every stamp is in."""
    timing = Timing(CORNERS[corner], RESOLVE[corner])
    banks, times = [], []
    for stage, eighths in stops:
        if stage is None:
            banks.append(Bank())
            continue
        stop = stop_at(timing, stage, eighths)
        times.append(stop)
        banks.append(Bank(pulses=[(stop, stop + (width or 4 * NANOSECOND))], stop=stop))
    high = settle_time(timing, *times)
    high = max(high, max((pulse[1] for bank in banks for pulse in bank.pulses), default=0) + timing.lsb)
    return Measurement(name, corner, high, banks)


def sweep(corner):
    """A stop at every phase of five counter periods on each bank, the banks 37 stages apart."""
    cases = []
    for stage in range(5 * PERIOD):
        eighths = FRACTIONS[stage % len(FRACTIONS)]
        stops = [(stage, eighths), (stage + 37, FRACTIONS[(stage + 1) % 3]), (stage + 74, FRACTIONS[(stage + 2) % 3])]
        cases.append(stops_measurement(f"{corner}_sweep_{stage}", corner, stops))
    return cases


def wrap_edges(corner):
    """Hit flags within 10 ps of a falling and a rising q2 edge, on every bank."""
    timing = Timing(CORNERS[corner], RESOLVE[corner])
    cases = []
    for wrap in range(1, 5):
        for offset in (-10, -5, -1, 0, 1, 5, 10):
            hits = [wrap_edge(timing, wrap, False), wrap_edge(timing, wrap, True), wrap_edge(timing, wrap - 1, True)]
            stops = [hit + offset * PICOSECOND - timing.hit for hit in hits]
            banks = [Bank(pulses=[(stop, stop + 4 * NANOSECOND)], stop=stop) for stop in stops]
            name = f"{corner}_edges_wrap{wrap}_{'m' if offset < 0 else 'p'}{abs(offset)}ps"
            cases.append(Measurement(name, corner, settle_time(timing, *stops) + 4 * NANOSECOND, banks))
    return cases


def short_stops(corner):
    """1 ns stops, alone and with a second stop 3 ns or 2 ns after."""
    timing = Timing(CORNERS[corner], RESOLVE[corner])
    stops = [stop_at(timing, 95, 3), stop_at(timing, 158, 6), stop_at(timing, 231, 2)]
    banks = [pulse_bank(stops[0], NANOSECOND),
             pulse_bank(stops[1], NANOSECOND, stops[1] + 3 * NANOSECOND),
             pulse_bank(stops[2], NANOSECOND, stops[2] + 2 * NANOSECOND)]
    high = settle_time(timing, *stops) + 5 * NANOSECOND
    return [Measurement(f"{corner}_short", corner, high, banks)]


def three_banks(corner):
    """Three stops in one measurement: across a wrap, in one stage, and in reverse order."""
    cases = [stops_measurement(f"{corner}_three_across_wrap", corner, [(75, 2), (83, 5), (161, 7)]),
             stops_measurement(f"{corner}_three_same_stage", corner, [(123, 4), (123, 4), (123, 4)]),
             stops_measurement(f"{corner}_three_late_first", corner, [(402, 1), (288, 6), (239, 3)])]
    return cases


def back_to_back(corner):
    """A measurement cut short before its stamps, then one after 500 ps low, then one bank alone."""
    timing = Timing(CORNERS[corner], RESOLVE[corner])
    stops = [stop_at(timing, stage, 4) for stage in (60, 64, 90)]
    primer = Measurement(f"{corner}_cut_short", corner, stops[-1] + timing.hit + 40 * timing.lsb,
                         [Bank(pulses=[(stop, stop + 20 * timing.lsb)], stop=stop) for stop in stops])
    following = stops_measurement(f"{corner}_after_cut", corner, [(12, 5), (77, 2), (139, 6)])
    following.low = 500 * PICOSECOND
    alone = stops_measurement(f"{corner}_one_bank", corner, [(None, 0), (318, 3), (None, 0)])
    alone.low = 500 * PICOSECOND
    return [primer, following, alone]


def held(corner):
    """The 50 mV comparator is high as start rises and falls 3 ns later, and the others stop."""
    measurement = stops_measurement(f"{corner}_held", corner, [(None, 0), (205, 3), (290, 6)])
    measurement.banks[0] = Bank(pulses=[(-NANOSECOND, 3 * NANOSECOND)])
    return [measurement]


def calibration(corner):
    """ref_clk at two periods, N = 2, 16 and 255, start in either half of ref_clk, masked comparators."""
    timing = Timing(CORNERS[corner], RESOLVE[corner])
    plans = [("n2_start_high", 2, REF_PERIOD, REF_HIGH, -3 * NANOSECOND, 0, []),
             ("n2_start_low", 2, REF_PERIOD, REF_HIGH, 4 * NANOSECOND, 0, []),
             ("n16_start_low", 16, REF_PERIOD, REF_HIGH, 4 * NANOSECOND, 0, []),
             ("n16_skew_masked", 16, 25 * NANOSECOND, REF_HIGH, -2 * NANOSECOND, 40 * PICOSECOND,
              [(5 * NANOSECOND, 9 * NANOSECOND)]),
             ("n255_fall_after_start", 255, REF_PERIOD, 8 * NANOSECOND, 50 * PICOSECOND - 8 * NANOSECOND, 0, [])]
    cases = []
    for name, edge, period, high, rise, skew, pulses in plans:
        banks = [Bank(pulses=list(pulses)), Bank(), Bank(skew=skew)]
        measurement = Measurement(f"{corner}_cal_{name}", corner, 0, banks, cal=True, cal_edge=edge,
                                  ref_period=period, ref_high=high, ref_rise=rise)
        stops = ref_stops(measurement)
        measurement.high = max(settle_time(timing, *stops) + skew, max(stops) + period + high)
        cases.append(measurement)
    return cases


def overflow(corner):
    """Stops at the end of the window and past it, and measurements that end either side of it."""
    last = WINDOW - STAMP_OFFSET
    # The wrap counter holds from stage 327,601 on, so the second stop past the window comes after that.
    cases = [stops_measurement(f"{corner}_window_end", corner, [(1000, 4), (last - 1, 4), (last, 4)]),
             stops_measurement(f"{corner}_past_window", corner, [(300000, 2), (330000, 6), (None, 0)])]
    timing = Timing(CORNERS[corner], RESOLVE[corner])
    for name, stages in (("before_overflow_wrap", -2 * WINDOW_MARGIN), ("after_overflow_wrap", 2 * WINDOW_MARGIN)):
        high = timing.ring_start + (overflow_stage() + stages) * timing.lsb
        cases.append(Measurement(f"{corner}_idle_{name}", corner, high, [Bank(), Bank(), Bank()]))
    inside = stops_measurement(f"{corner}_inside_window", corner, [(200000, 3), (None, 0), (None, 0)])
    inside.high = timing.ring_start + (last - 400) * timing.lsb
    cases.append(inside)
    return cases


def all_cases():
    cases = []
    for corner in CORNERS:
        for group in (sweep, wrap_edges, short_stops, three_banks, back_to_back, held, calibration, overflow):
            cases += group(corner)
    return cases


def write_cases(path, cases=None):
    """The case file of the testbench; returns the number of measurements."""
    cases = all_cases() if cases is None else cases
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise CaseError("two measurements share a name")
    lines = [f"cases {len(cases)}"]
    for case in cases:
        lines += case_lines(case)
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")
    return len(cases)
