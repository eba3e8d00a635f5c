"""ToA estimator: the TDC's stamps, the Gauss-Newton solve and the model's error figures."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog
from scipy.sparse import csr_matrix, hstack, vstack

from . import tdc as tdc_model
from .codes import CodesError, read_codes
from .law import FitError, Table, fire_bank, load_fit, settle, stop_times_sampled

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

# A solve stops once it matches the three stop times to 1 fs.
RESIDUAL_TOLERANCE = 1e-15
# starts of a second solve where the first misses a stop by more than RESTART_S
RESTART_S = 25e-12
RESTARTS = tuple((a, b) for a in (0.22, 0.3, 0.4, 0.6) for b in (25e6, 50e6, 100e6))

# judged range of the systematic error, and the quantization bias table, which
# reaches past it because a solved A and B can lie outside the range
RANGE_A = (0.2, 0.4)
RANGE_B = (20e6, 100e6)
BIAS_A = tuple(np.round(np.linspace(0.19, 0.42, 24), 6))
BIAS_B = tuple(np.geomspace(16e6, 125e6, 33))
TTOA = 20e-9
# random points that join the judged grid
HOLDOUT_POINTS = 400
HOLDOUT_SEED = 36
# a batch of points solved on a pool is cut into this many chunks
CHUNKS = 32

class EstimateError(ValueError):
    pass


@dataclass(frozen=True)
class Solution:
    """The closest pulse to three stop times; residual_s is its largest stop mismatch.

    converged is false, and the numbers NaN, only where no pulse within the
    bounds gives every comparator an edge.
    """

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

    def take(self, index):
        return Solutions(*(field[index] for field in (self.ttoa, self.a, self.b, self.converged, self.iterations,
                                                      self.residual_s)))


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

def tdc_of(fit):
    """The fit's TDC as built, or an ideal one with its bank latencies where the fit has none."""
    if fit.tdc is not None:
        return fit.tdc
    return tdc_model.ideal(fit.lsb_s, fit.latency_s)


def stamp_banks(tdc, stops):
    """Stamps of stop times from the start crossing, one column a bank."""
    stops = np.asarray(stops, float)
    return np.stack([tdc_model.stamps(tdc, stops[..., bank], bank) for bank in range(stops.shape[-1])], axis=-1)


def decode_banks(tdc, ts, lsb=None):
    """Bin centres of stamps as stop times from the start crossing, with every TDC time scaled to lsb."""
    ts = np.asarray(ts)
    return np.stack([tdc_model.centres(tdc, ts[..., bank], bank, lsb) for bank in range(ts.shape[-1])], axis=-1)


def phase_segments(tdc, stops):
    """Start phases over one ring period, as shifts of every stop, between which no stamp changes.

    Returns the middle of each segment and its share of the period, each of
    shape (n, 31): the stamps of a row change where one of its stops crosses
    one of the ten bin edges. Averaging over these segments is the exact mean
    over a start phase spread evenly over the period.
    """
    stops = np.atleast_2d(np.asarray(stops, float))
    period = tdc_model.RING_PHASES * tdc.lsb_s
    edges = np.concatenate([[0.0], np.cumsum(tdc.bins_s)[:-1]])
    reach = stops + np.asarray(tdc.bank_latency_s, float)[:stops.shape[1]] - tdc.start_latency_s
    breaks = np.sort(((edges[None, None, :] - reach[:, :, None]) % period).reshape(len(stops), -1), axis=1)
    bounds = np.concatenate([np.zeros((len(stops), 1)), breaks, np.full((len(stops), 1), period)], axis=1)
    return 0.5 * (bounds[:, 1:] + bounds[:, :-1]), np.diff(bounds, axis=1) / period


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


def _placed(times, predict, a, b):
    """Pulses of the given A and B placed so that their first stop meets the earliest stop time."""
    first = predict(np.zeros(len(times)), a, b)
    return np.nanmin(times, axis=1) - np.nanmin(first, axis=1), a, b


def _gauss_newton(times, predict, parameters):
    """Gauss-Newton steps from parameters until the mismatch stops falling; returns parameters, residual,
    cost and iterations."""
    count = times.shape[0]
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

        # a point that found no lower mismatch has reached its local minimum
        active[rows[pending | ~usable]] = False
    return parameters, residual, cost, iterations


def solve_batch(times, predict, guess=None):
    """Gauss-Newton solve of many stop-time triples (shape (n, 3)) at once, closest pulse within the bounds.

    predict(ttoa, a, b) takes arrays of shape (n,) and returns stop times of
    shape (n, 3), NaN where a comparator gives no edge. guess is (ttoa, a, b)
    as arrays, or None for the delay-free guess, which needs predict.thresholds.
    Each step is halved until the squared mismatch falls, and A and B are held
    within A_BOUNDS and B_BOUNDS. Three stamps can fit no pulse exactly, so
    every row gets the pulse of least squared mismatch that the solve reaches,
    with its largest mismatch as residual_s. A row left with a mismatch above
    RESTART_S is solved again from the pulse of RESTARTS that misses them least, and keeps the better.
    """
    times = np.atleast_2d(np.asarray(times, float))
    count = times.shape[0]
    if guess is None:
        if not hasattr(predict, "thresholds"):
            raise EstimateError("a guess is needed when predict carries no thresholds")
        guess = initial_guess(times, predict)
    parameters = _parameters(*(np.broadcast_to(np.asarray(value, float), (count,)) for value in guess))
    parameters, residual, cost, iterations = _gauss_newton(times, predict, parameters)

    # The delay-free guess can start a row in the basin of a far local
    # minimum, so a row that misses its stops starts again from whichever of
    # a few pulses spread over the range misses them least.
    rows = np.flatnonzero(np.all(np.isfinite(times), axis=1)
                          & ~(np.max(np.abs(residual), axis=1) * PICOSECOND <= RESTART_S))
    if rows.size:
        starts = [_parameters(*_placed(times[rows], predict, np.full(rows.size, a), np.full(rows.size, b)))
                  for a, b in RESTARTS]
        costs = np.stack([_cost(_residual(predict, start, times[rows])) for start in starts])
        best = np.argmin(costs, axis=0)
        start = np.stack(starts)[best, np.arange(rows.size)]
        trial, trial_residual, trial_cost, trial_iterations = _gauss_newton(times[rows], predict, start)
        better = trial_cost < cost[rows]
        parameters[rows[better]] = trial[better]
        residual[rows[better]] = trial_residual[better]
        cost[rows[better]] = trial_cost[better]
        iterations[rows] += trial_iterations

    worst = np.max(np.abs(residual), axis=1) * PICOSECOND
    converged = np.isfinite(worst)
    ttoa, a, b = _pulses(parameters)
    blank = np.where(converged, 1.0, np.nan)
    return Solutions(ttoa * blank, a * blank, b * blank, converged, iterations,
                     np.where(converged, worst, np.inf))


def _batch(predict):
    if getattr(predict, "vectorized", False):
        return predict

    def batch(ttoa, a, b):
        rows = [predict(float(t), float(x), float(y)) for t, x, y in zip(ttoa, a, b)]
        return np.array([[np.nan if value is None else value for value in row] for row in rows], float)

    if hasattr(predict, "thresholds"):
        batch.thresholds = predict.thresholds
    return batch


def solve(times, predict, guess=None):
    """Gauss-Newton solve of (ttoa, A, B) from three stop times; predict(ttoa, a, b) gives three stop times."""
    times = np.asarray(times, float).reshape(1, 3)
    if guess is not None:
        guess = tuple(np.array([value], float) for value in guess)
    result = solve_batch(times, _batch(predict), guess)
    return Solution(float(result.ttoa[0]), float(result.a[0]), float(result.b[0]), bool(result.converged[0]),
                    int(result.iterations[0]), float(result.residual_s[0]))


# quantization bias
#
# The mean error over start phases changes with A and B as fast as the
# fractional parts of the stop differences do, and stamps that solve to one
# A and B come from pulses with different means. So the correction that is
# taken off at each solved A and B is not the mean error at that point but
# the table whose worst mean error over a dense set of training pulses is
# least (a linear program). The training pulses lie off the points of every
# judged grid and a little past the judged range, and a seeded set of random
# points, which neither the training pulses nor the grids hold, joins the
# judged figure.

TRAINING_A = tuple(np.linspace(0.19825, 0.4041, 32))
TRAINING_B = tuple(20e6 * 5 ** ((np.arange(-1, 49) + 0.37) / 48))
# a decode LSB this close to the one the table was made for uses it as it is
BIAS_LSB_TOLERANCE = 0.005
# node values are held within this many LSB, and a node that no training pulse
# reaches is held at zero by a small cost on every node's size
BIAS_LIMIT_LSB = 1.5
BIAS_SIZE_COST = 1e-2


def phase_solutions(channel, estimator, a, b, lsb, ttoa=TTOA):
    """Solutions of the channel's stamps at each (A, B) over the start-phase segments of one ring period.

    channel and estimator are fits; the channel stamps with its TDC and the
    estimator decodes with its own, both at lsb. Returns the solutions (one
    row a segment, the points' segments in turn), each segment's shift of
    the arrival time (n, m) and its weight (n, m). No bias is taken off.
    """
    a = np.atleast_1d(np.asarray(a, float))
    b = np.atleast_1d(np.asarray(b, float))
    sent = tdc_model.scaled(tdc_of(channel), lsb)
    stops = Predictor.of(channel)(np.full(a.size, ttoa), a, b)
    shifts, weights = phase_segments(sent, stops)
    shifted = np.repeat(stops, shifts.shape[1], axis=0) + shifts.reshape(-1, 1)
    ts = stamp_banks(sent, np.where(np.isfinite(shifted), shifted, 0.0))
    times = np.where(np.isfinite(shifted), decode_banks(tdc_of(estimator), ts, lsb), np.nan)
    return solve_batch(times, Predictor.of(estimator)), shifts, weights


def _chunks(count):
    return [chunk for chunk in np.array_split(np.arange(count), min(count, CHUNKS)) if len(chunk)]


def pooled_phase_solutions(channel, estimator, a, b, lsb, pool=None, ttoa=TTOA):
    """phase_solutions, with the points solved in chunks side by side where pool, an executor, is given."""
    if pool is None:
        return phase_solutions(channel, estimator, a, b, lsb, ttoa)
    a, b = np.atleast_1d(np.asarray(a, float)), np.atleast_1d(np.asarray(b, float))
    parts = [pool.submit(phase_solutions, channel, estimator, a[chunk], b[chunk], lsb, ttoa)
             for chunk in _chunks(a.size)]
    results = [part.result() for part in parts]
    solutions = Solutions(*(np.concatenate([getattr(result[0], field) for result in results])
                            for field in ("ttoa", "a", "b", "converged", "iterations", "residual_s")))
    return solutions, np.concatenate([result[1] for result in results]), np.concatenate([result[2] for result in results])


def phase_errors(solutions, shifts, weights, ttoa=TTOA, table=None):
    """Mean ToA error of each point over its segments, with table's correction taken off at each solved A and B.

    A point with a segment that has no answer gets NaN.
    """
    estimate = solutions.ttoa
    if table is not None:
        estimate = estimate - _bias(table, solutions)
    errors = estimate.reshape(shifts.shape) - (ttoa + shifts)
    return np.sum(errors * weights, axis=1)


def _solved(solutions):
    a = np.where(solutions.converged, solutions.a, RANGE_A[0])
    b = np.where(solutions.converged, solutions.b, RANGE_B[0])
    return a, b


def _bias(table, solutions):
    return table.correction(*_solved(solutions))[:, 0]


def bias_table(fit, lsb, amplitudes=BIAS_A, bandwidths=BIAS_B, training=(TRAINING_A, TRAINING_B), pool=None):
    """The correction table of the fit against itself at lsb whose worst mean error over the training pulses is least."""
    a, b = (value.ravel() for value in np.meshgrid(*training, indexing="ij"))
    solutions, shifts, weights = pooled_phase_solutions(fit, fit, a, b, lsb, pool)
    errors = solutions.ttoa.reshape(shifts.shape) - (TTOA + shifts)
    kept = np.flatnonzero(np.all(np.isfinite(errors), axis=1))
    if kept.size < a.size // 2:
        raise EstimateError("most training pulses of the bias table give a comparator no edge")
    segments = np.repeat(kept, shifts.shape[1]) * shifts.shape[1] + np.tile(np.arange(shifts.shape[1]), kept.size)
    solved_a, solved_b = _solved(solutions.take(segments))
    share = csr_matrix((weights[kept].ravel(), (np.repeat(np.arange(kept.size), shifts.shape[1]),
                                               np.arange(segments.size))), shape=(kept.size, segments.size))
    grid = Table(tuple(amplitudes), tuple(bandwidths), np.zeros((len(amplitudes), len(bandwidths), 1)).tolist())
    spread = share @ grid.node_weights(solved_a, solved_b)
    means = np.sum(errors[kept] * weights[kept], axis=1) / lsb

    # minimise the worst |mean - spread @ table|, in LSB; the table is the
    # difference of two non-negative parts, and the last variable is the worst
    nodes = spread.shape[1]
    worst = csr_matrix(np.ones((kept.size, 1)))
    upper = vstack([hstack([-spread, spread, -worst]), hstack([spread, -spread, -worst])]).tocsr()
    limit = np.concatenate([-means, means])
    cost = np.concatenate([np.full(2 * nodes, BIAS_SIZE_COST), [1.0]])
    bounds = [(0.0, BIAS_LIMIT_LSB)] * (2 * nodes) + [(0.0, None)]
    result = linprog(cost, A_ub=upper, b_ub=limit, bounds=bounds, method="highs")
    if result.status != 0:
        raise EstimateError(f"the bias table's linear program failed: {result.message}")
    values = (result.x[:nodes] - result.x[nodes:2 * nodes]) * lsb
    return Table(tuple(amplitudes), tuple(bandwidths), values.reshape(len(amplitudes), len(bandwidths), 1).tolist())


def bias_for(fit, lsb):
    """The fit's own bias table where it was made for an LSB within BIAS_LSB_TOLERANCE of lsb, else a new one."""
    if fit.bias is not None and fit.bias_lsb_s and abs(lsb / fit.bias_lsb_s - 1) <= BIAS_LSB_TOLERANCE:
        return fit.bias
    return bias_table(fit, lsb)


class Estimator:
    """The fit's law and TDC with the quantization bias at the decode's own LSB."""

    def __init__(self, fit, lsb=None, bias=True):
        self.fit = fit
        self.lsb = fit.lsb_s if lsb is None else float(lsb)
        self.predict = Predictor.of(fit)
        self.table = bias_for(fit, self.lsb) if bias else None

    def times(self, ts):
        return decode_banks(tdc_of(self.fit), ts, self.lsb)

    def from_stamps(self, ts):
        """Closest pulses to stamp triples (shape (n, 3)), less the quantization bias."""
        solutions = solve_batch(self.times(np.atleast_2d(ts)), self.predict)
        if self.table is None:
            return solutions
        return Solutions(solutions.ttoa - _bias(self.table, solutions), solutions.a, solutions.b,
                         solutions.converged, solutions.iterations, solutions.residual_s)

    def from_edges(self, times):
        """Closest pulses to unquantized stop times from the start crossing; no bias is taken off."""
        return solve_batch(np.atleast_2d(times), self.predict)


# error figures

@dataclass(frozen=True)
class Grid:
    """Worst |mean ToA error| over a grid of A and B, where, and the whole map (shape (len(a), len(b)))."""

    worst_s: float
    worst_a: float
    worst_b: float
    amplitudes: np.ndarray
    bandwidths: np.ndarray
    means_s: np.ndarray


@dataclass(frozen=True)
class Precision:
    rms_s: float
    mean_s: float
    worst_residual_s: float


def grid_amplitudes(steps=8):
    return np.linspace(*RANGE_A, steps + 1)


def grid_bandwidths(steps=8):
    return np.geomspace(*RANGE_B, steps + 1)


def _phase_means(channel, estimator, a, b, lsb, ttoa, table):
    solved = phase_solutions(channel, estimator, a, b, lsb, ttoa)
    return phase_errors(*solved, ttoa=ttoa, table=table), phase_errors(*solved, ttoa=ttoa)


class PhaseMeans:
    """Mean ToA error over start phase at points of A and B, with and without a table, each point solved once.

    With pool, an executor, the points are solved in chunks side by side.
    """

    def __init__(self, channel, estimator, lsb, table=None, ttoa=TTOA, pool=None):
        self.channel, self.estimator, self.lsb, self.table, self.ttoa = channel, estimator, lsb, table, ttoa
        self.pool = pool
        self.known = {}

    def __call__(self, a, b):
        """Means with the table and without it, each of the shape of a and b."""
        keys = list(zip(np.round(np.ravel(a), 12), np.round(np.ravel(b), 3)))
        missing = sorted(set(key for key in keys if key not in self.known))
        if missing:
            new_a, new_b = (np.array(value) for value in zip(*missing))
            arguments = (self.channel, self.estimator)
            rest = (self.lsb, self.ttoa, self.table)
            if self.pool is None:
                corrected, plain = _phase_means(*arguments, new_a, new_b, *rest)
            else:
                parts = [self.pool.submit(_phase_means, *arguments, new_a[chunk], new_b[chunk], *rest)
                         for chunk in _chunks(len(missing))]
                results = [part.result() for part in parts]
                corrected = np.concatenate([result[0] for result in results])
                plain = np.concatenate([result[1] for result in results])
            self.known.update(zip(missing, zip(corrected, plain)))
        values = np.array([self.known[key] for key in keys])
        shape = np.shape(a)
        return values[:, 0].reshape(shape), values[:, 1].reshape(shape)


def holdout_points(count=HOLDOUT_POINTS, seed=HOLDOUT_SEED):
    """Seeded random points, A uniform and B log-uniform over the judged range."""
    draws = np.random.default_rng(seed).random((count, 2))
    a = RANGE_A[0] + draws[:, 0] * (RANGE_A[1] - RANGE_A[0])
    b = np.exp(math.log(RANGE_B[0]) + draws[:, 1] * math.log(RANGE_B[1] / RANGE_B[0]))
    return a, b


def holdout(channel, estimator, lsb, table=None, points=None, ttoa=TTOA, pool=None):
    """Worst |mean ToA error| over start phase at the hold-out points, and its A and B, with the table."""
    a, b = holdout_points() if points is None else points
    corrected, _ = PhaseMeans(channel, estimator, lsb, table, ttoa, pool)(np.asarray(a), np.asarray(b))
    magnitude = np.where(np.isfinite(corrected), np.abs(corrected), np.inf)
    worst = int(np.argmax(magnitude))
    return float(magnitude[worst]), float(np.asarray(a)[worst]), float(np.asarray(b)[worst])


def toa_grid(channel, estimator, lsb, table=None, steps=(8, 8), ttoa=TTOA, means=None):
    """Mean ToA error over start phase on an even grid of A and log B over the judged range.

    A point whose mean cannot be formed counts as infinitely wrong. means, a
    PhaseMeans, keeps the points that finer grids share with coarser ones.
    """
    means = means or PhaseMeans(channel, estimator, lsb, table, ttoa)
    amplitudes, bandwidths = grid_amplitudes(steps[0]), grid_bandwidths(steps[1])
    a, b = np.meshgrid(amplitudes, bandwidths, indexing="ij")
    corrected, plain = means(a, b)
    return _grid(amplitudes, bandwidths, corrected), _grid(amplitudes, bandwidths, plain)


def _grid(amplitudes, bandwidths, values):
    magnitude = np.where(np.isfinite(values), np.abs(values), np.inf)
    worst = np.unravel_index(int(np.argmax(magnitude)), magnitude.shape)
    return Grid(float(magnitude[worst]), float(amplitudes[worst[0]]), float(bandwidths[worst[1]]), amplitudes,
                bandwidths, values)


def refined_grid(channel, estimator, lsb, table=None, tolerance=1e-12, start=(8, 8), halvings=5, minimum=0,
                 ttoa=TTOA, pool=None):
    """toa_grid with its steps halved at least minimum times, then until the worst moves by less than tolerance.

    Returns the grids in the order they were run and the grids without the
    table beside them; the last one's worst is the figure, and it is settled
    only if it moved by less than tolerance from the one before.
    """
    means = PhaseMeans(channel, estimator, lsb, table, ttoa, pool)
    steps = start
    grids, plain = [], []
    for _ in range(halvings + 1):
        corrected, raw = toa_grid(channel, estimator, lsb, table, steps, ttoa, means)
        grids.append(corrected)
        plain.append(raw)
        if len(grids) > max(minimum, 1) and abs(grids[-1].worst_s - grids[-2].worst_s) < tolerance:
            break
        steps = (2 * steps[0], 2 * steps[1])
    return grids, plain


def precision(channel, estimator, a=0.4, b=100e6, lsb=35e-12, comparator_noise_v=2e-3, timing_noise_s=10e-12,
              trials=2000, seed=1, ttoa=TTOA, table=None):
    """rms ToA error over every trial, with noise on each trip level and each stop and a random start phase."""
    generator = np.random.default_rng(seed)
    count = len(channel.comparators)
    trips = np.array([comparator.trip_v for comparator in channel.comparators])
    trips = trips + comparator_noise_v * generator.standard_normal((trials, count))
    sent = tdc_model.scaled(tdc_of(channel), lsb)
    shift = generator.random(trials) * tdc_model.RING_PHASES * lsb
    stops = Predictor.of(channel)(np.full(trials, ttoa), np.full(trials, a), np.full(trials, b), trip_v=trips)
    stops = stops + timing_noise_s * generator.standard_normal((trials, count)) + shift[:, None]
    if not np.all(np.isfinite(stops)):
        raise EstimateError("a noisy trial gives a comparator no edge")
    solutions = solve_batch(decode_banks(tdc_of(estimator), stamp_banks(sent, stops), lsb), Predictor.of(estimator))
    estimate = solutions.ttoa if table is None else solutions.ttoa - _bias(table, solutions)
    errors = estimate - (ttoa + shift)
    if not np.all(np.isfinite(errors)):
        raise EstimateError("a noisy trial has no answer")
    return Precision(float(np.sqrt(np.mean(errors ** 2))), float(np.mean(errors)),
                     float(np.max(solutions.residual_s)))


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
    return result.ttoa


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

def _codes_banks(codes, fit):
    """Stamps and edge times in the fit's bank order, and the LSB of the codes file."""
    by_threshold = {round(comparator.threshold_v * 1000): n for n, comparator in enumerate(fit.comparators)}
    if sorted(by_threshold) != sorted(codes):
        raise EstimateError(f"the fit's thresholds {sorted(by_threshold)} mV do not match the codes' "
                            f"{sorted(codes)} mV")
    lsbs = {row[1] for row in codes.values()}
    if max(lsbs) - min(lsbs) > 1e-4:
        raise EstimateError(f"the rows give different LSBs: {sorted(lsbs)} ps")
    ts = np.empty(len(codes), int)
    edges = np.empty(len(codes))
    for threshold, (stamp, _, edge) in codes.items():
        ts[by_threshold[threshold]] = stamp
        edges[by_threshold[threshold]] = edge * NANOSECOND
    return ts, edges, min(lsbs) * PICOSECOND


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.temtoa.estimate",
                                     description="ttoa, A and B of one pulse from its codes file")
    parser.add_argument("codes", help="codes file (threshold_mv, ts_lsb, lsb_ps, edge_ns)")
    parser.add_argument("--fit", required=True, help="JSON fit of the corner")
    parser.add_argument("--edges", action="store_true",
                        help="solve from the unquantized stop edges (edge_ns) instead of the stamps")
    arguments = parser.parse_args(argv)
    try:
        fit = load_fit(arguments.fit)
        if len(fit.comparators) != 3:
            raise EstimateError(f"{arguments.fit}: the estimator needs three comparators, the fit has "
                                f"{len(fit.comparators)}")
        ts, edges, lsb = _codes_banks(read_codes(arguments.codes), fit)
        estimator = Estimator(fit, lsb, bias=not arguments.edges)
    except (FitError, CodesError, EstimateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    solutions = estimator.from_edges(edges) if arguments.edges else estimator.from_stamps(ts)
    if not solutions.converged[0]:
        print(f"error: no pulse within the bounds gives every comparator of {arguments.codes} an edge",
              file=sys.stderr)
        return 1
    print(f"ttoa_ns = {solutions.ttoa[0] / NANOSECOND:.4f}")
    print(f"a_mv = {solutions.a[0] * 1e3:.2f}")
    print(f"b_mhz = {solutions.b[0] / 1e6:.3f}")
    print(f"residual_ps = {solutions.residual_s[0] / PICOSECOND:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
