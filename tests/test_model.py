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


# THE ID IN USE

from itertools import product  # noqa: E402

from dhomark import reliability  # noqa: E402


def test_normal_cdf_tails():
    lower, upper = reliability.normal_cdf(np.array([0.0, 1.0, -5.0, 9.0]))
    assert lower == pytest.approx([0.5, phi(1.0), 2.866515718791939e-07, 1.0], rel=1e-12)
    assert upper[3] == pytest.approx(1.1285884059538408e-19, rel=1e-9)     # 1 - Phi(9), kept in its own tail


@pytest.mark.parametrize("one", [0.0, 0.01, 0.3, 0.5, 0.9])
def test_vote_of_five_is_the_binomial_tail(one):
    ones, zeros = reliability.majority(one, 1 - one, 5)
    expected = sum(math.comb(5, k) * one ** k * (1 - one) ** (5 - k) for k in (3, 4, 5))
    assert ones == pytest.approx(expected, abs=1e-15)
    assert ones + zeros == pytest.approx(1.0)


def test_vote_needs_an_odd_count():
    with pytest.raises(ValueError):
        reliability.majority(0.5, 0.5, 4)


def test_noiseless_population_makes_no_errors():
    population = reliability.Population(parameters(skew=0.3, offset=0.1), 0.0, 0.0)
    for reads, screens in ((1, 1), (5, 1), (5, 5)):
        figures = population.figures(reads, screens)
        assert figures.error == 0.0
        assert figures.coverage == 1.0
        assert figures.flagged == pytest.approx(phi(0.4) - phi(-0.2), abs=2e-3)


def test_flagged_fraction_without_noise_matches_the_draws():
    population = reliability.Population(parameters(skew=0.3), 0.0, 0.0)
    assert population.figures().flagged == pytest.approx(math.erf(0.3 / math.sqrt(2)), abs=2e-3)


@pytest.mark.parametrize("value", [0.0, 0.05, 0.2])
def test_one_cell_value_errs_as_the_normal_cdf_says(value):
    # Every cell holds `value`; tester and field read it with independent fast noise, so a kept
    # bit errs with 2 c (1 - c), c = Phi(value / sigma_f), and the vote with 2 V (1 - V).
    one_value = Parameters(sigma=1e-6, offset=value, skew_left=-0.3, skew_right=0.3, noise=0.0)
    population = reliability.Population(one_value, 0.1, 0.0)
    c = phi(value / 0.1)
    vote = sum(math.comb(5, k) * c ** k * (1 - c) ** (5 - k) for k in (3, 4, 5))
    assert population.figures(1).error == pytest.approx(2 * c * (1 - c), rel=1e-6)
    assert population.figures(5).error == pytest.approx(2 * vote * (1 - vote), rel=1e-6)
    a, b = phi((value - 0.3) / 0.1), phi((value + 0.3) / 0.1)
    kept = a * b + (1 - a) * (1 - b)
    assert population.figures(1, 1).flagged == pytest.approx(1 - kept, rel=1e-6)
    assert population.figures(1, 5).flagged == pytest.approx(1 - kept ** 5, rel=1e-6)


@pytest.mark.parametrize("value", [0.0, 0.1, 0.25])
def test_slow_noise_alone_acts_like_drift(value):
    # No fast noise and no skew: the tester and the field each see value + s, s ~ N(0, sigma_s),
    # and differ with 2 Phi(v / sigma_s) (1 - Phi(v / sigma_s)), the vote no better.
    one_value = Parameters(sigma=1e-6, offset=value, skew_left=0.0, skew_right=0.0, noise=0.0)
    population = reliability.Population(one_value, 0.0, 0.2)
    c = phi(value / 0.2)
    for reads in (1, 5):
        assert population.figures(reads).error == pytest.approx(2 * c * (1 - c), rel=2e-3)


def test_repeated_screen_without_fast_noise_is_the_single_screen():
    population = reliability.Population(parameters(skew=0.3), 0.0, 0.05)
    assert population.figures(1, 5).flagged == pytest.approx(population.figures(1, 1).flagged, abs=1e-12)


def test_figures_at_the_rounding_floor_are_not_negative():
    # A wide skew and little noise, as at fs: every error is far below the FFT's rounding.
    measured = Parameters(sigma=1.0, offset=0.0, skew_left=-0.3, skew_right=0.3, noise=0.0)
    population = reliability.Population(measured, 0.01, 0.005)
    for reads, screens in ((1, 1), (5, 1), (5, 5)):
        figures = population.figures(reads, screens)
        assert 0.0 <= figures.error < 1e-15
        assert reliability.id_error(figures.error, figures.kept_bits) >= 0.0


def test_integration_matches_seeded_draws():
    # Moderate noise, so that 400,000 seeded draws give every figure to a few percent.
    measured = Parameters(sigma=1.0, offset=0.1, skew_left=-0.2, skew_right=0.25, noise=0.0)
    fast, slow, cells = 0.08, 0.06, 400_000
    rng = np.random.default_rng(11)
    x = rng.normal(0.1, 1.0, cells)
    tester = x + rng.normal(0.0, slow, cells)
    field = x + rng.normal(0.0, slow, cells)

    def reads(value, count):
        return (value[:, None] + rng.normal(0.0, fast, (cells, count)) > 0).mean(axis=1) > 0.5

    def flags(screens):
        left = tester[:, None] - 0.2 + rng.normal(0.0, fast, (cells, screens)) > 0
        right = tester[:, None] + 0.25 + rng.normal(0.0, fast, (cells, screens)) > 0
        return np.any(left != right, axis=1)

    population = reliability.Population(measured, fast, slow)
    for count, screens in ((1, 1), (5, 1), (5, 5)):
        flagged = flags(screens)
        errors = reads(tester, count) != reads(field, count)
        figures = population.figures(count, screens)
        assert figures.flagged == pytest.approx(flagged.mean(), abs=3e-3)
        # within four Poisson sigmas of the count the integral expects
        expected = figures.error * np.count_nonzero(~flagged)
        assert abs(errors[~flagged].sum() - expected) < 4 * math.sqrt(expected) + 1
        if count == 1:
            assert figures.coverage == pytest.approx(flagged[errors].mean(), abs=0.02)


def test_id_error():
    assert reliability.id_error(0.5, 2) == pytest.approx(0.75)
    assert reliability.id_error(0.0, 64) == 0.0
    assert reliability.id_error(1e-9, 50) == pytest.approx(5e-8, rel=1e-6)


def direct_misidentification(bits, error, ones, nodes):
    """Every own error pattern against every pattern of differences to another node."""
    differ = 2 * ones * (1 - ones)
    total = 0.0
    for own in product((0, 1), repeat=bits):
        for other in product((0, 1), repeat=bits):
            if sum(other) <= sum(own):
                total += (error ** sum(own) * (1 - error) ** (bits - sum(own)) *
                          differ ** sum(other) * (1 - differ) ** (bits - sum(other)))
    return (nodes - 1) * total


@pytest.mark.parametrize("bits, error, ones", [(3, 0.1, 0.3), (4, 0.01, 0.5), (5, 0.2, 0.45)])
def test_misidentification_against_a_direct_sum(bits, error, ones):
    assert reliability.misidentification(bits, error, ones, nodes=3) == \
        pytest.approx(direct_misidentification(bits, error, ones, 3), rel=1e-12)


def test_misidentification_of_an_errorless_read():
    # Only a node whose ID equals this one's over every kept bit is taken for it.
    assert reliability.misidentification(48, 0.0, 0.5) == pytest.approx(25 * 0.5 ** 48, rel=1e-12)
    with pytest.raises(ValueError):
        reliability.misidentification(47.5, 0.0, 0.5)


def test_skew_search_meets_its_target():
    measured = Parameters(sigma=1.0, offset=0.0, skew_left=-0.05, skew_right=0.05, noise=0.0)
    population = reliability.Population(measured, 0.04, 0.03)
    scale, figures = reliability.skew_for_id_error(population, target=1e-3)

    def error_at(factor, screens=5):
        found = population.figures(5, screens, reliability.scaled(measured, factor))
        return reliability.id_error(found.error, found.kept_bits)

    assert scale > 1
    assert error_at(scale) <= 1e-3 < error_at(scale * 0.99)
    assert figures.flagged == pytest.approx(population.figures(5, 5, reliability.scaled(measured, scale)).flagged)
    assert figures.flagged > population.figures(5, 5).flagged


def test_skew_search_reports_an_unreachable_target():
    measured = Parameters(sigma=1.0, offset=0.0, skew_left=-0.001, skew_right=0.001, noise=0.0)
    assert reliability.skew_for_id_error(reliability.Population(measured, 0.0, 0.5), target=1e-9) is None
