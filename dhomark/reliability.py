"""The ID in use: masked bit error, vote read, repeated screen and the hub's identification.

The bit model of the population bench,

    bit = 1  if  x + I_skew + s + f > 0,  x = dI + I_off,

with the noise split at the read spacing: s ~ N(0, sigma_s^2) is the slow part, one draw
that stays put over the reads at the tester and a fresh draw in the field (the two are
years apart, so it acts like drift), and f ~ N(0, sigma_f^2) the fast part, fresh in
every read.

At the tester the cell holds y = x + s_t. Its test mode reads it with the skew left and
right, each with its own fast draw, and flags it where the two differ; the repeated screen
does this `screens` times and flags the OR. The tester's reference read of the ID is taken
in the same mode as the field read (one read, or the majority of `reads` reads). In the
field the cell holds z = x + s_f and is read the same way. Given x, y and z are
independent, so every figure is a one-dimensional integral over x of products of
Gaussian smoothings (over s) of functions of y and z. The integrals are taken on a
uniform grid, so figures near 1e-6 and below are meaningful; there is no random draw. The
slow-noise smoothing is an FFT convolution, which rounds at about 1e-17 of a chance of one, so
a kept bit's error below about 1e-15 is at that floor and prints as zero or about 1e-16.
"""
import math
from dataclasses import dataclass

import numpy as np

from .model import Parameters

VOTE = 5                   # reads of the vote read and repeats of the repeated screen
CHIP_BITS = 64
NODES = 26                 # nodes on the hub, where a 9-bit slot collides with 50% chance
SPAN = 10.0                # population grid, sigmas either side of I_off
KERNEL_SPAN = 10.0         # slow-noise kernel, sigmas either side
STEPS = 16                 # grid points over the smallest feature (sigma, a noise part or a skew)
MAX_POINTS = 400_000
TARGET_ID_ERROR = 1e-3
SCALE_LIMIT = 20.0         # largest skew scale the search tries

_ERFC = np.frompyfunc(math.erfc, 1, 1)


def normal_cdf(x):
    """Phi(x) and 1 - Phi(x), each from its own erfc so that neither tail loses digits."""
    x = np.asarray(x, dtype=float)
    upper = _ERFC(x / math.sqrt(2)).astype(float) * 0.5
    lower = _ERFC(-x / math.sqrt(2)).astype(float) * 0.5
    return lower, upper


def majority(one, zero, reads):
    """Chance that the majority of `reads` independent reads is 1, and that it is 0.

    `one` and `zero` are a single read's chances (one + zero = 1), passed apart so that
    a small chance keeps its digits.
    """
    if reads < 1 or reads % 2 == 0:
        raise ValueError(f"a vote needs an odd number of reads, got {reads}")
    one = np.asarray(one, dtype=float)
    zero = np.asarray(zero, dtype=float)
    need = reads // 2 + 1
    ones = sum(math.comb(reads, k) * one ** k * zero ** (reads - k) for k in range(need, reads + 1))
    zeros = sum(math.comb(reads, k) * zero ** k * one ** (reads - k) for k in range(need, reads + 1))
    return ones, zeros


def read_chances(value, fast, reads=1):
    """Chance that a cell holding `value` (slow noise included) reads 1 and 0, in the given mode."""
    value = np.asarray(value, dtype=float)
    if fast < 0:
        raise ValueError(f"fast noise must not be negative, got {fast}")
    if fast == 0:
        one = (value > 0).astype(float)
        zero = 1.0 - one
    else:
        one, zero = normal_cdf(value / fast)
    if reads == 1:
        return one, zero
    return majority(one, zero, reads)


def kept_chance(value, parameters, fast, screens=1):
    """Chance that the test mode, repeated `screens` times, leaves a cell holding `value` unflagged."""
    if screens < 1:
        raise ValueError(f"the screen runs at least once, got {screens}")
    left_one, left_zero = read_chances(np.asarray(value) + parameters.skew_left, fast)
    right_one, right_zero = read_chances(np.asarray(value) + parameters.skew_right, fast)
    return (left_one * right_one + left_zero * right_zero) ** screens


@dataclass(frozen=True)
class Figures:
    flagged: float         # share of cells that the screen flags
    error: float           # p: chance that a kept bit's field read differs from the tester's reference
    coverage: float        # share of differing field reads that fall on flagged cells
    ones: float            # share of ones among the kept bits' references
    bits: int = CHIP_BITS  # bits of the ID

    @property
    def kept_bits(self):
        return self.bits * (1 - self.flagged)


class Population:
    """Grid of x = dI + I_off with the slow-noise smoothing, for one set of currents."""

    def __init__(self, parameters, fast, slow):
        if fast < 0 or slow < 0:
            raise ValueError(f"noise parts must not be negative, got fast {fast}, slow {slow}")
        self.parameters, self.fast, self.slow = parameters, float(fast), float(slow)
        features = [parameters.sigma] + [abs(value) for value in
                                         (fast, slow, parameters.skew_left, parameters.skew_right) if value > 0]
        step = max(min(features) / STEPS, 2 * (SPAN * parameters.sigma + KERNEL_SPAN * slow) / MAX_POINTS)
        half = int(math.ceil(SPAN * parameters.sigma / step))
        self.x = parameters.offset + step * np.arange(-half, half + 1)
        weight = np.exp(-0.5 * ((self.x - parameters.offset) / parameters.sigma) ** 2)
        self.weight = weight / weight.sum()
        reach = int(math.ceil(KERNEL_SPAN * slow / step)) if slow > 0 else 0
        self.reach = reach
        self.values = parameters.offset + step * np.arange(-half - reach, half + reach + 1)
        if reach:
            kernel = np.exp(-0.5 * (step * np.arange(-reach, reach + 1) / slow) ** 2)
            self.kernel = kernel / kernel.sum()
            size = self.values.size + self.kernel.size - 1
            self.length = 1 << (size - 1).bit_length()
            self.kernel_spectrum = np.fft.rfft(self.kernel, self.length)
        self.cache = {}

    def smooth(self, function):
        """E over s of function(x + s), on the x grid, from its values on the extended grid."""
        if not self.reach:
            return function
        full = np.fft.irfft(np.fft.rfft(function, self.length) * self.kernel_spectrum, self.length)
        # The transform rounds at about 1e-17 of the largest value, which can leave a chance that
        # should be near zero a few 1e-17 below it; a chance is never negative.
        return np.maximum(full[2 * self.reach:2 * self.reach + self.x.size], 0.0)

    def reads(self, reads):
        """Smoothed and raw chances of a read of 1 and 0 in a mode, cached."""
        if reads not in self.cache:
            one, zero = read_chances(self.values, self.fast, reads)
            self.cache[reads] = (one, zero, self.smooth(one), self.smooth(zero))
        return self.cache[reads]

    def change(self, reads=1):
        """Chance that a cell's raw bit differs between two reads in a mode with independent slow draws,
        sum_x w(x) 2 P1(x) P0(x), P1 and P0 averaged over the slow noise; no mask."""
        _, _, field_one, field_zero = self.reads(reads)
        return float(np.sum(self.weight * (field_one * field_zero * 2)))

    def figures(self, reads=1, screens=1, parameters=None, bits=CHIP_BITS):
        """Figures of one read mode and one screen of an ID of `bits` bits; `parameters` may change the
        skews only."""
        parameters = parameters or self.parameters
        if (parameters.sigma, parameters.offset) != (self.parameters.sigma, self.parameters.offset):
            raise ValueError("only the skews may change on one population grid")
        one, zero, field_one, field_zero = self.reads(reads)
        kept = kept_chance(self.values, parameters, self.fast, screens)
        kept_x = self.smooth(kept)
        reference_one = self.smooth(kept * one)
        reference_zero = self.smooth(kept * zero)
        kept_share = float(np.sum(self.weight * kept_x))
        if kept_share <= 0:
            raise ValueError("the screen flags every cell, no bit is left after masking")
        kept_errors = float(np.sum(self.weight * (reference_one * field_zero + reference_zero * field_one)))
        all_errors = self.change(reads)
        coverage = 1.0 - kept_errors / all_errors if all_errors > 0 else 1.0
        return Figures(flagged=1.0 - kept_share, error=kept_errors / kept_share,
                       coverage=min(1.0, max(0.0, coverage)),
                       ones=float(np.sum(self.weight * reference_one)) / kept_share, bits=bits)


def id_error(error, kept_bits):
    """Chance that a read of the masked ID differs from the reference in any kept bit."""
    return float(-np.expm1(kept_bits * np.log1p(-error))) if error < 1 else 1.0


def binomial(n, p):
    """Probabilities of 0..n successes of n trials with chance p."""
    k = np.arange(n + 1)
    if p <= 0:
        return (k == 0).astype(float)
    if p >= 1:
        return (k == n).astype(float)
    logs = np.array([math.lgamma(n + 1) - math.lgamma(j + 1) - math.lgamma(n - j + 1) for j in k])
    return np.exp(logs + k * math.log(p) + (n - k) * math.log1p(-p))


def misidentification(kept_bits, error, ones, nodes=NODES):
    """Union bound on the chance that the hub takes a node's read for another of `nodes`.

    The read differs from its own reference in E ~ Binomial(k, p) of its k kept bits and
    from another node's ID in D ~ Binomial(k, 2 q (1 - q)) of them; the hub errs when
    D <= E (a tie counts as an error), so the chance is at most (nodes - 1) P(D <= E).
    """
    if int(kept_bits) != kept_bits or kept_bits < 0:
        raise ValueError(f"kept bits must be a whole count, got {kept_bits}")
    if nodes < 2:
        raise ValueError("misidentification needs at least two nodes")
    kept_bits = int(kept_bits)
    own = binomial(kept_bits, error)
    other = np.cumsum(binomial(kept_bits, 2 * ones * (1 - ones)))
    return float(min(1.0, (nodes - 1) * np.sum(own * other)))


def scaled(parameters, scale):
    return Parameters(parameters.sigma, parameters.offset, scale * parameters.skew_left,
                      scale * parameters.skew_right, parameters.noise)


def skew_for_id_error(population, target=TARGET_ID_ERROR, reads=VOTE, screens=VOTE, tolerance=1e-3):
    """Smallest scale of the run's skews at which the ID's error per read meets `target`.

    The ID's error falls as the skews grow (each kept bit is safer and fewer are kept), so
    bisection holds. Returns the scale and the figures there; None if SCALE_LIMIT misses it.
    """
    def error_at(scale):
        figures = population.figures(reads, screens, scaled(population.parameters, scale))
        return id_error(figures.error, figures.kept_bits), figures

    if error_at(SCALE_LIMIT)[0] > target:
        return None
    low, high = 0.0, SCALE_LIMIT
    while high - low > tolerance * high:
        middle = 0.5 * (low + high)
        if error_at(middle)[0] > target:
            low = middle
        else:
            high = middle
    return high, error_at(high)[1]
