import math
from pathlib import Path

import numpy as np
import pytest

from dhomark.bench import Conditions, chunk_seed, check_conditions, held_differences, opposing_trip
from dhomark.rawfile import RawfileError
from dhomark.trip import NoChange

SPAN = 5e-6
RESOLUTION = 2e-9


class Cell:
    """A synthetic cell whose bit changes at `trip` amperes fed into SL."""

    def __init__(self, trip, rising=True):
        self.trip = trip
        self.rising = rising
        self.currents = []

    def __call__(self, current):
        self.currents.append(current)
        return int((current > self.trip) == self.rising)


@pytest.mark.parametrize("trip", [3.3e-6, -3.3e-6, 0.7e-9, -0.7e-9, 17e-6, -17e-6])
def test_trip_of_a_known_cell(trip):
    cell = Cell(trip)
    found = opposing_trip(cell, SPAN, RESOLUTION, widenings=3)
    assert found.width <= RESOLUTION
    assert abs(found.current - trip) <= found.width / 2
    assert found.rising


def test_search_stays_against_the_natural_decision():
    for trip in (3.3e-6, -3.3e-6):
        cell = Cell(trip)
        opposing_trip(cell, SPAN, RESOLUTION, widenings=3)
        assert all(current * trip >= 0 for current in cell.currents)


def test_search_is_lean():
    cell = Cell(1.234e-6)
    opposing_trip(cell, SPAN, RESOLUTION, widenings=3)
    assert len(cell.currents) <= 2 + math.ceil(math.log2(SPAN / RESOLUTION))


def test_falling_cell():
    found = opposing_trip(Cell(-2.5e-6, rising=False), SPAN, RESOLUTION, widenings=3, rising=False)
    assert found.current == pytest.approx(-2.5e-6, abs=RESOLUTION)
    assert not found.rising


def test_swapped_sign_convention_fails():
    # the bit falls with current but the search expects it to rise, so it looks on the wrong side
    with pytest.raises(NoChange):
        opposing_trip(Cell(2.5e-6, rising=False), SPAN, RESOLUTION, widenings=3)


def test_trip_beyond_the_widest_bracket_fails():
    with pytest.raises(NoChange):
        opposing_trip(Cell(41e-6), SPAN, RESOLUTION, widenings=3)
    assert opposing_trip(Cell(39e-6), SPAN, RESOLUTION, widenings=3).current == pytest.approx(39e-6, abs=RESOLUTION)


@pytest.mark.parametrize("value", [0.5, None, 2, -1])
def test_decision_other_than_a_bit_fails(value):
    with pytest.raises(ValueError):
        opposing_trip(lambda current: value, SPAN, RESOLUTION, widenings=3)


@pytest.mark.parametrize("span, resolution, widenings", [(0, RESOLUTION, 3), (SPAN, 0, 3), (SPAN, RESOLUTION, -1)])
def test_bad_search_settings_fail(span, resolution, widenings):
    with pytest.raises(ValueError):
        opposing_trip(Cell(1e-6), span, resolution, widenings)


def conditions(tmp_path, temp=27.0, vdd=1.8, seed=3):
    return Conditions(corner="tt", process="tt", vdd=vdd, temp=temp, seed=seed, header=tmp_path / "header.spice",
                      netlist=tmp_path / "cells.spice", folder=tmp_path / "run")


def test_check_conditions():
    monitors = {"v(tmon)": np.array([27.0, 27.0]), "v(vmon)": np.array([1.8, 1.8])}
    check_conditions(monitors.__getitem__, conditions(Path(".")), "op")
    with pytest.raises(RawfileError):
        check_conditions(monitors.__getitem__, conditions(Path("."), temp=70.0), "op")
    with pytest.raises(RawfileError):
        check_conditions(monitors.__getitem__, conditions(Path("."), vdd=1.62), "op")
    with pytest.raises(KeyError):
        check_conditions({"v(tmon)": np.array([27.0])}.__getitem__, conditions(Path(".")), "op")


# A stand-in bit cell of resistors, so the held run needs no kit: 10 kohm from SL and 20 kohm
# from SR to VSS, each cell then draws 30 and 15 uA from its holding sources at 0.3 V.
STAND_IN = """.subckt dh_bitcell BL BLB WL TRIGN TRIGP SKL SKR SL SR VDD VSS
R1 SL VSS 10k
R2 SR VSS 20k
R3 VDD VSS 100k
.ends
"""
HEADER = """* stand-in corner
.param MC_MM_SWITCH=1
.option seed=3
.temp 27
.param vdd=1.8
"""


def test_held_differences_known_answer(tmp_path):
    run = conditions(tmp_path)
    run.header.write_text(HEADER)
    run.netlist.write_text(STAND_IN)
    differences = held_differences(run, 0.3, 6, 3, "* held stand-in cells")
    assert differences == pytest.approx([15e-6] * 6, rel=1e-6)
    for number in range(2):
        text = (run.folder / f"header_chunk{number}.spice").read_text()
        assert f".option seed={chunk_seed(3, number)}\n" in text


def test_held_differences_at_the_wrong_temperature_fail(tmp_path):
    run = conditions(tmp_path, temp=70.0)
    run.header.write_text(HEADER)
    run.netlist.write_text(STAND_IN)
    with pytest.raises(RawfileError):
        held_differences(run, 0.3, 3, 3, "* held stand-in cells")


@pytest.mark.parametrize("cells, chunk", [(100, 40), (30, 40), (0, 40)])
def test_held_cells_must_fill_whole_chunks(tmp_path, cells, chunk):
    with pytest.raises(ValueError):
        held_differences(conditions(tmp_path), 0.3, cells, chunk, "* held")
