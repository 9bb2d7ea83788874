import math
from pathlib import Path

import numpy as np
import pytest

from dhomark import model
from dhomark.model import Parameters

CASES = Path(__file__).parent / "cases"


def phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def parameters(sigma=1.0, offset=0.0, skew=0.0, noise=0.0):
    return Parameters(sigma=sigma, offset=offset, skew_left=-skew, skew_right=skew, noise=noise)


# FLAGGED AND ONES FRACTIONS

@pytest.mark.parametrize("skew", [0.1, 0.3, 1.0])
def test_flagged_fraction_of_a_symmetric_skew(skew):
    assert model.flagged_fraction(parameters(skew=skew)) == pytest.approx(math.erf(skew / math.sqrt(2)), abs=0.005)


def test_flagged_fraction_scales_with_sigma():
    assert model.flagged_fraction(parameters(sigma=20e-6, skew=4e-6)) == pytest.approx(math.erf(0.2 / math.sqrt(2)),
                                                                                       abs=0.005)


def test_zero_skew_flags_nothing():
    assert model.flagged_fraction(parameters(skew=0.0)) == 0.0


@pytest.mark.parametrize("offset", [0.5, -0.5, 1.5])
def test_offset_moves_the_ones_fraction(offset):
    assert model.ones_fraction(parameters(sigma=2.0, offset=2.0 * offset)) == pytest.approx(phi(offset), abs=0.005)


def test_trip_above_zero_leans_to_zero():
    # A nominal cell that needs +0.5 sigma fed into SL to read 1 reads 0 more often.
    leaning = Parameters.from_trips(sigma=1.0, trip_none=0.5, trip_left=0.5, trip_right=0.5, noise=0.0)
    assert leaning.offset == -0.5
    assert model.ones_fraction(leaning) == pytest.approx(phi(-0.5), abs=0.005)


def test_skew_signs():
    # SKL adds current to the left branch, so more current into SL is needed to read 1.
    measured = Parameters.from_trips(sigma=1.0, trip_none=0.1, trip_left=0.4, trip_right=-0.1, noise=0.0)
    assert measured.skew_left == pytest.approx(-0.3)
    assert measured.skew_right == pytest.approx(0.2)
    rng = np.random.default_rng(5)
    cells = model.draw_cells(measured, 10_000, rng)
    left, none, right = (model.read(measured, cells, skew).mean() for skew in ("left", "none", "right"))
    assert left < none < right
    assert none - left == pytest.approx(phi(-0.1) - phi(-0.4), abs=0.02)


def test_marginal_cells_read_zero_left_and_one_right():
    measured = parameters(skew=0.3)
    cells = model.draw_cells(measured, 10_000, np.random.default_rng(6))
    left = model.read(measured, cells, "left")
    right = model.read(measured, cells, "right")
    assert np.all(left <= right)
    assert np.any(left < right)


def test_unknown_skew_fails():
    with pytest.raises(ValueError):
        model.read(parameters(), np.zeros(3), "both")


# PARAMETERS

def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        Parameters(sigma=1.0, offset=0.0, skew_left=-0.1, skew_right=0.1)


VALUES = dict(sigma=1.0, offset=0.0, skew_left=-0.1, skew_right=0.1, noise=0.01)


@pytest.mark.parametrize("name", sorted(VALUES))
@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), None, "high", True])
def test_non_finite_parameter_fails(name, value):
    with pytest.raises(ValueError):
        Parameters(**{**VALUES, name: value})


def test_parameters_are_floats():
    parameters = Parameters(**{**VALUES, "sigma": "2e-5", "offset": np.float32(1e-7)})
    assert parameters.sigma == 2e-5
    assert isinstance(parameters.offset, float)


@pytest.mark.parametrize("values", [dict(sigma=0.0), dict(sigma=-1.0), dict(noise=-0.01)])
def test_impossible_parameter_fails(values):
    with pytest.raises(ValueError):
        Parameters(**{**VALUES, **values})


# NOISE

@pytest.mark.parametrize("noise", [0.05, 0.1, 0.2])
def test_bit_error_rate_of_noise(noise):
    # Two reads of one cell differ in sign with chance arctan(sigma_n / sigma) / pi.
    ber, _ = model.bit_error_rates(parameters(noise=noise, skew=0.5))
    assert ber == pytest.approx(math.atan(noise) / math.pi, abs=0.002)


def test_masking_removes_most_noisy_bits():
    ber, masked = model.bit_error_rates(parameters(noise=0.1, skew=0.5))
    assert masked < 0.05 * ber


def test_noiseless_reads_make_no_errors():
    assert model.bit_error_rates(parameters(skew=0.3)) == (0.0, 0.0)


def test_noise_flags_cells_without_skew():
    assert model.flagged_fraction(parameters(noise=0.1), noisy=True) > 0.01
    assert model.flagged_fraction(parameters(noise=0.1), noisy=False) == 0.0


# UNIQUENESS

def test_pairwise_distance_known_answers():
    assert model.mean_pairwise_distance([[0, 0], [1, 1]]) == 1.0
    assert model.mean_pairwise_distance([[0, 0], [0, 1], [1, 1]]) == pytest.approx(2 / 3)
    assert model.mean_pairwise_distance([[1, 0, 1], [1, 0, 1]]) == 0.0


def test_pairwise_distance_matches_direct_count():
    bits = np.random.default_rng(7).integers(0, 2, (30, 16))
    direct = np.mean([np.mean(bits[a] != bits[b]) for a in range(30) for b in range(a + 1, 30)])
    assert model.mean_pairwise_distance(bits) == pytest.approx(direct)


@pytest.mark.parametrize("bits", [[[0, 1]], [0, 1, 1], [[0, 2], [1, 1]]])
def test_pairwise_distance_refuses_bad_input(bits):
    with pytest.raises(ValueError):
        model.mean_pairwise_distance(bits)


def test_uniqueness_of_fair_chips():
    assert model.uniqueness(parameters()) == pytest.approx(0.5, abs=0.002)


def test_offset_lowers_uniqueness():
    # Every bit is 1 with chance p = Phi(1), so two chips differ in 2 p (1 - p).
    p = phi(1.0)
    assert model.uniqueness(parameters(offset=1.0)) == pytest.approx(2 * p * (1 - p), abs=0.003)


# COVERAGE AND DRIFT

@pytest.mark.parametrize("successes, trials, low, high", [
    (0, 10, 0.0, 0.2775), (10, 10, 0.7225, 1.0), (5, 10, 0.2366, 0.7634), (5000, 10000, 0.4902, 0.5098)])
def test_wilson_interval(successes, trials, low, high):
    assert model.wilson_interval(successes, trials) == pytest.approx((low, high), abs=2e-4)


def test_coverage_interval_counts_misses():
    assert model.coverage_interval(10, 0) == pytest.approx((0.7225, 1.0), abs=2e-4)
    assert model.coverage_interval(10, 10) == pytest.approx((0.0, 0.2775), abs=2e-4)


@pytest.mark.parametrize("flips, missed", [(0, 0), (5, 6), (5, -1), (5.5, 1)])
def test_coverage_interval_refuses_bad_counts(flips, missed):
    with pytest.raises(ValueError):
        model.coverage_interval(flips, missed)


@pytest.mark.parametrize("drift", [0.1, 0.3])
def test_flip_fraction_of_one_corner(drift):
    # The sign of x + s sigma e differs from that of x with chance arctan(s) / pi.
    assert model.flip_fraction(parameters(), drift, corners=1) == pytest.approx(math.atan(drift) / math.pi, abs=0.002)


def test_flip_fraction_grows_with_corners_and_drift():
    assert model.flip_fraction(parameters(), 0.0) == 0.0
    one = model.flip_fraction(parameters(), 0.1, corners=1)
    four = model.flip_fraction(parameters(), 0.1)
    assert 2 * one < four < 4 * one
    assert model.flip_fraction(parameters(), 0.2) > four


def test_fitted_drift_gives_back_the_flip_fraction():
    measured = model.flip_fraction(parameters(), 0.14, seed=99)
    drift = model.fit_drift(parameters(), measured)
    assert drift == pytest.approx(0.14, rel=0.03)
    assert model.fit_drift(parameters(), 0.0) == 0.0
    assert model.fit_drift(parameters(), measured / 2) < drift


@pytest.mark.parametrize("measured", [-0.1, 1.0, 0.95])
def test_drift_fit_refuses_an_impossible_flip_fraction(measured):
    with pytest.raises(ValueError):
        model.fit_drift(parameters(), measured)


def test_coverage_shortfall_known_cases():
    assert model.coverage_shortfall(parameters(skew=0.3), 0.0) == 0.0
    assert model.coverage_shortfall(parameters(skew=0.0), 0.1) == 1.0
    assert model.coverage_shortfall(parameters(skew=1.0), 0.05) == 0.0
    narrow = model.coverage_shortfall(parameters(skew=0.1), 0.14)
    wide = model.coverage_shortfall(parameters(skew=0.3), 0.14)
    assert narrow > wide


# SEQUENCER CASES

def test_committed_cases_match_their_generator(tmp_path):
    committed = (CASES / "logic_array.mem").read_text().splitlines()
    command = committed[1].split()
    assert command[:5] == ["//", "python3", "-m", "dhomark.model", "cases"]
    seed = int(command[command.index("--seed") + 1])
    model.write_cases(tmp_path / "logic_array.mem", seed)
    written = (tmp_path / "logic_array.mem").read_text().splitlines()
    assert [line for line in written if not line.startswith("//")] == \
        [line for line in committed if not line.startswith("//")]


def test_committed_cases_format():
    lines = (CASES / "logic_array.mem").read_text().splitlines()
    comments = [line for line in lines if line.startswith("//")]
    data = [line for line in lines if not line.startswith("//")]
    assert lines[:len(comments)] == comments
    assert "Generated" in comments[0]
    assert len(data) == 64
    assert all(len(line) == 3 and set(line) <= {"0", "1"} for line in data)

    bits = np.array([[int(bit) for bit in line] for line in data])
    normal, left, right = bits.T
    marginal = np.flatnonzero(left != right)
    assert marginal.size >= 6
    assert 7 in set(marginal // 8)
    assert len(set(marginal // 8)) >= 3
    assert np.all(left <= right)
    steady = left == right
    assert np.all(normal[steady] == left[steady])


def test_cases_refuse_a_draw_without_enough_marginal_cells():
    cases = np.zeros((64, 3), dtype=int)
    cases[[0, 1, 2, 3, 4, 5], 2] = 1   # six marginal cells, all in row 0
    with pytest.raises(ValueError):
        model.check_cases(cases)
    cases[[60, 30], 2] = 1
    assert model.check_cases(cases).size == 8
