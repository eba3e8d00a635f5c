"""ToA estimator: the TDC's stamps, the Gauss-Newton solve and the model's error figures."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .codes import CodesError, read_codes
from .law import FitError, fire_bank, load_fit, settle, stop_times_sampled

NANOSECOND = 1e-9
PICOSECOND = 1e-12
A_BOUNDS = (0.15, 0.8)
B_BOUNDS = (5e6, 300e6)

# parameters are (ttoa in ns, A in V, ln B)
LOWER = np.array([-np.inf, A_BOUNDS[0], math.log(B_BOUNDS[0])])
UPPER = np.array([np.inf, A_BOUNDS[1], math.log(B_BOUNDS[1])])
JACOBIAN_STEPS = np.array([1e-3, 1e-4, 1e-4])

ITERATIONS = 50
HALVINGS = 30
GUESS_PASSES = 3

# A solution must match the three stop times to 1 fs. The law itself is
# solved to about 0.1 fs, so this only rejects points where the solve
# stalled, mostly on a bound.
RESIDUAL_TOLERANCE = 1e-15

# Stops decoded from stamps are uncertain by half an LSB, and three of them
# can fit no pulse exactly. The estimator then takes the closest pulse if it
# misses no stop by more than that.
ACCEPT_LSB = 0.5


class EstimateError(ValueError):
    pass


@dataclass(frozen=True)
class Solution:
    """ttoa (s), a (V) and b (Hz) are NaN unless converged; residual_s is the largest stop mismatch."""

    ttoa: float
    a: float
    b: float
    converged: bool
    iterations: int
    residual_s: float


@dataclass(frozen=True)
class Solutions:
    ttoa: np.ndarray
    a: np.ndarray
    b: np.ndarray
    converged: np.ndarray
    iterations: np.ndarray
    residual_s: np.ndarray


class Predictor:
    """Stop times of a rested bank on exponential pulses: predict(ttoa, a, b) of shape (n,) gives (n, 3).

    With a table, its correction at (A, B) is added to the law's stop times.
    """

    vectorized = True

    def __init__(self, comparators, table=None):
        self.comparators = tuple(comparators)
        self.table = table
        self.thresholds = np.array([comparator.threshold_v for comparator in self.comparators])
        self.firing_v = max(comparator.trip_v / comparator.k for comparator in self.comparators)

    @classmethod
    def of(cls, fit):
        return cls(fit.comparators, fit.table)

    def __call__(self, ttoa, a, b, trip_v=None):
        stops = fire_bank(ttoa, a, b, self.comparators, trip_v)
        if self.table is not None:
            stops = stops + self.table.correction(*np.broadcast_arrays(a, b, ttoa)[:2])
        return stops


# TDC

def stamp(stops, latency, lsb, phase):
    """Codes ts = floor(t / LSB - 0.5 + phase), with t the stop time from start plus the bank latency."""
    stops = np.asarray(stops, float)
    phase = np.asarray(phase, float)
    if phase.ndim:
        phase = phase.reshape(phase.shape + (1,) * (stops.ndim - phase.ndim))
    return np.floor((stops + np.asarray(latency, float)) / lsb - 0.5 + phase)


def decode_times(ts, latency, lsb):
    """Stop times from start, unbiased over the start phase."""
    return (np.asarray(ts, float) + 0.5) * lsb - np.asarray(latency, float)


# initial guess

def delay_free(times, thresholds, floor=0.0):
    """ttoa, A and B of the pulse whose plain crossings of the thresholds fall at times (shape (n, 3)).

    A is kept within A_BOUNDS and at or above floor.
    """
    times = np.atleast_2d(np.asarray(times, float))
    order = np.argsort(thresholds)
    v1, v2, v3 = np.asarray(thresholds, float)[order]
    t1, t2, t3 = times[:, order].T
    first, second = t2 - t1, t3 - t1

    def ratio(a):
        return np.log((a - v1) / (a - v3)) / np.log((a - v1) / (a - v2))

    # the ratio falls from infinity at A = v3 towards (v3 - v1) / (v2 - v1)
    wanted = np.where(first > 0, second / np.where(first > 0, first, 1.0), np.inf)
    low = np.full(first.shape, max(v3 * (1 + 1e-3), A_BOUNDS[0], floor))
    high = np.full(first.shape, A_BOUNDS[1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = ratio(middle) > wanted
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    a = 0.5 * (low + high)

    w = np.log((a - v1) / (a - v2)) / np.where(first > 0, first, np.nan)
    b = np.clip(np.nan_to_num(w / (2 * math.pi), nan=B_BOUNDS[0]), *B_BOUNDS)
    w = 2 * math.pi * b
    ttoa = t1 + np.log1p(-v1 / a) / w
    return ttoa, a, b


def crossings(ttoa, a, b, thresholds):
    """Plain crossings of the thresholds by A (1 - exp(-2 pi B (t - ttoa))), shape (n, 3)."""
    ttoa, a, b = (np.asarray(value, float)[:, None] for value in (ttoa, a, b))
    levels = np.asarray(thresholds, float)[None, :]
    with np.errstate(invalid="ignore"):
        return ttoa - np.log1p(-levels / a) / (2 * math.pi * b)


def initial_guess(times, predict):
    """Delay-free guess, refined by taking off the delays that predict adds at the last guess.

    A stays 10 % above the lowest amplitude at which every comparator can
    fire (predict.firing_v, if given), because a guess below it has no
    predicted edge to correct with.
    """
    thresholds = predict.thresholds
    floor = 1.1 * getattr(predict, "firing_v", 0.0)
    corrected = times
    for _ in range(GUESS_PASSES):
        ttoa, a, b = delay_free(corrected, thresholds, floor)
        delays = predict(ttoa, a, b) - crossings(ttoa, a, b, thresholds)
        corrected = np.where(np.isfinite(delays), times - delays, corrected)
    return delay_free(corrected, thresholds, floor)


# Gauss-Newton

def _parameters(ttoa, a, b):
    return np.clip(np.stack([np.asarray(ttoa, float) / NANOSECOND, a, np.log(b)], axis=-1), LOWER, UPPER)


def _pulses(parameters):
    return parameters[:, 0] * NANOSECOND, parameters[:, 1], np.exp(parameters[:, 2])


def _residual(predict, parameters, times):
    return (predict(*_pulses(parameters)) - times) / PICOSECOND


def _cost(residual):
    cost = np.sum(residual ** 2, axis=1)
    return np.where(np.isfinite(cost), cost, np.inf)


def solve_batch(times, predict, guess=None, accept_s=RESIDUAL_TOLERANCE):
    """Gauss-Newton solve of many stop-time triples (shape (n, 3)) at once.

    predict(ttoa, a, b) takes arrays of shape (n,) and returns stop times of
    shape (n, 3), NaN where a comparator gives no edge. guess is (ttoa, a, b)
    as arrays, or None for the delay-free guess, which needs predict.thresholds.
    Each step is halved until the squared mismatch falls, and A and B are held
    within A_BOUNDS and B_BOUNDS. A point is solved where its largest stop
    mismatch ends within accept_s; quantized stops can take the half LSB that
    they are uncertain by, where three stamps fit no pulse exactly.
    """
    times = np.atleast_2d(np.asarray(times, float))
    count = times.shape[0]
    if guess is None:
        if not hasattr(predict, "thresholds"):
            raise EstimateError("a guess is needed when predict carries no thresholds")
        guess = initial_guess(times, predict)
    parameters = _parameters(*(np.broadcast_to(np.asarray(value, float), (count,)) for value in guess))
    residual = _residual(predict, parameters, times)
    cost = _cost(residual)
    active = np.all(np.isfinite(times), axis=1) & np.isfinite(cost)
    iterations = np.zeros(count, int)

    for _ in range(ITERATIONS):
        active &= np.max(np.abs(residual), axis=1) > RESIDUAL_TOLERANCE / PICOSECOND
        rows = np.flatnonzero(active)
        if rows.size == 0:
            break
        iterations[rows] += 1
        here, target, error = parameters[rows], times[rows], residual[rows]

        # numerical Jacobian, stepping away from a bound
        jacobian = np.empty((rows.size, 3, 3))
        for column in range(3):
            step = np.where(here[:, column] + JACOBIAN_STEPS[column] > UPPER[column], -1, 1) * JACOBIAN_STEPS[column]
            moved = here.copy()
            moved[:, column] += step
            jacobian[:, :, column] = (_residual(predict, moved, target) - error) / step[:, None]
        usable = np.all(np.isfinite(jacobian), axis=(1, 2))
        jacobian[~usable] = np.eye(3)
        step = -np.einsum("nij,nj->ni", np.linalg.pinv(jacobian), error)

        # halve the step until the mismatch falls
        pending = usable.copy()
        for _ in range(HALVINGS):
            if not pending.any():
                break
            index = np.flatnonzero(pending)
            trial = np.clip(here[index] + step[index], LOWER, UPPER)
            trial_residual = _residual(predict, trial, target[index])
            trial_cost = _cost(trial_residual)
            better = trial_cost < cost[rows[index]]
            accepted = rows[index[better]]
            parameters[accepted] = trial[better]
            residual[accepted] = trial_residual[better]
            cost[accepted] = trial_cost[better]
            pending[index[better]] = False
            step[index] *= 0.5

        # a point that found no lower mismatch has stalled
        active[rows[pending | ~usable]] = False

    worst = np.max(np.abs(residual), axis=1) * PICOSECOND
    converged = np.isfinite(worst) & (worst <= max(accept_s, RESIDUAL_TOLERANCE))
    ttoa, a, b = _pulses(parameters)
    blank = np.where(converged, 1.0, np.nan)
    return Solutions(ttoa * blank, a * blank, b * blank, converged, iterations, np.where(np.isfinite(worst), worst,
                                                                                          np.inf))


def _batch(predict):
    if getattr(predict, "vectorized", False):
        return predict

    def batch(ttoa, a, b):
        rows = [predict(float(t), float(x), float(y)) for t, x, y in zip(ttoa, a, b)]
        return np.array([[np.nan if value is None else value for value in row] for row in rows], float)

    if hasattr(predict, "thresholds"):
        batch.thresholds = predict.thresholds
    return batch


def estimate_batch(times, fit, lsb):
    """Solutions for many decoded stop-time triples with the fit's law and table, less its quantization bias."""
    return debias(solve_batch(times, Predictor.of(fit), accept_s=ACCEPT_LSB * lsb), fit)


def debias(solutions, fit):
    """The solutions with the fit's quantization bias at their own A and B taken off ttoa."""
    if fit.bias is None:
        return solutions
    a = np.where(solutions.converged, solutions.a, A_BOUNDS[0])
    b = np.where(solutions.converged, solutions.b, B_BOUNDS[0])
    ttoa = solutions.ttoa - fit.bias.correction(a, b)[:, 0]
    return Solutions(ttoa, solutions.a, solutions.b, solutions.converged, solutions.iterations, solutions.residual_s)


def solve(times, predict, guess=None):
    """Gauss-Newton solve of (ttoa, A, B) from three stop times; predict(ttoa, a, b) gives three stop times."""
    times = np.asarray(times, float).reshape(1, 3)
    if guess is not None:
        guess = tuple(np.array([value], float) for value in guess)
    result = solve_batch(times, _batch(predict), guess)
    return Solution(float(result.ttoa[0]), float(result.a[0]), float(result.b[0]), bool(result.converged[0]),
                    int(result.iterations[0]), float(result.residual_s[0]))


# error figures

@dataclass(frozen=True)
class Systematic:
    mean_s: float
    rms_s: float
    failures: int


@dataclass(frozen=True)
class Grid:
    worst_mean_s: float
    worst_a: float
    worst_b: float
    failures: int
    points: tuple


@dataclass(frozen=True)
class Precision:
    rms_s: float
    mean_s: float
    failures: int


def _errors(solutions, ttoa):
    errors = solutions.ttoa[solutions.converged] - ttoa
    failures = int(np.count_nonzero(~solutions.converged))
    if errors.size == 0:
        return math.nan, math.nan, failures
    return float(np.mean(errors)), float(np.sqrt(np.mean(errors ** 2))), failures


def phase_solutions(channel, estimator, a, b, lsb, phases=200, ttoa=20e-9):
    """Solutions of the channel's stamps at each (A, B) over start phases (j + 0.5) / phases, in that order.

    channel and estimator are fits. The channel's stops are stamped with its
    own latencies and decoded with the estimator's. No bias is taken off.
    """
    a = np.atleast_1d(np.asarray(a, float))
    b = np.atleast_1d(np.asarray(b, float))
    stops = Predictor.of(channel)(np.full(a.size, ttoa), a, b)
    phase = np.tile((np.arange(phases) + 0.5) / phases, a.size)
    ts = stamp(np.repeat(stops, phases, axis=0), channel.latency_s, lsb, phase)
    return solve_batch(decode_times(ts, estimator.latency_s, lsb), Predictor.of(estimator), accept_s=ACCEPT_LSB * lsb)


def phase_means(values, points):
    """Mean of each point's values over its phases that have a solution (finite), NaN where none has."""
    values = np.asarray(values, float).reshape(points, -1)
    solved = np.isfinite(values)
    return np.array([values[n][solved[n]].mean() if solved[n].any() else math.nan for n in range(points)])


def systematic(channel, estimator, a, b, lsb, phases=200, ttoa=20e-9):
    """Mean and rms ToA error over the start phases of one pulse, and the phases with no solution."""
    return Systematic(*_errors(phase_solutions(channel, estimator, a, b, lsb, phases, ttoa), ttoa))


def grid_amplitudes():
    return np.round(np.arange(0.2, 0.4 + 1e-9, 0.025), 6)


def grid_bandwidths():
    return np.geomspace(20e6, 100e6, 9)


def toa_grid(channel, estimator, lsb, phases=200, ttoa=20e-9, amplitudes=None, bandwidths=None):
    """systematic() over A 200 to 400 mV and B 20 to 100 MHz, with the worst |mean| and every failure."""
    amplitudes = grid_amplitudes() if amplitudes is None else np.asarray(amplitudes, float)
    bandwidths = grid_bandwidths() if bandwidths is None else np.asarray(bandwidths, float)
    a, b = (value.ravel() for value in np.meshgrid(amplitudes, bandwidths, indexing="ij"))

    # one batch for the whole grid
    solutions = phase_solutions(channel, estimator, a, b, lsb, phases, ttoa)

    points = []
    for n in range(a.size):
        part = slice(n * phases, (n + 1) * phases)
        share = Solutions(*(field[part] for field in (solutions.ttoa, solutions.a, solutions.b, solutions.converged,
                                                     solutions.iterations, solutions.residual_s)))
        points.append((float(a[n]), float(b[n])) + _errors(share, ttoa))
    failures = sum(point[4] for point in points)
    means = np.array([abs(point[2]) if np.isfinite(point[2]) else np.inf for point in points])
    worst = int(np.argmax(means))
    return Grid(float(means[worst]), points[worst][0], points[worst][1], failures, tuple(points))


def precision(channel, estimator, a=0.4, b=100e6, lsb=35e-12, comparator_noise_v=2e-3, timing_noise_s=10e-12,
              trials=2000, seed=1, ttoa=20e-9):
    """rms ToA error with noise on each trip level and each stop, and a random start phase per trial."""
    generator = np.random.default_rng(seed)
    count = len(channel.comparators)
    trips = np.array([comparator.trip_v for comparator in channel.comparators])
    trips = trips + comparator_noise_v * generator.standard_normal((trials, count))
    stops = Predictor.of(channel)(np.full(trials, ttoa), np.full(trials, a), np.full(trials, b), trip_v=trips)
    stops = stops + timing_noise_s * generator.standard_normal((trials, count))
    phase = generator.random(trials)
    times = decode_times(stamp(stops, channel.latency_s, lsb, phase), estimator.latency_s, lsb)
    mean, rms, failures = _errors(solve_batch(times, Predictor.of(estimator), accept_s=ACCEPT_LSB * lsb), ttoa)
    return Precision(rms, mean, failures)


def memory(channel, estimator, interval, first_a=0.4, width=100e-9, a=0.4, b=100e6, edge=1e-9, step=2e-12):
    """ToA error (s) of a pulse that comes interval after a first one, or None with no edge or no solution.

    The first pulse rises in edge to first_a, holds for width and falls in
    edge. The channel runs on the sampled network, which keeps the first
    pulse's charge, and the estimator assumes a rested one. No quantization.
    """
    comparators = channel.comparators
    first = np.cumsum([0.0, edge, width, edge, interval])
    state = settle(first, [0.0, first_a, first_a, 0.0, 0.0], comparators)

    # the second record starts at its own ttoa
    length = 10 / (2 * math.pi * b) + 10e-9
    t = np.arange(0.0, length + step, step)
    vin = a * -np.expm1(-2 * math.pi * b * t)
    stops = stop_times_sampled(t, vin, comparators, state)
    if any(stop is None for stop in stops):
        return None
    if channel.table is not None:
        stops = np.asarray(stops) + channel.table.correction(a, b)[0]
    result = solve(stops, Predictor.of(estimator))
    return result.ttoa if result.converged else None


def recovery_interval(channel, estimator, limit=20e-12, intervals=None, **pulses):
    """Shortest scanned interval from which every longer one keeps |memory error| within limit.

    Returns that interval (None if even the longest fails) and the scan as
    (interval, error or None) pairs.
    """
    intervals = np.geomspace(10e-9, 50e-6, 41) if intervals is None else np.asarray(intervals, float)
    scan = [(float(interval), memory(channel, estimator, interval, **pulses)) for interval in intervals]
    shortest = None
    for interval, error in reversed(scan):
        if error is None or abs(error) > limit:
            break
        shortest = interval
    return shortest, tuple(scan)


# command line

def _codes_times(codes, fit):
    by_threshold = {round(comparator.threshold_v * 1000): n for n, comparator in enumerate(fit.comparators)}
    if sorted(by_threshold) != sorted(codes):
        raise EstimateError(f"the fit's thresholds {sorted(by_threshold)} mV do not match the codes' "
                            f"{sorted(codes)} mV")
    lsbs = {row[1] for row in codes.values()}
    if max(lsbs) - min(lsbs) > 1e-4:
        raise EstimateError(f"the rows give different LSBs: {sorted(lsbs)} ps")
    lsb = min(lsbs) * PICOSECOND
    times = np.empty(len(codes))
    for threshold, (ts, _, _) in codes.items():
        bank = by_threshold[threshold]
        times[bank] = decode_times(ts, fit.latency_s[bank], lsb)
    return times, lsb


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.temtoa.estimate",
                                     description="ttoa, A and B of one pulse from its codes file")
    parser.add_argument("codes", help="codes file (threshold_mv, ts_lsb, lsb_ps, edge_ns)")
    parser.add_argument("--fit", required=True, help="JSON fit of the corner")
    arguments = parser.parse_args(argv)
    try:
        fit = load_fit(arguments.fit)
        if len(fit.comparators) != 3:
            raise EstimateError(f"{arguments.fit}: the estimator needs three comparators, the fit has "
                                f"{len(fit.comparators)}")
        times, lsb = _codes_times(read_codes(arguments.codes), fit)
    except (FitError, CodesError, EstimateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    solutions = estimate_batch(np.asarray(times, float).reshape(1, 3), fit, lsb)
    result = Solution(float(solutions.ttoa[0]), float(solutions.a[0]), float(solutions.b[0]),
                      bool(solutions.converged[0]), int(solutions.iterations[0]), float(solutions.residual_s[0]))
    if not result.converged:
        print(f"error: no solution for {arguments.codes} (mismatch {result.residual_s / PICOSECOND:.3g} ps after "
              f"{result.iterations} iterations)", file=sys.stderr)
        return 1
    print(f"ttoa_ns = {result.ttoa / NANOSECOND:.4f}")
    print(f"a_mv = {result.a * 1e3:.2f}")
    print(f"b_mhz = {result.b / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
