import math
from pathlib import Path

import numpy as np
import pytest

from dhomark import noise
from dhomark.rawfile import RawfileError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


# RAWFILE OF A .NOISE RUN

def test_resistor_noise_spectrum():
    # 10 kohm at 27 C behind a current source: sqrt(4 k T / R), flat from 1 Hz to 1 GHz
    frequency, density = noise.read_spectrum(CASES / "noise.raw")
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e9)
    assert density == pytest.approx(np.full(density.size, math.sqrt(4 * BOLTZMANN * 300.15 / 10e3)), rel=1e-4)


def test_integrated_resistor_noise():
    frequency, density = noise.read_spectrum(CASES / "noise.raw")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 10e3 * (1e6 - 1))
    assert noise.integrate(frequency, density, 1.0, 1e6) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("name", ["noise_truncated.raw", "empty.raw", "garbled.raw", "missing.raw"])
def test_damaged_or_missing_spectrum_fails(name):
    with pytest.raises(RawfileError):
        noise.read_spectrum(CASES / name)


@pytest.mark.parametrize("name", ["good.raw", "ac.raw"])
def test_other_analyses_are_not_a_spectrum(name):
    with pytest.raises(RawfileError):
        noise.read_spectrum(CASES / name)


# INTEGRATION

FREQUENCY = np.logspace(0, 10, 201)


def test_white_noise_over_a_band_between_points():
    density = np.full(FREQUENCY.size, 3e-12)
    assert noise.integrate(FREQUENCY, density, 12.3, 4.56e8) == pytest.approx(3e-12 * math.sqrt(4.56e8 - 12.3),
                                                                               rel=1e-9)


def test_flicker_noise():
    # power K / f integrates to K ln(high / low)
    density = np.sqrt(1e-20 / FREQUENCY)
    assert noise.integrate(FREQUENCY, density, 1.0, 1e9) == pytest.approx(math.sqrt(1e-20 * math.log(1e9)), rel=1e-9)


def test_flicker_and_white_add_in_power():
    density = np.sqrt(1e-20 / FREQUENCY + 1e-24)
    expected = math.sqrt(1e-20 * math.log(1e3) + 1e-24 * (1e3 - 1))
    assert noise.integrate(FREQUENCY, density, 1.0, 1e3) == pytest.approx(expected, rel=1e-3)


def test_band_scales_as_square_root():
    density = np.full(FREQUENCY.size, 1e-12)
    narrow = noise.integrate(FREQUENCY, density, 1.0, 1e6)
    wide = noise.integrate(FREQUENCY, density, 1.0, 4e6)
    assert wide / narrow == pytest.approx(2.0, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.5, 1e6), (1.0, 2e10), (1e6, 1e3), (0.0, 1e3)])
def test_band_outside_the_sweep_fails(low, high):
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQUENCY, np.full(FREQUENCY.size, 1e-12), low, high)


def test_zero_or_mismatched_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQUENCY, np.zeros(FREQUENCY.size), 1.0, 1e3)
    with pytest.raises(noise.NoiseError):
        noise.integrate(FREQUENCY, np.ones(FREQUENCY.size - 1), 1.0, 1e3)


# DECISION TIME

TIME = np.linspace(0, 10e-9, 1001)


def latch(decided, falls_left):
    """TRIGP rises through 0.9 V at 1 ns; the split reaches 0.9 V at `decided`."""
    trigp = np.clip((TIME - 0.9e-9) / 0.2e-9, 0, 1) * 1.8
    split = np.clip((TIME - 1e-9) / (decided - 1e-9) * 0.9, 0, 1.8)
    high = np.full(TIME.size, 1.8)
    return (trigp, high - split, high) if falls_left else (trigp, high, high - split)


@pytest.mark.parametrize("falls_left", [True, False])
def test_decision_time_either_way(falls_left):
    trigp, left, right = latch(2.5e-9, falls_left)
    assert noise.decision_time(TIME, trigp, left, right, 1.8) == pytest.approx(1.5e-9, rel=1e-3)


def test_undecided_latch_fails():
    trigp, left, _ = latch(2.5e-9, True)
    with pytest.raises(noise.NoiseError):
        noise.decision_time(TIME, trigp, left, left, 1.8)


def test_latch_without_release_fails():
    _, left, right = latch(2.5e-9, True)
    with pytest.raises(noise.NoiseError):
        noise.decision_time(TIME, np.zeros(TIME.size), left, right, 1.8)


# DECK AND NETLIST

def test_noise_deck_state():
    lines = noise.deck("header.spice", "cells.spice", 1.8, 27.0, "noise_")
    assert ".options sparse" in lines
    assert "Iinj 0 slb dc 0 ac 1" in lines
    assert any(line.startswith("noise v(slb,srb) iinj") for line in lines)
    # TRIGN high, TRIGP low, skews off, SL and SR free
    assert "XB vdd vdd 0 vdd 0 0 0 slb srb vdd 0 dh_bitcell" in lines
    assert "Vdd vdd 0 1.8" in lines and ".temp 27.0" in lines


NETLIST = """* two cells
.subckt other A B
XR1 A B sky130_fd_pr__res_high_po_0p35 l=10
.ends
.subckt dh_bitcell SL SR VDD VSS
X1 SL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
{extra}.ends
"""


def test_poly_resistors_in_one_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(extra=""))
    assert noise.poly_resistors(path, "dh_bitcell") == 0
    assert noise.poly_resistors(path, "other") == 1
    path.write_text(NETLIST.format(extra="XR2 SL SR sky130_fd_pr__res_xhigh_po w=0.35 l=5\n"
                                         "XR3 SL SR sky130_fd_pr__res_generic_po w=0.35 l=5\n"))
    assert noise.poly_resistors(path, "dh_bitcell") == 2


def test_poly_resistors_need_the_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(extra=""))
    with pytest.raises(noise.NoiseError):
        noise.poly_resistors(path, "dh_macro")
    path.write_text(NETLIST.format(extra="").replace(".ends\n", "", 2).replace(".subckt other A B\n", ""))
    with pytest.raises(noise.NoiseError):
        noise.poly_resistors(path, "dh_bitcell")


def test_bit_cell_has_no_poly_resistor():
    assert noise.poly_resistors(ROOT / "cells" / "dh_bitcell.spice", "dh_bitcell") == 0


# SPLIT AT THE READ SPACING

LONG = np.logspace(-9, 11, 401)


def test_sweep_reaches_the_field_interval():
    points, start, stop = noise.SWEEP
    assert start <= noise.FIELD_LOW
    assert noise.FIELD_LOW == pytest.approx(1 / (2 * 10 * 365.25 * 86400))
    assert noise.SPLIT == pytest.approx(62.5e3)
    assert f"noise v(slb,srb) iinj dec {points} {start} {stop}" in noise.deck("h", "n", 1.8, 27.0, "noise_")


@pytest.mark.parametrize("middle", [noise.SPLIT, 1.0, 3.3e-3])
def test_split_adds_up_to_the_whole_band(middle):
    density = np.sqrt(1e-20 / LONG ** 0.9 + 4e-24)
    parts = noise.split(LONG, density, 8e8, middle=middle)
    whole = noise.integrate(LONG, density, noise.FIELD_LOW, 8e8)
    assert parts.total == pytest.approx(whole, rel=1e-12)
    assert parts.fast == pytest.approx(noise.integrate(LONG, density, middle, 8e8), rel=1e-12)


def test_split_of_flicker_and_white():
    # power K / f + W: slow K ln(split / low), fast K ln(high / split) + W (high - split)
    density = np.sqrt(1e-20 / LONG + 1e-24)
    high = 1e9
    parts = noise.split(LONG, density, high)
    slow = math.sqrt(1e-20 * math.log(noise.SPLIT / noise.FIELD_LOW) + 1e-24 * (noise.SPLIT - noise.FIELD_LOW))
    fast = math.sqrt(1e-20 * math.log(high / noise.SPLIT) + 1e-24 * (high - noise.SPLIT))
    assert parts.slow == pytest.approx(slow, rel=2e-3)
    assert parts.fast == pytest.approx(fast, rel=2e-3)
    # the white floor: the flicker is a thousandth of the power at the top decade's median
    assert parts.white_density == pytest.approx(1e-12, rel=2e-3)
    assert parts.white == pytest.approx(1e-12 * math.sqrt(high - noise.SPLIT), rel=2e-3)


def test_white_part_follows_a_roll_off():
    # flat to 1e8 Hz, then falling as 1/f: the white part can not exceed the fast part
    density = np.where(LONG < 1e8, 1e-12, 1e-12 * 1e8 / LONG)
    parts = noise.split(LONG, density, 1e9)
    assert parts.white <= parts.fast * (1 + 1e-12)
    assert parts.white == pytest.approx(noise.integrate(LONG, np.minimum(density, parts.white_density),
                                                        noise.SPLIT, 1e9))


def test_split_outside_its_band_fails():
    density = np.full(LONG.size, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.split(LONG, density, 1e4)
    with pytest.raises(noise.NoiseError):
        noise.split(FREQUENCY, np.full(FREQUENCY.size, 1e-12), 1e9)     # the old sweep starts at 1 Hz
