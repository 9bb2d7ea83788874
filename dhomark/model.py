import argparse
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

DRAWS = 100_000
SEED = 20260101
CHIPS = 1000
CHIP_BITS = 64
CORNERS = 4                # supply and temperature corners of the stability row
RUN_CELLS = 400            # cells in one sign-off figure, two samples of 200
RUNS = 1000                # runs of RUN_CELLS in the coverage resampling
COVERAGE_FLOOR = 0.90
WILSON_Z = 1.959964        # two-sided 95%
DRIFT_LIMIT = 2.0
SKEWS = ("none", "left", "right")


@dataclass(frozen=True)
class Parameters:
    """Currents of the bit model, in amperes.

        bit = 1  if  dI + I_off + I_skew + i_n > 0,  else 0

    Each term counts as a DC current fed into SL, so a positive term pushes the
    cell toward 1. dI ~ N(0, sigma^2) is the branch difference, right less
    left. I_off is the nominal cell's trip current with its sign reversed,
    because a cell reads 1 only above its trip. I_skew is the trip shift of the
    skew left or right, reversed the same way (SKL pushes toward 0, SKR toward
    1), and 0 in a normal read. i_n ~ N(0, sigma_n^2) is the branches' noise,
    drawn anew in each read. Drift to a supply and temperature corner adds
    s sigma e_c to dI, with e_c ~ N(0, 1) drawn apart for each corner.
    """
    sigma: float           # sigma_dI
    offset: float          # I_off
    skew_left: float       # I_skew with SKL on
    skew_right: float      # I_skew with SKR on
    noise: float           # sigma_n

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise ValueError(f"model parameter {field.name} is missing")
            if isinstance(value, bool):
                raise ValueError(f"model parameter {field.name} is a truth value, not a current")
            try:
                number = float(value)
            except (TypeError, ValueError) as error:
                raise ValueError(f"model parameter {field.name} is not a number: {value!r}") from error
            if not math.isfinite(number):
                raise ValueError(f"model parameter {field.name} is not finite: {value!r}")
            object.__setattr__(self, field.name, number)
        if self.sigma <= 0:
            raise ValueError(f"sigma must be positive, got {self.sigma}")
        if self.noise < 0:
            raise ValueError(f"noise must not be negative, got {self.noise}")

    @classmethod
    def from_trips(cls, sigma, trip_none, trip_left, trip_right, noise):
        """Parameters from the nominal cell's trip currents fed into SL."""
        return cls(sigma=sigma, offset=-trip_none, skew_left=-(trip_left - trip_none),
                   skew_right=-(trip_right - trip_none), noise=noise)

    def quiet(self):
        return Parameters(self.sigma, self.offset, self.skew_left, self.skew_right, 0.0)

    def skew(self, name):
        if name == "none":
            return 0.0
        if name == "left":
            return self.skew_left
        if name == "right":
            return self.skew_right
        raise ValueError(f"skew must be one of {SKEWS}, got {name!r}")


# CELLS AND READS

def draw_cells(parameters, shape, rng):
    """dI + I_off of fresh cells."""
    return rng.normal(0.0, parameters.sigma, shape) + parameters.offset


def read(parameters, cells, skew="none", rng=None):
    """Bits of one read; noise is drawn from rng, and left out without one."""
    total = cells + parameters.skew(skew)
    if rng is not None and parameters.noise > 0:
        total = total + rng.normal(0.0, parameters.noise, np.shape(cells))
    return (total > 0).astype(np.int8)


def generator(seed):
    return np.random.default_rng(seed)


# FIGURES

def ones_fraction(parameters, draws=DRAWS, seed=SEED):
    rng = generator(seed)
    return float(read(parameters, draw_cells(parameters, draws, rng)).mean())


def flagged_fraction(parameters, draws=DRAWS, seed=SEED, noisy=False):
    """Share of cells whose skew-left and skew-right reads differ."""
    rng = generator(seed)
    cells = draw_cells(parameters, draws, rng)
    noise = rng if noisy else None
    return float((read(parameters, cells, "left", noise) != read(parameters, cells, "right", noise)).mean())


def bit_error_rates(parameters, draws=DRAWS, seed=SEED):
    """(all, masked): noisy normal reads against each cell's noiseless value.

    The masked rate counts only the cells that a noisy test mode (one noisy
    read with each skew) did not flag.
    """
    rng = generator(seed)
    cells = draw_cells(parameters, draws, rng)
    errors = read(parameters, cells, "none", rng) != read(parameters, cells)
    flags = read(parameters, cells, "left", rng) != read(parameters, cells, "right", rng)
    kept = ~flags
    if not kept.any():
        raise ValueError("the test mode flagged every cell, no bit is left after masking")
    return float(errors.mean()), float(errors[kept].mean())


def mean_pairwise_distance(bits):
    """Mean fractional Hamming distance over every pair of rows of a chips x bits array."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] < 2 or bits.shape[1] < 1:
        raise ValueError("need a 2-D array of at least two chips")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    chips = bits.shape[0]

    # A bit position with n ones differs in n (chips - n) of the pairs.
    ones = bits.sum(axis=0, dtype=np.int64)
    differing = np.sum(ones * (chips - ones))
    pairs = chips * (chips - 1) // 2
    return float(differing / (pairs * bits.shape[1]))


def uniqueness(parameters, chips=CHIPS, bits=CHIP_BITS, seed=SEED):
    """Mean pairwise fractional Hamming distance of noiseless IDs of model chips."""
    rng = generator(seed)
    return mean_pairwise_distance(read(parameters, draw_cells(parameters, (chips, bits), rng)))


def wilson_interval(successes, trials, z=WILSON_Z):
    """Wilson score interval of a binomial share (95% two-sided by default)."""
    if trials < 1 or not 0 <= successes <= trials or int(successes) != successes or int(trials) != trials:
        raise ValueError(f"need whole counts with 0 <= {successes} <= {trials} and at least one trial")
    share = successes / trials
    scale = 1 + z * z / trials
    centre = (share + z * z / (2 * trials)) / scale
    half = z * math.sqrt(share * (1 - share) / trials + z * z / (4 * trials * trials)) / scale
    return max(0.0, centre - half), min(1.0, centre + half)


def coverage_interval(flips, missed):
    """Wilson interval of the test mode's coverage from pooled flips and misses."""
    if missed > flips:
        raise ValueError(f"{missed} misses out of {flips} flips")
    return wilson_interval(flips - missed, flips)


# DRIFT AND COVERAGE

def drifted(parameters, cells, drift, rng, corners=CORNERS):
    """Noiseless bits at each corner, shape (corners,) + cells.shape."""
    shifts = drift * parameters.sigma * rng.normal(0.0, 1.0, (corners,) + np.shape(cells))
    return ((cells + shifts) > 0).astype(np.int8)


def flip_fraction(parameters, drift, draws=DRAWS, seed=SEED, corners=CORNERS):
    """Share of cells that differ from 1.8 V, 27 C at one or more corners."""
    rng = generator(seed)
    cells = draw_cells(parameters, draws, rng)
    flipped = np.any(drifted(parameters, cells, drift, rng, corners) != read(parameters, cells), axis=0)
    return float(flipped.mean())


def fit_drift(parameters, measured, draws=DRAWS, seed=SEED, tolerance=1e-4):
    """Drift s at which the model's flip fraction equals the measured one.

    The same draws at every s make the flip fraction rise monotonically with s,
    so bisection holds.
    """
    if not 0 <= measured < 1:
        raise ValueError(f"a flip fraction must lie in [0, 1), got {measured}")
    if measured == 0:
        return 0.0
    low, high = 0.0, DRIFT_LIMIT
    if flip_fraction(parameters, high, draws, seed) < measured:
        raise ValueError(f"flip fraction {measured} needs a drift above {DRIFT_LIMIT} sigma")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if flip_fraction(parameters, middle, draws, seed) < measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def coverage_shortfall(parameters, drift, cells=RUN_CELLS, runs=RUNS, seed=SEED, floor=COVERAGE_FLOOR):
    """Chance that a run of `cells` cells shows a coverage under `floor`.

    Coverage is the share of flipped cells that the noiseless test mode flags;
    a run without flips counts as covered.
    """
    rng = generator(seed)
    population = draw_cells(parameters, (runs, cells), rng)
    reference = read(parameters, population)
    flipped = np.any(drifted(parameters, population, drift, rng) != reference, axis=0)
    flags = read(parameters, population, "left") != read(parameters, population, "right")
    flips = flipped.sum(axis=1)
    missed = (flipped & ~flags).sum(axis=1)
    coverage = np.where(flips > 0, 1 - missed / np.maximum(flips, 1), 1.0)
    return float(np.mean(coverage < floor))


# TEST CASES FOR THE SEQUENCER BENCH
# Figures of the offset bench at tt, 1.8 V, 27 C on the extracted cell, sample 1
# (signoff sim signoff/dhomark.toml offset --corner tt --samples 2).
TT_SIGMA = 19.6557e-6
TT_TRIP = 25.42e-9
TT_TRIP_LEFT = TT_TRIP + 2836.98e-9
TT_TRIP_RIGHT = TT_TRIP - 2836.98e-9
CASE_SEED = 1
ROWS = 8
COLUMNS = 8
MIN_MARGINAL = 6


def array_cases(parameters, seed, rows=ROWS):
    """N, L and R bits of the cells of one noiseless model array, cell = 8 x row + column."""
    rng = generator(seed)
    cells = draw_cells(parameters, rows * COLUMNS, rng)
    return np.stack([read(parameters, cells, skew) for skew in SKEWS], axis=1)


def check_cases(cases):
    marginal = np.flatnonzero(cases[:, 1] != cases[:, 2])
    rows = set((marginal // COLUMNS).tolist())
    last = len(cases) // COLUMNS - 1
    if marginal.size < MIN_MARGINAL or len(rows) < 3 or last not in rows:
        raise ValueError(f"marginal cells {marginal.tolist()} do not cover {MIN_MARGINAL} cells over "
                         f"three rows with one in row {last}; choose another seed")
    return marginal


def write_cases(path, seed, rows=ROWS):
    parameters = Parameters.from_trips(TT_SIGMA, TT_TRIP, TT_TRIP_LEFT, TT_TRIP_RIGHT, 0.0)
    cases = array_cases(parameters, seed, rows)
    marginal = check_cases(cases)
    command = f"python3 -m dhomark.model cases {path} --seed {seed}" + (f" --rows {rows}" if rows != ROWS else "")
    lines = [
        "// Generated file, do not edit.",
        f"// {command}",
        "// One line per cell i = 8 x row + column: bits N L R of a normal read, a read with the",
        "// skew left and one with the skew right, from the noiseless model at tt, 1.8 V, 27 C.",
        f"// Marginal cells (L != R): {' '.join(str(cell) for cell in marginal)}",
    ]
    lines += ["".join(str(bit) for bit in row) for row in cases]
    Path(path).write_text("\n".join(lines) + "\n")
    return cases


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhomark.model")
    commands = parser.add_subparsers(dest="command", required=True)
    cases = commands.add_parser("cases", help="write the array's bits for the sequencer bench ($readmemb)")
    cases.add_argument("output")
    cases.add_argument("--seed", type=int, default=CASE_SEED)
    cases.add_argument("--rows", type=int, choices=(8, 16), default=ROWS)
    options = parser.parse_args(arguments)
    write_cases(options.output, options.seed, options.rows)


if __name__ == "__main__":
    sys.exit(main())
