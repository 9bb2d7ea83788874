import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark import counts
from dhomark.bench import Conditions, held_difference, held_differences, prepare
from dhomark.searches import TRIP_CELLS, decider, nominal_searches, stimulus, trip_cells
from dhomark.session import Session
from dhomark.trip import bisect_trips

HELD_CELLS = 200
CHUNK = 40                 # held cells in one ngspice process, to bound its memory
CALIBRATION_SPAN = 25e-6   # around each cell's own held difference
HOLD = "0.1"


def calibration(conditions, branch_voltage):
    """Trip currents of mismatched cells against their own held difference."""
    lines = ["* offset bench, calibration", f".include {conditions.header}", f".include {conditions.netlist}",
             *stimulus(conditions.vdd), *trip_cells(TRIP_CELLS)]
    for cell in range(TRIP_CELLS):
        lines.append(f"Vhl{cell} hl{cell} 0 {branch_voltage:.6f}")
        lines.append(f"Rhl{cell} hl{cell} sl{cell} {HOLD}")
        lines.append(f"Vhr{cell} hr{cell} 0 {branch_voltage:.6f}")
        lines.append(f"Rhr{cell} hr{cell} sr{cell} {HOLD}")
    lines.append(".end")
    with Session(lines) as session:
        session.run("op")
        difference = held_difference(session.vector, TRIP_CELLS)
        for cell in range(TRIP_CELLS):
            session.command(f"alter rhl{cell} 1e12")
            session.command(f"alter rhr{cell} 1e12")
        # The trip leaves the held difference by up to a third of it when the branches differ a lot.
        span = CALIBRATION_SPAN + 0.5 * np.abs(difference)
        trips, _ = bisect_trips(decider(session, TRIP_CELLS), difference - span, difference + span, steps=14)
    return difference, trips


def main():
    conditions = Conditions.from_environment()
    prepare(conditions.folder)
    os.chdir(conditions.folder)

    nominal = nominal_searches(conditions, conditions.vdd, conditions.temp, "* offset bench, nominal cell")
    branch_voltage, skew, trips = nominal.branch_voltage, nominal.skew_held, nominal.trips
    held = held_differences(conditions, branch_voltage, HELD_CELLS, CHUNK, "* offset bench, held cells")
    sigma = held.std(ddof=1)
    difference, calibrated = calibration(conditions, branch_voltage)

    skew_trip = nominal.skew_trip
    print(f"branch_voltage = {branch_voltage:.4f}")
    print(f"trip_na = {trips['none'] * 1e9:.2f}")
    print(f"sigma_na = {sigma * 1e9:.1f}")
    print(f"offset_ratio = {abs(trips['none']) / sigma:.4f}")
    print(f"skew_na = {skew * 1e9:.2f}")
    print(f"skew_trip_na = {skew_trip * 1e9:.2f}")
    print(f"skew_left_shift_na = {(trips['left'] - trips['none']) * 1e9:.2f}")
    print(f"skew_right_shift_na = {(trips['none'] - trips['right']) * 1e9:.2f}")
    print(f"skew_ratio = {skew_trip / skew:.3f}")
    print(f"unit_slope = {counts.unit_slope(difference, calibrated):.3f}")


if __name__ == "__main__":
    main()
