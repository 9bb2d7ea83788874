import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark import counts, wiring
from dhomark.bench import (BIAS_CELL, MONITOR, Conditions, held_difference, held_differences, nominal_header, prepare,
                           read_branch_voltage)
from dhomark.session import Session
from dhomark.trip import NoChange, bisect_trips, find_trip

HELD_CELLS = 200
CHUNK = 40                 # held cells in one ngspice process, to bound its memory
TRIP_CELLS = 16
TSTOP = 10e-9
SEARCH_SPAN = 60e-6        # about 3 sigma of the branch difference either side
WIDENINGS = 3
CALIBRATION_SPAN = 25e-6   # around each cell's own held difference
TRIG_WIRE = f"{wiring.row_line().capacitance_ff:.2f}f"      # outside the cells, as in the macro
SKEW_WIRE = f"{wiring.skew_line().capacitance_ff:.2f}f"
HOLD = "0.1"
UNDECIDED = 1e-3           # volts between VL and VR at the end of a transient


def stimulus():
    return [
        "Vdd vdd 0 {vdd}",
        *MONITOR,
        "Vtrig trigsource 0 pwl(0 0 0.3n 0 0.4n {vdd})",
        "Rtrig trigsource trig 500",
        "Vskl sklsource 0 0",
        "Rskl sklsource sklin 500",
        "Vskr skrsource 0 0",
        "Rskr skrsource skrin 500",
        "XSL sklin skl vdd 0 dh_skewdrv",
        "XSR skrin skr vdd 0 dh_skewdrv",
        f"CWL skl 0 {SKEW_WIRE}",
        f"CWR skr 0 {SKEW_WIRE}",
    ]


def trip_cells(count):
    lines = []
    for group in range((count + 7) // 8):
        lines.append(f"XT{group} trig trign{group} trigp{group} vdd 0 dh_trigdrv")
        lines.append(f"CWN{group} trign{group} 0 {TRIG_WIRE}")
        lines.append(f"CWP{group} trigp{group} 0 {TRIG_WIRE}")
    for cell in range(count):
        group = cell // 8
        lines.append(f"XC{cell} vdd vdd 0 trign{group} trigp{group} skl skr sl{cell} sr{cell} vdd 0 dh_bitcell")
        lines.append(f"Iinj{cell} 0 sl{cell} dc 0")
    return lines


def decider(session, count):
    """Feed one current per cell, run one generation and return the bits."""
    def decide(currents):
        for cell, current in enumerate(currents):
            session.command(f"alter iinj{cell} dc={current:.6e}")
        session.run(f"tran 50p {TSTOP}")
        left = np.array([session.vector(f"v(xc{cell}.vl)")[-1] for cell in range(count)])
        right = np.array([session.vector(f"v(xc{cell}.vr)")[-1] for cell in range(count)])
        if np.any(np.abs(left - right) < UNDECIDED):
            raise SystemExit("a cell is undecided at the end of the transient")
        return (left > right).astype(int)
    return decide


def widening_search(decide):
    """Trip search over a bracket that doubles, a few times at most, until it holds the trip."""
    for doubling in range(WIDENINGS + 1):
        span = SEARCH_SPAN * 2 ** doubling
        try:
            return find_trip(decide, -span, 1.02 * span, points=TRIP_CELLS, rounds=3, rising=True).current
        except NoChange:
            if doubling == WIDENINGS:
                raise


def nominal_searches(conditions):
    """Bias point, held skew current and the nominal trip currents."""
    header = nominal_header(conditions.header, conditions.folder)
    lines = [
        "* offset bench, nominal cell",
        f".include {header}",
        f".include {conditions.netlist}",
        *stimulus(),
        BIAS_CELL,
        "XH0 vdd vdd 0 0 0 0 0 slh0 srh0 vdd 0 dh_bitcell",
        "XH1 vdd vdd 0 0 0 vdd 0 slh1 srh1 vdd 0 dh_bitcell",
        "Vhl0 slh0 0 0", "Vhr0 srh0 0 0", "Vhl1 slh1 0 0", "Vhr1 srh1 0 0",
        *trip_cells(TRIP_CELLS),
        ".end",
    ]
    with Session(lines) as session:
        session.run("op")
        branch_voltage = read_branch_voltage(session.vector)
        for source in ("vhl0", "vhr0", "vhl1", "vhr1"):
            session.command(f"alter {source} dc={branch_voltage:.6f}")
        session.run("op")
        skew = session.vector("i(vhl0)")[0] - session.vector("i(vhl1)")[0]

        decide = decider(session, TRIP_CELLS)
        trips = {}
        for name, left, right in (("none", 0, 0), ("left", 1, 0), ("right", 0, 1)):
            session.command(f"alter vskl dc={conditions.vdd if left else 0}")
            session.command(f"alter vskr dc={conditions.vdd if right else 0}")
            trips[name] = widening_search(decide)
    return branch_voltage, skew, trips


def calibration(conditions, branch_voltage):
    """Trip currents of mismatched cells against their own held difference."""
    lines = ["* offset bench, calibration", f".include {conditions.header}", f".include {conditions.netlist}",
             *stimulus(), *trip_cells(TRIP_CELLS)]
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

    branch_voltage, skew, trips = nominal_searches(conditions)
    held = held_differences(conditions, branch_voltage, HELD_CELLS, CHUNK, "* offset bench, held cells")
    sigma = held.std(ddof=1)
    difference, calibrated = calibration(conditions, branch_voltage)

    skew_trip = 0.5 * (trips["left"] - trips["right"])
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
