import numpy as np
import pytest

from dhomark import counts

REFERENCE = np.array([0, 1, 1, 0, 1, 0, 0, 1])


def corners(order):
    flipped = {
        "1v62_m40": [0, 1, 1, 0, 1, 0, 0, 1],  # none
        "1v62_125": [1, 1, 1, 0, 1, 0, 0, 1],  # cell 0
        "1v98_m40": [0, 0, 1, 0, 1, 0, 0, 0],  # cells 1 and 7
        "1v98_125": [1, 1, 1, 0, 1, 0, 0, 1],  # cell 0 again
    }
    return {name: np.array(flipped[name]) for name in order}


NAMES = ["1v62_m40", "1v62_125", "1v98_m40", "1v98_125"]


def test_ones_fraction():
    assert counts.ones_fraction(REFERENCE) == 0.5
    assert counts.ones_fraction([1, 1, 1, 0]) == 0.75


@pytest.mark.parametrize("order", [NAMES, NAMES[::-1]])
def test_flips_are_a_union(order):
    flipped = counts.flips(REFERENCE, corners(order))
    assert flipped.tolist() == [True, True, False, False, False, False, False, True]
    assert counts.flip_fraction(REFERENCE, corners(order)) == 3 / 8


def test_different_cells_at_different_corners_count_twice():
    reference = np.zeros(4, dtype=int)
    split = {"hot": np.array([1, 0, 0, 0]), "cold": np.array([0, 1, 0, 0])}
    assert counts.flip_fraction(reference, split) == 0.5
    assert counts.worst_corner_fraction(reference, split)[1] == 0.25


@pytest.mark.parametrize("order", [NAMES, NAMES[::-1], NAMES[1:] + NAMES[:1]])
def test_worst_corner_in_any_order(order):
    assert counts.worst_corner_fraction(REFERENCE, corners(order)) == ("1v98_m40", 0.25)


def test_flagged_and_missed():
    left = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    right = np.array([0, 0, 1, 0, 1, 1, 0, 1])
    flags = counts.flagged(left, right)
    assert flags.tolist() == [False, True, False, False, False, True, False, False]
    assert counts.flagged_fraction(left, right) == 0.25

    flipped = counts.flips(REFERENCE, corners(NAMES))
    assert counts.missed(flipped, flags).tolist() == [True, False, False, False, False, False, False, True]
    assert counts.missed_count(flipped, flags) == 2


def test_agreement_sign():
    bits = np.array([1, 1, 0, 0, 1])
    difference = np.array([-2e-6, -1e-7, 3e-6, 1e-8, 4e-6])
    assert counts.agreement(bits, difference, -1) == 0.8
    assert counts.agreement(bits, difference, +1) == 0.2


def test_agreement_refuses_undecided():
    with pytest.raises(ValueError):
        counts.agreement([1, 0], [1e-6, 0.0], -1)
    with pytest.raises(ValueError):
        counts.agreement([1, 0], [1e-6, np.nan], -1)
    with pytest.raises(ValueError):
        counts.agreement([1, 0], [1e-6, -1e-6], 0)


def test_unit_slope():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    assert counts.unit_slope(x, 3 * x - 2) == pytest.approx(3)
    assert counts.unit_slope(x, 5 - 0.5 * x) == pytest.approx(-0.5)
    assert counts.unit_slope([0.0, 1.0, 2.0], [0.0, 1.0, 5.0]) == pytest.approx(2.5)


def test_unit_slope_refuses():
    with pytest.raises(ValueError):
        counts.unit_slope([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        counts.unit_slope([0.1, 0.1, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        counts.unit_slope([1.0, 2.0, 3.0], [1.0, 2.0])


@pytest.mark.parametrize("call", [
    lambda: counts.flips(REFERENCE, {"hot": REFERENCE[:-1]}),
    lambda: counts.flips(REFERENCE, {}),
    lambda: counts.flagged([0, 1, 1], [0, 1]),
    lambda: counts.missed([True, False], [False]),
    lambda: counts.agreement([1, 0, 1], [1e-6, -1e-6], -1),
    lambda: counts.ones_fraction([0, 1, 2]),
    lambda: counts.ones_fraction([]),
])
def test_bad_arrays_fail(call):
    with pytest.raises(ValueError):
        call()


# UNDECIDED READS

U = counts.UNDECIDED


def test_undecided_is_half_a_one():
    assert counts.ones_fraction([1, 0, U, 1]) == 0.625
    assert counts.ones_fraction([U, U]) == 0.5


def test_undecided_flips_at_its_corner_or_everywhere_from_the_reference():
    reference = np.array([0, 1, U, 1])
    split = {"hot": np.array([0, U, 0, 1]), "cold": np.array([0, 1, U, 0])}
    flipped = counts.corner_flips(reference, split)
    assert flipped["hot"].tolist() == [False, True, True, False]
    assert flipped["cold"].tolist() == [False, False, True, True]
    assert counts.flip_fraction(reference, split) == 0.75
    assert counts.worst_corner_fraction(reference, split)[1] == 0.5


def test_undecided_skew_read_is_flagged_but_not_covered():
    left = np.array([0, U, 1, U, 1])
    right = np.array([1, 0, 1, U, 1])
    assert counts.flagged(left, right).tolist() == [True, True, False, True, False]
    assert counts.surely_flagged(left, right).tolist() == [True, False, False, False, False]


def test_undecided_does_not_agree():
    assert counts.agreement([1, U, 0, U], [-1e-6, -1e-6, 1e-6, 1e-6], -1) == 0.5


def test_population_figures():
    reference = np.array([0, 1, 1, 0, 1, 0, U, 1])
    corners = {"cold": np.array([0, 1, U, 0, 1, 0, 0, 1]), "hot": np.array([1, 1, 1, 0, 1, 0, 0, 1])}
    own = np.array([0, 1, U, 0, 1, 0, 0, 1])
    left = np.array([1, 1, U, 0, 1, U, 0, 1])
    right = np.array([0, 1, 1, 0, 1, 0, 1, 1])
    figures = counts.population(reference, corners, own, left, right)
    assert figures.flipped.tolist() == [True, False, True, False, False, False, True, False]
    assert (figures.flips, figures.flip_fraction) == (3, 3 / 8)
    assert (figures.worst_corner, figures.worst_corner_fraction) == ("cold", 0.25)
    assert figures.flagged.tolist() == [True, False, True, False, False, True, True, False]
    assert figures.flagged_fraction == 0.5
    # cell 2 flips and is flagged only through its undecided skew read, so it is missed
    assert figures.missed == 1
    assert figures.ones_fraction == 3.5 / 8
    assert figures.ones_fraction_reference == 4.5 / 8
    assert figures.undecided == 3


def test_population_without_undecided_matches_the_counts():
    corners_now = corners(NAMES)
    left = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    right = np.array([0, 0, 1, 0, 1, 1, 0, 1])
    figures = counts.population(REFERENCE, corners_now, REFERENCE, left, right)
    flipped = counts.flips(REFERENCE, corners_now)
    assert figures.flipped.tolist() == flipped.tolist()
    assert figures.missed == counts.missed_count(flipped, counts.flagged(left, right)) == 2
    assert figures.flagged_fraction == 0.25
    assert figures.undecided == 0


@pytest.mark.parametrize("reads", [[0, 1, -2], [0.5, 1], [[0, 1]], []])
def test_bad_reads_fail(reads):
    with pytest.raises(ValueError):
        counts.as_reads(reads)
