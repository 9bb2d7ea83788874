import pytest

from dhomark.searches import NominalSearch, stimulus, trip_cells


def test_stimulus_at_a_given_supply():
    lines = stimulus(1.62)
    assert "Vdd vdd 0 1.62" in lines
    assert "Vtrig trigsource 0 pwl(0 0 0.3n 0 0.4n 1.62)" in lines
    assert not any("{vdd}" in line for line in lines)


def test_trip_cells_share_eight_cell_drivers():
    lines = trip_cells(16)
    assert sum(line.startswith("XT") for line in lines) == 2
    assert "XC8 vdd vdd 0 trign1 trigp1 skl skr sl8 sr8 vdd 0 dh_bitcell" in lines
    assert "Iinj15 0 sl15 dc 0" in lines


def test_skew_trip_is_half_the_spread_in_both_orders():
    search = NominalSearch(1.8, 27.0, 0.28, 4.7e-6, {"none": 25e-9, "left": 3.0e-6, "right": -2.6e-6})
    assert search.skew_trip == pytest.approx(2.8e-6)
    flipped = NominalSearch(1.8, 27.0, 0.28, 4.7e-6, {"none": 25e-9, "left": -2.6e-6, "right": 3.0e-6})
    assert flipped.skew_trip == pytest.approx(-2.8e-6)
