"""Delay law of the comparator bank: the level network's two filters and the firing rule."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.sparse import csr_matrix

from .tdc import from_dict as tdc_from_dict

TWO_PI = 2 * math.pi

# Newton steps below this end a root search (seconds).
TIME_TOLERANCE = 1e-16
SEARCH_STEPS = 200

# Three rates that span less than CONFLUENT_SPAN / x are taken as one. The
# confluent formula is then good to about 1e-10, where the divided one would
# start to cancel.
CONFLUENT_SPAN = 1e-5

# Gauss-Legendre nodes for the first stage's leaky, saturating integral, by
# panels of PANEL_SPAN over the faster of the leak and the pulse. Eight
# nodes hold the edge to about 1 fs.
QUADRATURE_NODES, QUADRATURE_WEIGHTS = np.polynomial.legendre.leggauss(8)
PANEL_SPAN = 2.0
MAX_PANELS = 64
# A first stage that has not reached K/2 this long after the crossing gives no edge.
STAGE_HORIZON = 100e-9


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Comparator:
    """One comparator with its level network (volts, seconds, K in volt-seconds).

    tau_c is the first stage's own time constant (negative where it
    regenerates) and v_sat the overdrive it saturates at. Both infinite give
    a plain integrator.
    """

    threshold_v: float
    k: float
    tau: float
    pole: float
    trip_v: float
    K: float
    t0: float
    tau_c: float = math.inf
    v_sat: float = math.inf


@dataclass(frozen=True)
class Pulse:
    """vin = a (1 - exp(-2 pi b (t - ttoa))) from ttoa on, 0 before."""

    ttoa: float
    a: float
    b: float


@dataclass(frozen=True)
class Table:
    """Transistor stop times less the law's, per comparator, at the nodes of an A x B grid.

    residual_s has the shape (len(amplitudes), len(bandwidths), comparators).
    Between nodes it is interpolated in A and log B, and it is held at the
    grid's edges outside it. Linear interpolation is the default. The
    quadratic one blends the parabolas through the nodes either side of an
    interval, so it stays continuous across nodes, and it runs on linearly
    above the top nodes.
    """

    amplitudes: tuple
    bandwidths: tuple
    residual_s: tuple
    interpolation: str = "linear"

    def correction(self, a, b):
        residual = np.asarray(self.residual_s, float)
        a = np.atleast_1d(np.asarray(a, float))
        rate = np.log(np.atleast_1d(np.asarray(b, float)))
        quadratic = self.interpolation == "quadratic"
        along_a = _weights(np.asarray(self.amplitudes, float), a, quadratic)
        along_b = _weights(np.log(np.asarray(self.bandwidths, float)), rate, quadratic)
        return np.einsum("ni,ijc,nj->nc", along_a, residual, along_b)

    def node_weights(self, a, b):
        """Weight of each node (flattened, A major) in correction() at each (a, b), as a sparse matrix."""
        a = np.atleast_1d(np.asarray(a, float))
        rate = np.log(np.atleast_1d(np.asarray(b, float)))
        quadratic = self.interpolation == "quadratic"
        along_a = _weights(np.asarray(self.amplitudes, float), a, quadratic)
        along_b = _weights(np.log(np.asarray(self.bandwidths, float)), rate, quadratic)
        rows_a, nodes_a = np.nonzero(along_a)
        rows_b, nodes_b = np.nonzero(along_b)
        first = csr_matrix((along_a[rows_a, nodes_a], (rows_a, nodes_a)), shape=along_a.shape)
        second = csr_matrix((along_b[rows_b, nodes_b], (rows_b, nodes_b)), shape=along_b.shape)
        # row-wise outer product of the two sparse rows
        pairs = first[:, np.repeat(np.arange(along_a.shape[1]), along_b.shape[1])].multiply(
            second[:, np.tile(np.arange(along_b.shape[1]), along_a.shape[1])])
        return pairs.tocsr()


INTERPOLATIONS = ("linear", "quadratic")


def _parabola(nodes, x):
    """Lagrange weights of three nodes at x, shape (n, 3)."""
    x0, x1, x2 = nodes
    return np.stack([(x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)),
                     (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)),
                     (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1))], axis=1)


def _weights(nodes, x, quadratic):
    """Weights of the nodes at each x, shape (n, len(nodes)).

    x is held within the nodes, except that a quadratic table continues
    along its last interval above the top node. Estimates at the top corner
    of the range fall either side of it, and a table held flat there bends
    the law so much that the estimator found no pulse for most start phases
    at (400 mV, 100 MHz) at slow_cold.
    """
    count = len(nodes)
    beyond = x if quadratic else np.minimum(x, nodes[-1])
    x = np.clip(x, nodes[0], nodes[-1])
    j = np.clip(np.searchsorted(nodes, x) - 1, 0, count - 2)
    rows = np.arange(x.size)
    weights = np.zeros((x.size, count))
    if not quadratic or count < 3:
        u = (np.maximum(beyond, nodes[0]) - nodes[j]) / (nodes[j + 1] - nodes[j])
        weights[rows, j] = 1 - u
        weights[rows, j + 1] = u
        return weights
    u = (x - nodes[j]) / (nodes[j + 1] - nodes[j])
    left = np.zeros((x.size, count))
    right = np.zeros((x.size, count))
    for first in range(count - 2):
        chosen = j == first + 1
        left[np.ix_(chosen, range(first, first + 3))] = _parabola(nodes[first:first + 3], x[chosen])
        chosen = j == first
        right[np.ix_(chosen, range(first, first + 3))] = _parabola(nodes[first:first + 3], x[chosen])
    has_left, has_right = (j >= 1)[:, None], (j + 2 <= count - 1)[:, None]
    blend = np.where(has_left & has_right, u[:, None], np.where(has_right, 1.0, 0.0))
    weights = (1 - blend) * left + blend * right

    # linear past the top node
    above = np.flatnonzero(beyond > nodes[-1])
    u = (beyond[above] - nodes[-2]) / (nodes[-1] - nodes[-2])
    weights[above] = 0.0
    weights[above, -2] = 1 - u
    weights[above, -1] = u
    return weights


@dataclass(frozen=True)
class Fit:
    corner: str
    lsb_s: float
    latency_s: tuple
    comparators: tuple
    table: Table = None
    bias: Table = None
    tdc: object = None
    bias_lsb_s: float = None


# closed form for the exponential pulse
#
# With rates a = 1/pole, c = 1/tau and w = 2 pi B, the gate sees
#   G(s) U(s) = k a A w / ((s + a)(s + c)(s + w)),
# and the inverse transform of 1 / prod(s + r) over three rates is the second
# divided difference of exp(-r x) over them. With the rates sorted to
# q1 <= q2 <= q3 this gives, for x = t - ttoa,
#   g   = k a A w f[q1, q2, q3]
#   g'  = -k a A w (q1 f[q1, q2, q3] + f[q2, q3])
#   g'' = k a A w (q1^2 f[q1, q2, q3] + (q1 + q2) f[q2, q3] + exp(-q3 x))
#   integral of g from 0 = k a A w (f[0, q1, q2] - f[q1, q2, q3]) / q3.

def _phi(z):
    """(exp(z) - 1) / z, continued to 1 at z = 0."""
    zero = z == 0
    return np.where(zero, 1.0, np.expm1(z) / np.where(zero, 1.0, z))


def _phi2(z):
    """(exp(z) - 1 - z) / z^2, continued to 1/2 at z = 0."""
    small = np.abs(z) < 1e-2
    safe = np.where(small, 1.0, z)
    series = 0.5 + z / 6 * (1 + z / 4 * (1 + z / 5 * (1 + z / 6)))
    return np.where(small, series, (np.expm1(safe) - safe) / (safe * safe))


def _difference2(x, low, high):
    return -x * np.exp(-low * x) * _phi(-(high - low) * x)


def _difference3(x, r1, r2, r3, pair=None):
    if pair is None:
        pair = _difference2(x, r2, r3)
    span = r3 - r1
    confluent = span * x < CONFLUENT_SPAN
    split = (pair - _difference2(x, r1, r2)) / np.where(confluent, 1.0, span)
    mean = (r1 + r2 + r3) / 3
    return np.where(confluent, 0.5 * x * x * np.exp(-mean * x), split)


class _Network:
    """Closed-form gate deviation of a batch of pulses and comparators, on flat arrays."""

    def __init__(self, a, b, k, tau, pole):
        a, b, k, tau, pole = (np.asarray(value, float) for value in np.broadcast_arrays(a, b, k, tau, pole))
        self.q1, self.q2, self.q3 = np.sort(np.stack((1 / tau, TWO_PI * b, 1 / pole)), axis=0)
        self.scale = k * a * TWO_PI * b / pole

    def take(self, index):
        part = object.__new__(_Network)
        part.q1, part.q2, part.q3, part.scale = self.q1[index], self.q2[index], self.q3[index], self.scale[index]
        return part

    def gate(self, x):
        """g, g' and g'' at x >= 0."""
        pair = _difference2(x, self.q2, self.q3)
        triple = _difference3(x, self.q1, self.q2, self.q3, pair)
        g = self.scale * triple
        slope = -self.scale * (self.q1 * triple + pair)
        curve = self.scale * (self.q1 ** 2 * triple + (self.q1 + self.q2) * pair + np.exp(-self.q3 * x))
        return g, slope, curve

    def level(self, x):
        """g alone, for x of shape (n, nodes)."""
        q1, q2, q3 = self.q1[:, None], self.q2[:, None], self.q3[:, None]
        return self.scale[:, None] * _difference3(x, q1, q2, q3)

    def integral(self, x):
        zero = np.zeros_like(self.q1)
        lower = _difference3(x, zero, self.q1, self.q2)
        upper = _difference3(x, self.q1, self.q2, self.q3)
        return self.scale * (lower - upper) / self.q3

    def peak_estimate(self):
        # peak of exp(-q1 x) - exp(-q2 x), late by the fast pole
        ratio = self.q2 / self.q1
        close = ratio < 1 + 1e-9
        spread = np.where(close, 1.0, self.q2 - self.q1)
        return np.where(close, 1 / self.q1, np.log(np.where(close, 2.0, ratio)) / spread) + 1 / self.q3


def _newton(function, x, low, high):
    """Root of an increasing function bracketed by low and high, by Newton steps kept in the bracket.

    function(x) returns the value and its slope. Returns the root and whether it converged.
    """
    done = np.zeros(x.shape, bool)
    for _ in range(SEARCH_STEPS):
        value, slope = function(x)
        below = value < 0
        low = np.where(below, x, low)
        high = np.where(below, high, x)
        with np.errstate(divide="ignore", invalid="ignore"):
            trial = x - value / slope
        # A step within the tolerance ends the search even where it lands on
        # the bracket's end, which would otherwise send it back to bisection.
        settled = np.abs(trial - x) <= TIME_TOLERANCE
        outside = ~((trial > low) & (trial < high)) & ~settled
        trial = np.where(outside, 0.5 * (low + high), trial)
        done = settled | (high - low <= TIME_TOLERANCE)
        x = trial
        if done.all():
            break
    return x, done


def _expand(test, start, span):
    """First start + span * 2^n (n >= 0) where test holds, elementwise, and whether one was found."""
    span = np.array(span, float)
    found = test(start + span)
    for _ in range(80):
        if found.all():
            break
        span = np.where(found, span, 2 * span)
        found = test(start + span)
    return start + span, found


def fire(ttoa, a, b, k, tau, pole, trip_v, K, t0, tau_c=math.inf, v_sat=math.inf):
    """Stop times of rested comparators on exponential pulses, all arguments broadcast together.

    The crossing tc is where g first reaches trip_v. From there the first
    stage's state s follows s' = sat(g - trip_v) - s / tau_c, with
    sat(d) = d / (1 + d / v_sat), and the stop edge is T + t0, where s first
    reaches K/2. With tau_c and v_sat infinite, s is the integral of
    (g - trip_v) and is solved in closed form. An element with no edge (g
    stays below trip_v, or s turns down before it reaches K/2) is NaN.
    """
    arrays = np.broadcast_arrays(ttoa, a, b, k, tau, pole, trip_v, K, t0, tau_c, v_sat)
    shape = arrays[0].shape
    ttoa, a, b, k, tau, pole, trip_v, K, t0, tau_c, v_sat = (np.asarray(value, float).ravel() for value in arrays)
    stop = np.full(ttoa.shape, np.nan)
    live = (a > 0) & (b > 0) & (k > 0) & (trip_v > 0) & (tau_c != 0) & (v_sat > 0)
    index = np.flatnonzero(live)
    if index.size == 0:
        return stop.reshape(shape)
    network = _Network(a[index], b[index], k[index], tau[index], pole[index])
    trip, half = trip_v[index], 0.5 * K[index]

    # peak of g, where g' changes sign
    guess = network.peak_estimate()
    high, found = _expand(lambda x: network.gate(x)[1] < 0, 0.0, 2 * guess)
    peak, converged = _newton(lambda x: tuple(-part for part in network.gate(x)[1:]), guess, np.zeros_like(guess), high)
    rising = np.flatnonzero(found & converged & (network.gate(peak)[0] >= trip))

    # crossing of trip_v on the rise, from the plain crossing of trip_v / k
    network, trip, half, peak = network.take(rising), trip[rising], half[rising], peak[rising]
    index = index[rising]
    guess = -np.log1p(-np.minimum(trip / (k[index] * a[index]), 0.999)) / (TWO_PI * b[index]) + pole[index]
    guess = np.where((guess > 0) & (guess < peak), guess, 0.5 * peak)

    def rise(x):
        g, slope, _ = network.gate(x)
        return g - trip, slope

    tc, converged = _newton(rise, guess, np.zeros_like(guess), peak)
    end = np.full(tc.shape, np.nan)
    plain = np.isinf(tau_c[index]) & np.isinf(v_sat[index])
    for part, edge in ((np.flatnonzero(plain), _integral_edge), (np.flatnonzero(~plain), _stage_edge)):
        if part.size:
            end[part] = edge(network.take(part), trip[part], half[part], tc[part], converged[part], peak[part],
                             tau_c[index[part]], v_sat[index[part]])

    stop[index] = ttoa[index] + end + t0[index]
    return stop.reshape(shape)


def _integral_edge(network, trip, half, tc, converged, peak, tau_c, v_sat):
    """T where the integral of (g - trip_v) from tc reaches K/2, in closed form."""
    base = network.integral(tc)

    def excess(x):
        return network.integral(x) - base - trip * (x - tc) - half

    # The integral grows until g droops below trip_v again. Past the peak we
    # need that droop time only where the integral is still short at the peak.
    limit = np.where(converged, peak, np.nan)
    short = np.flatnonzero(converged & (excess(peak) < 0))
    if short.size:
        tail, level, top = network.take(short), trip[short], peak[short]
        high, found = _expand(lambda x: tail.gate(x)[0] < level, top, np.maximum(top, 1 / tail.q1))

        def fall(x):
            g, slope, _ = tail.gate(x)
            return level - g, -slope

        droop, settled = _newton(fall, 0.5 * (top + high), top, high)
        limit[short] = np.where(found & settled, droop, np.nan)
    reached = np.isfinite(limit) & (excess(np.where(np.isfinite(limit), limit, peak)) >= 0)

    # stop edge where the integral reaches K/2
    slope = np.maximum(network.gate(tc)[1], 1e-30)
    bound = np.where(reached, limit, peak)
    guess = tc + np.sqrt(2 * half / slope)
    guess = np.where((guess > tc) & (guess < bound), guess, 0.5 * (tc + bound))
    T, settled = _newton(lambda x: (excess(x), network.gate(x)[0] - trip), guess, tc, bound)
    return np.where(reached & settled, T, np.nan)


class _Stage:
    """The first stage's state s from tc on, for a batch of pulses on flat arrays."""

    def __init__(self, network, trip, tc, tau_c, v_sat):
        self.network, self.trip, self.tc = network, trip, tc
        self.leak = 1 / tau_c
        self.v_sat = v_sat

    def take(self, index):
        part = object.__new__(_Stage)
        part.network, part.trip, part.tc = self.network.take(index), self.trip[index], self.tc[index]
        part.leak, part.v_sat = self.leak[index], self.v_sat[index]
        return part

    def drive(self, g, v_sat):
        overdrive = g - self.trip if np.ndim(g) == 1 else g - self.trip[:, None]
        return overdrive / (1 + overdrive / v_sat)

    def state(self, x):
        """s, s' and s'' at x >= tc."""
        span = x - self.tc
        # One panel of nodes for every PANEL_SPAN of the faster of the leak
        # and the pulse, so a long span keeps its accuracy.
        rate = np.maximum(np.abs(self.leak), self.network.q2)
        panels = int(np.clip(np.ceil(np.max(rate * span, initial=0.0) / PANEL_SPAN), 1, MAX_PANELS))
        width = span / panels
        offsets = (np.arange(panels)[:, None] + 0.5 * (1 + QUADRATURE_NODES)).ravel()
        u = self.tc[:, None] + width[:, None] * offsets
        leak = self.leak[:, None]
        # A regenerating stage grows as exp(|x - u| / |tau_c|), which is held short of overflow.
        decay = np.exp(np.minimum(-leak * (x[:, None] - u), 700.0))
        weights = 0.5 * width[:, None] * np.tile(QUADRATURE_WEIGHTS, panels) * decay
        s = np.sum(weights * self.drive(self.network.level(u), self.v_sat[:, None]), axis=1)
        g, slope, _ = self.network.gate(x)
        overdrive = g - self.trip
        gain = 1 / (1 + overdrive / self.v_sat)
        ds = overdrive * gain - self.leak * s
        return s, ds, gain * gain * slope - self.leak * ds


def _stage_edge(network, trip, half, tc, converged, peak, tau_c, v_sat):
    """T where the first stage's state s reaches K/2, by quadrature.

    s rises from tc and turns down at most once, after the peak of g. The
    search doubles its span from tc until s has reached K/2 or turned down,
    and where it turned down first, its maximum decides. Past STAGE_HORIZON
    there is no edge.
    """
    stage = _Stage(network, trip, np.where(converged, tc, 0.0), tau_c, v_sat)
    slope = np.maximum(network.gate(stage.tc)[1], 1e-30)
    first = np.sqrt(2 * half / slope)

    # span doubled only where s is still short and rising
    limit = np.full(tc.shape, np.nan)
    span = np.where(converged, first, np.nan)
    open_ = np.flatnonzero(converged)
    for _ in range(60):
        if open_.size == 0:
            break
        part = stage.take(open_)
        s, ds, _ = part.state(part.tc + span[open_])
        reached, turned = s >= half[open_], (s < half[open_]) & (ds < 0)
        limit[open_[reached]] = stage.tc[open_[reached]] + span[open_[reached]]
        down = open_[turned]
        if down.size:
            tail, level = stage.take(down), half[down]
            low, high = tail.tc + 0.5 * span[down], tail.tc + span[down]
            low = np.where(span[down] > first[down], low, tail.tc)

            def fall(x):
                _, ds, curve = tail.state(x)
                return -ds, -curve

            turn, settled = _newton(fall, 0.5 * (low + high), low, high)
            limit[down] = np.where(settled & (tail.state(turn)[0] >= level), turn, np.nan)
        open_ = open_[~reached & ~turned]
        span[open_] *= 2
        open_ = open_[span[open_] <= 2 * STAGE_HORIZON]

    # Newton searches grouped by the panels that their spans need
    T = np.full(tc.shape, np.nan)
    reached = np.flatnonzero(np.isfinite(limit) & (limit - stage.tc <= STAGE_HORIZON))
    rate = np.maximum(np.abs(stage.leak), network.q2)
    panels = np.ceil(rate * (limit - stage.tc) / PANEL_SPAN)
    groups = np.ceil(np.log2(np.clip(panels[reached], 1, MAX_PANELS)))
    for group in np.unique(groups):
        index = reached[groups == group]
        part, level, start, bound = stage.take(index), half[index], stage.tc[index], limit[index]

        def excess(x):
            s, ds, curve = part.state(x)
            # Steps come from the quadratic through s, s' and s''. Plain
            # Newton steps crawl where the edge is close to the maximum of s.
            value = s - level
            root = np.sqrt(np.maximum(ds * ds - 2 * value * curve, 0.0))
            return value, np.where(ds + root > 0, 0.5 * (ds + root), ds)

        guess = np.where(bound > start + first[index], start + first[index], 0.5 * (start + bound))
        found, settled = _newton(excess, guess, start, bound)
        T[index] = np.where(settled, found, np.nan)
    return T


def fire_bank(ttoa, a, b, comparators, trip_v=None):
    """Stop times of a bank on pulses given as arrays (shape n); returns shape (n, len(comparators))."""
    ttoa, a, b = (np.asarray(value, float).reshape(-1, 1) for value in np.broadcast_arrays(ttoa, a, b))
    table = {name: np.array([getattr(comparator, name) for comparator in comparators], float)
             for name in ("k", "tau", "pole", "trip_v", "K", "t0", "tau_c", "v_sat")}
    if trip_v is not None:
        table["trip_v"] = np.asarray(trip_v, float)
    return fire(ttoa, a, b, **table)


def gate(t, pulse, comparator):
    """Closed-form gate deviation g(t) of a rested comparator on an exponential pulse."""
    t = np.asarray(t, float)
    x = np.maximum(t - pulse.ttoa, 0.0)
    network = _Network(np.full(x.shape, float(pulse.a)), pulse.b, comparator.k, comparator.tau, comparator.pole)
    return network.gate(x)[0]


def stop_times(pulse, comparators):
    """Stop time of each comparator on the pulse, or None where it gives no edge."""
    stops = fire_bank(pulse.ttoa, pulse.a, pulse.b, comparators)[0]
    return [float(stop) if np.isfinite(stop) else None for stop in stops]


def ramp_delay(slope, comparator):
    """Delay from the vin crossing of the threshold to the stop, for a vin ramp of slope V/s, or NaN without an edge.

    Exact for a coupling time constant far above the delay, where the
    low-pass lags the ramp by its pole. The coupling droop is left out.
    """
    c = comparator
    plain = math.sqrt(c.K / (c.k * slope))
    if math.isinf(c.tau_c) and math.isinf(c.v_sat):
        rise = plain
    else:
        rise = _ramp_rise(c.k * slope, c, plain)
    return (c.trip_v / c.k - c.threshold_v) / slope + c.t0 + rise + c.pole


def _ramp_rise(rate, comparator, guess):
    """Time from the crossing until the first stage reaches K/2 on a gate ramp of rate V/s."""
    c = comparator
    leak = 1 / c.tau_c

    def excess(u):
        v = 0.5 * u * (1 + QUADRATURE_NODES)
        overdrive = rate * v
        drive = overdrive / (1 + overdrive / c.v_sat)
        return 0.5 * u * float(np.sum(QUADRATURE_WEIGHTS * np.exp(-leak * (u - v)) * drive)) - 0.5 * c.K

    # On a ramp s only rises, towards v_sat tau_c where the stage leaks.
    high = guess
    for _ in range(60):
        if excess(high) >= 0:
            return brentq(excess, 0.0, high, xtol=1e-21, rtol=4 * np.finfo(float).eps, maxiter=200)
        high *= 2
    return math.nan


# sampled input
#
# The network's states are y, the low-pass output (pole dy/dt = vin - y), and
# z, the coupling capacitor's side (tau dz/dt = y - z). The gate deviation is
# g = k (y - z), and its integral is k tau (z - z0). On a sample interval of
# length h where vin = u + m s, both filters are solved exactly.

def _span(h, r1, r2):
    """Integral over 0 <= s <= h of exp(-(h - s) r1 - s r2)."""
    return h * np.exp(-h * np.minimum(r1, r2)) * _phi(-h * np.abs(r1 - r2))


def _coefficients(h, u, m, pole, tau):
    """y' = decay_pole y + drive_y and z' = decay_tau z + cross y + drive_z after a step h."""
    lag = u - m * pole
    decay_pole, decay_tau = np.exp(-h / pole), np.exp(-h / tau)
    cross = _span(h, 1 / tau, 1 / pole) / tau
    drive_y = lag + m * h - lag * decay_pole
    drive_z = -lag * np.expm1(-h / tau) + m * h * h / tau * _phi2(-h / tau) - lag * cross
    return decay_pole, drive_y, decay_tau, cross, drive_z


def _checked_samples(t, vin):
    t, vin = np.asarray(t, float), np.asarray(vin, float)
    if t.ndim != 1 or t.shape != vin.shape or t.size < 2:
        raise ValueError("t and vin must be vectors of one length, at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin))):
        raise ValueError("t and vin must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must rise strictly")
    return t, vin


def _states(t, vin, comparator, state):
    """y and z at every sample, from state (y, z) or rested at vin[0]."""
    h = np.diff(t)
    steps = _coefficients(h, vin[:-1], np.diff(vin) / h, comparator.pole, comparator.tau)

    y, z = (vin[0], vin[0]) if state is None else (float(state[0]), float(state[1]))
    ys, zs = [y], [z]
    for decay_pole, drive_y, decay_tau, cross, drive_z in zip(*(part.tolist() for part in steps)):
        y, z = decay_pole * y + drive_y, decay_tau * z + cross * y + drive_z
        ys.append(y)
        zs.append(z)
    return np.array(ys), np.array(zs)


def gate_sampled(t, vin, comparator, state=None):
    """g at the samples of a piecewise-linear vin."""
    t, vin = _checked_samples(t, vin)
    y, z = _states(t, vin, comparator, state)
    return comparator.k * (y - z)


def settle(t, vin, comparators, state=None):
    """State (y, z) of each comparator's network at the last sample, to start a later record from."""
    t, vin = _checked_samples(t, vin)
    states = state or [None] * len(comparators)
    result = []
    for comparator, start in zip(comparators, states):
        y, z = _states(t, vin, comparator, start)
        result.append((float(y[-1]), float(z[-1])))
    return result


def _fire_sampled(t, vin, comparator, state):
    y, z = _states(t, vin, comparator, state)
    k, tau, pole, trip = comparator.k, comparator.tau, comparator.pole, comparator.trip_v
    half = 0.5 * comparator.K
    g = k * (y - z)
    count = t.size

    def within(n, s):
        slope = (vin[n + 1] - vin[n]) / (t[n + 1] - t[n])
        decay_pole, drive_y, decay_tau, cross, drive_z = _coefficients(s, vin[n], slope, pole, tau)
        return decay_pole * y[n] + drive_y, decay_tau * z[n] + cross * y[n] + drive_z

    def gate_at(n, s):
        y_s, z_s = within(n, s)
        return k * (y_s - z_s)

    def root(function, low, high):
        return brentq(function, low, high, xtol=1e-21, rtol=4 * np.finfo(float).eps, maxiter=200)

    index = 0
    while index < count:
        # a comparator still high must fall below trip_v before it can fire
        below = np.flatnonzero(g[index:] < trip)
        if below.size == 0:
            return None
        armed = index + below[0]
        above = np.flatnonzero(g[armed:] >= trip)
        if above.size == 0:
            return None
        first = armed + above[0]
        n = first - 1
        s_c = root(lambda s: gate_at(n, s) - trip, 0.0, t[first] - t[n])
        tc = t[n] + s_c
        if not (math.isinf(comparator.tau_c) and math.isinf(comparator.v_sat)):
            edge, index = _stage_sampled(t, g, comparator, gate_at, first, s_c, root)
            if edge is not None:
                return edge
            continue
        z_c = within(n, s_c)[1]

        def excess(n, s):
            return k * tau * (within(n, s)[1] - z_c) - trip * (t[n] + s - tc) - half

        stay = np.flatnonzero(g[first:] < trip)
        droop = first + stay[0] if stay.size else count
        totals = k * tau * (z[first:droop] - z_c) - trip * (t[first:droop] - tc) - half
        reach = np.flatnonzero(totals >= 0)
        if reach.size:
            m = first + reach[0]
            low = s_c if m == first else 0.0
            s_t = root(lambda s: excess(m - 1, s), low, t[m] - t[m - 1])
            return float(t[m - 1] + s_t + comparator.t0)
        if droop == count:
            return None

        # g fell below trip_v within the interval ending at sample droop
        n = droop - 1
        s_d = root(lambda s: gate_at(n, s) - trip, 0.0, t[droop] - t[n])
        if excess(n, s_d) >= 0:
            s_t = root(lambda s: excess(n, s), 0.0, s_d)
            return float(t[n] + s_t + comparator.t0)
        index = droop
    return None


def _stage_sampled(t, g, comparator, gate_at, first, s_c, root):
    """Stop time of the leaky, saturating first stage from a crossing s_c into the interval before sample first.

    Returns the stop time, or None and the sample from which to look for the
    next crossing, where g has fallen below trip_v and s is falling.
    """
    c = comparator
    leak, half = 1 / c.tau_c, 0.5 * c.K

    def drive(g_values):
        overdrive = g_values - c.trip_v
        return overdrive / (1 + overdrive / c.v_sat)

    def gained(n, low, high):
        """Growth of s over offsets low to high within interval n, from s = 0."""
        offsets = low + 0.5 * (high - low) * (1 + QUADRATURE_NODES)
        weights = 0.5 * (high - low) * QUADRATURE_WEIGHTS * np.exp(-leak * (high - offsets))
        return float(np.sum(weights * drive(gate_at(n, offsets))))

    level = 0.0
    low = s_c
    for m in range(first, t.size):
        n, width = m - 1, t[m] - t[m - 1]
        start = level
        level = math.exp(-leak * (width - low)) * start + gained(n, low, width)
        if level >= half:
            offset = root(lambda s: math.exp(-leak * (s - low)) * start + gained(n, low, s) - half, low, width)
            return float(t[n] + offset + c.t0), m
        if g[m] < c.trip_v and drive(g[m]) - leak * level < 0:
            return None, m
        low = 0.0
    return None, t.size


def stop_times_sampled(t, vin, comparators, state=None):
    """Stop time of each comparator on a piecewise-linear vin, or None where it gives no edge in the record.

    state holds one (y, z) a comparator, from settle(), and by default every
    network is rested at vin[0]. A comparator whose g starts at or above
    trip_v must fall below it first. After a droop before the integral is
    reached, the next crossing starts a new integral. A comparator with a
    finite tau_c or v_sat gives up a crossing where g is below trip_v and
    its first stage's state is falling.
    """
    t, vin = _checked_samples(t, vin)
    states = state or [None] * len(comparators)
    if len(states) != len(comparators):
        raise ValueError(f"{len(states)} states for {len(comparators)} comparators")
    return [_fire_sampled(t, vin, comparator, start) for comparator, start in zip(comparators, states)]


# fit file

COMPARATOR_KEYS = ("threshold_v", "k", "tau", "pole", "trip_v", "K", "t0")
POSITIVE_KEYS = ("threshold_v", "k", "tau", "pole", "trip_v", "K")
# first stage; infinite where the file leaves them out
STAGE_KEYS = ("tau_c", "v_sat")


def load_fit(path):
    """Fit of one corner from its JSON file.

    The file holds one object, with times in seconds, levels in volts and K
    in volt-seconds:

        {"corner": "tt",
         "lsb_s": 35.5e-12,
         "latency_s": [9.5e-11, 9.6e-11, 9.7e-11],
         "comparators": [{"threshold_v": 0.05, "k": 0.939, "tau": 1.299e-6, "pole": 1.22e-11,
                          "trip_v": 0.06, "K": 6e-11, "t0": 5e-10}, ...]}

    latency_s[i] is the mean offset from bank i's stop to its code, and bank
    i belongs to comparators[i]. A comparator can also give its first
    stage's time constant tau_c (seconds, nonzero, negative where the stage
    regenerates) and its saturation overdrive v_sat (volts, positive), for
    example "tau_c": 2.6e-09, "v_sat": 0.062. Either one left out is
    infinite, which gives the plain integral of (g - trip_v).

    Optional objects follow the comparators. "table" holds the law's
    residuals at the nodes of an A x B grid (residual_s[i][j] lists one time
    a comparator, at amplitudes[i] and bandwidths[j], both rising), and
    "bias" holds the estimator's quantization bias in the same form with one
    time a node. A table may name its interpolation, "linear" (the default)
    or "quadratic":

        "table": {"amplitudes": [0.2, 0.3, 0.4], "bandwidths": [2e7, 5e7, 1e8],
                  "residual_s": [[[1e-12, -2e-12, 0.0], ...], ...], "interpolation": "quadratic"}
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"fit file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FitError(f"{path}: the fit must be one JSON object")
    for key in ("corner", "lsb_s", "latency_s", "comparators"):
        if key not in data:
            raise FitError(f"{path}: the key {key} is missing")
    if not isinstance(data["corner"], str):
        raise FitError(f"{path}: corner must be a name")
    lsb = _number(data["lsb_s"], f"{path}: lsb_s")
    if lsb <= 0:
        raise FitError(f"{path}: lsb_s must be positive")
    entries = data["comparators"]
    if not isinstance(entries, list) or not entries:
        raise FitError(f"{path}: comparators must be a list of objects")
    latency = data["latency_s"]
    if not isinstance(latency, list) or len(latency) != len(entries):
        raise FitError(f"{path}: latency_s must hold one time for each of the {len(entries)} comparators")
    latency = tuple(_number(value, f"{path}: latency_s[{n}]") for n, value in enumerate(latency))
    comparators = []
    for n, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise FitError(f"{path}: comparators[{n}] is not an object")
        for key in COMPARATOR_KEYS:
            if key not in entry:
                raise FitError(f"{path}: comparators[{n}] lacks the key {key}")
        values = {key: _number(entry[key], f"{path}: comparators[{n}].{key}") for key in COMPARATOR_KEYS}
        values.update({key: _number(entry[key], f"{path}: comparators[{n}].{key}") for key in STAGE_KEYS
                       if key in entry})
        for key in POSITIVE_KEYS + ("v_sat",):
            if key in values and values[key] <= 0:
                raise FitError(f"{path}: comparators[{n}].{key} must be positive")
        if values.get("tau_c") == 0:
            raise FitError(f"{path}: comparators[{n}].tau_c must not be zero")
        comparators.append(Comparator(**values))
    tdc = None
    if data.get("tdc") is not None:
        try:
            tdc = tdc_from_dict(data["tdc"], f"{path}: tdc")
        except ValueError as error:
            raise FitError(str(error)) from None
    bias, bias_lsb = _table(data.get("bias"), 1, path), None
    if bias is not None:
        if "lsb_s" not in data["bias"]:
            raise FitError(f"{path}: the bias table must give the lsb_s it was made for")
        bias_lsb = _number(data["bias"]["lsb_s"], f"{path}: bias.lsb_s")
        if bias_lsb <= 0:
            raise FitError(f"{path}: bias.lsb_s must be positive")
    return Fit(data["corner"], lsb, latency, tuple(comparators), _table(data.get("table"), len(comparators), path),
               bias, tdc, bias_lsb)


def _table(data, count, path):
    if data is None:
        return None
    if not isinstance(data, dict) or any(key not in data for key in ("amplitudes", "bandwidths", "residual_s")):
        raise FitError(f"{path}: table must hold amplitudes, bandwidths and residual_s")
    try:
        amplitudes = np.asarray(data["amplitudes"], float)
        bandwidths = np.asarray(data["bandwidths"], float)
        residual = np.asarray(data["residual_s"], float)
    except (TypeError, ValueError):
        raise FitError(f"{path}: the table holds a value that is not a number") from None
    shape = (len(amplitudes), len(bandwidths), count)
    if amplitudes.ndim != 1 or bandwidths.ndim != 1 or residual.shape != shape or min(shape[:2]) < 2:
        raise FitError(f"{path}: the table's residuals must have the shape {shape}, with two nodes or more a side")
    if not (np.all(np.diff(amplitudes) > 0) and np.all(np.diff(bandwidths) > 0) and bandwidths[0] > 0):
        raise FitError(f"{path}: the table's amplitudes and bandwidths must rise")
    if not np.all(np.isfinite(residual)):
        raise FitError(f"{path}: the table holds a value that is not finite")
    interpolation = data.get("interpolation", "linear")
    if interpolation not in INTERPOLATIONS:
        raise FitError(f"{path}: the table's interpolation must be one of {', '.join(INTERPOLATIONS)}")
    return Table(tuple(amplitudes), tuple(bandwidths), tuple(_rows(plane) for plane in residual), interpolation)


def _rows(plane):
    return tuple(tuple(float(value) for value in row) for row in plane)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where} is not a finite number")
    return float(value)
