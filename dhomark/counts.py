from dataclasses import dataclass

import numpy as np

# A read whose latch split stays under half the supply until the word line rises. The read then
# gives a random bit, so every comparison counts it against the cell.
UNDECIDED = -1


def as_bits(bits, length=None, name="bits"):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} cells, expected {length}")
    return array.astype(bool)


def as_reads(reads, length=None, name="reads"):
    """Reads of cells as integers: 0, 1 or UNDECIDED."""
    array = np.asarray(reads)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if array.dtype == bool:
        array = array.astype(int)
    if not np.all((array == 0) | (array == 1) | (array == UNDECIDED)):
        raise ValueError(f"{name} holds values other than 0, 1 and UNDECIDED")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} cells, expected {length}")
    return array.astype(int)


def as_values(values, length, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size != length:
        raise ValueError(f"{name} must be a 1-D array of {length} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def ones_fraction(reads):
    """Share of cells that read 1; an undecided read counts as half a one."""
    reads = as_reads(reads)
    return float(np.where(reads == UNDECIDED, 0.5, reads).mean())


def corner_flips(reference, corners):
    """Cells that differ from the reference at each corner, or are undecided there or in the reference."""
    reference = as_reads(reference, name="reference")
    if not corners:
        raise ValueError("no corners given")
    unsure = reference == UNDECIDED
    flipped = {}
    for name, reads in corners.items():
        reads = as_reads(reads, reference.size, name)
        flipped[name] = (reads != reference) | (reads == UNDECIDED) | unsure
    return flipped


def flips(reference, corners):
    """Cells that differ from the reference at one or more corners."""
    return np.logical_or.reduce(list(corner_flips(reference, corners).values()))


def flip_fraction(reference, corners):
    """Share of cells that flip at any corner (union over corners)."""
    return float(flips(reference, corners).mean())


def worst_corner_fraction(reference, corners):
    """(corner, fraction) of the single corner with the most flips."""
    fractions = {name: float(flipped.mean()) for name, flipped in corner_flips(reference, corners).items()}
    worst = max(fractions, key=fractions.get)
    return worst, fractions[worst]


def flagged(skew_left, skew_right):
    """Cells whose two skewed test-mode reads differ, or of which one is undecided.

    The mask costs such a cell, as the tester may flag it.
    """
    left = as_reads(skew_left, name="skew_left")
    right = as_reads(skew_right, left.size, "skew_right")
    return (left != right) | (left == UNDECIDED) | (right == UNDECIDED)


def surely_flagged(skew_left, skew_right):
    """Cells whose two skewed test-mode reads are both decided and differ.

    Coverage counts on these alone, as the tester may pass a cell with an undecided read.
    """
    left = as_reads(skew_left, name="skew_left")
    right = as_reads(skew_right, left.size, "skew_right")
    return (left != right) & (left != UNDECIDED) & (right != UNDECIDED)


def flagged_fraction(skew_left, skew_right):
    return float(flagged(skew_left, skew_right).mean())


def missed(flipped, flags):
    """Cells that flip but are not flagged."""
    flipped = as_bits(flipped, name="flips")
    return flipped & ~as_bits(flags, flipped.size, "flagged")


def missed_count(flipped, flags):
    return int(missed(flipped, flags).sum())


def agreement(bits, held_difference, sign):
    """Share of cells whose bit follows the sign of their held current difference.

    held_difference is dI_left - dI_right. With sign -1 a bit of 1 is expected
    where the difference is negative (left branch weaker), with sign +1 where
    it is positive. An undecided read does not agree.
    """
    if sign not in (-1, 1):
        raise ValueError("sign must be -1 or +1")
    reads = as_reads(bits)
    difference = as_values(held_difference, reads.size, "held_difference")
    if np.any(difference == 0):
        raise ValueError("a held difference of exactly zero decides no bit")
    expected = (sign * difference > 0).astype(int)
    return float((reads == expected).mean())


@dataclass(frozen=True)
class Figures:
    """Counts of one population run; see population()."""
    ones_fraction: float
    ones_fraction_reference: float
    flipped: np.ndarray
    worst_corner: str
    worst_corner_fraction: float
    flagged: np.ndarray
    missed: int
    undecided: int

    @property
    def flips(self):
        return int(self.flipped.sum())

    @property
    def flip_fraction(self):
        return float(self.flipped.mean())

    @property
    def flagged_fraction(self):
        return float(self.flagged.mean())


def population(reference, corners, own, skew_left, skew_right):
    """Counts of a population from its reads, with UNDECIDED for a latch that had not split.

    An undecided read is a random bit. It is half a one in the ones fractions and a flip at
    its corner (or at every corner, in the reference). In the test mode it is flagged for the
    flagged fraction but not for the missed count, so both figures take the worse case.
    `undecided` counts the cells with one or more undecided reads.
    """
    reference = as_reads(reference, name="reference")
    reads = {"own": own, "skew_left": skew_left, "skew_right": skew_right, **corners}
    reads = {name: as_reads(value, reference.size, name) for name, value in reads.items()}
    flipped = flips(reference, corners)
    worst, fraction = worst_corner_fraction(reference, corners)
    unsure = np.logical_or.reduce([value == UNDECIDED for value in (reference, *reads.values())])
    return Figures(
        ones_fraction=ones_fraction(reads["own"]),
        ones_fraction_reference=ones_fraction(reference),
        flipped=flipped,
        worst_corner=worst,
        worst_corner_fraction=fraction,
        flagged=flagged(skew_left, skew_right),
        missed=missed_count(flipped, surely_flagged(skew_left, skew_right)),
        undecided=int(unsure.sum()),
    )


def unit_slope(x, y):
    """Least-squares slope of y against x, fitted with an intercept."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 3:
        raise ValueError("a slope needs at least 3 points")
    x = as_values(x, x.size, "x")
    y = as_values(y, x.size, "y")
    if np.ptp(x) == 0:
        raise ValueError("x has no spread")
    spread = x - x.mean()
    return float(np.sum(spread * (y - y.mean())) / np.sum(spread ** 2))
