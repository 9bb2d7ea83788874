import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dhomark import capacitance
from dhomark.bench import (BIAS_CELL, MONITOR, Conditions, check_conditions, held_differences, nominal_header,
                           opposing_trip, prepare, read_branch_voltage)
from dhomark.session import Session

CELL = "dh_bitcell"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"

# ROW DRIVER
# Today's dh_trigdrv and dh_skewdrv at tt. Update these when the drivers change.
TRIG_START = 0.2e-9
TRIG_OVERLAP = 0.4e-9          # TRIGN rise to TRIGP rise
TRIG_EDGE = 80e-12             # 10-90% at the driver's output
TRIGN_RESISTANCE = 70          # output resistance, high or low, 1 mA load
TRIGP_RESISTANCE = 35          # output resistance, high or low, 1 mA load
SKEW_RESISTANCE = 550          # dh_skewdrv output held low, 100 uA load

# The held cells draw the offset bench's chunk seeds, so on one netlist both give the same sigma.
HELD_CELLS = 200
CHUNK = 40                     # about 0.7 GB an ngspice process on the schematic
TSTOP = 10e-9
SEARCH_SPAN = 5e-6             # first bracket, about a quarter of sigma
WIDENINGS = 6
RESOLUTION = 2e-9              # final bracket, under 0.0002 sigma at every corner
UNDECIDED = 1e-3               # volts between VL and VR at the end of a transient


def ramp(start, vdd):
    """PWL from 0 to the supply with TRIG_EDGE between 10 and 90%."""
    rise = TRIG_EDGE / 0.8
    return f"pwl(0 0 {start:.4e} 0 {start + rise:.4e} {vdd})"


def nominal_deck(conditions):
    header = nominal_header(conditions.header, conditions.folder)
    return [
        "* cell_offset bench, nominal cell",
        f".include {header}",
        f".include {conditions.netlist}",
        "Vdd vdd 0 {vdd}",
        *MONITOR,

        # ROW LINES
        f"Vtrign trignsource 0 {ramp(TRIG_START, conditions.vdd)}",
        f"Rtrign trignsource trign {TRIGN_RESISTANCE}",
        f"Vtrigp trigpsource 0 {ramp(TRIG_START + TRIG_OVERLAP, conditions.vdd)}",
        f"Rtrigp trigpsource trigp {TRIGP_RESISTANCE}",
        "Vskl sklsource 0 0",
        f"Rskl sklsource skl {SKEW_RESISTANCE}",
        "Vskr skrsource 0 0",
        f"Rskr skrsource skr {SKEW_RESISTANCE}",

        # CELLS
        "XC vdd vdd 0 trign trigp skl skr sl sr vdd 0 dh_bitcell",
        "Iinj 0 sl dc 0",
        BIAS_CELL,
        ".end",
    ]


def decider(session, conditions):
    """Feed a DC current into SL, run one generation and return the bit."""
    def decide(current):
        session.command(f"alter iinj dc={current:.6e}")
        session.run(f"tran 50p {TSTOP}")
        check_conditions(session.vector, conditions, "generation")
        time = session.vector("time")
        if time[-1] < TSTOP * (1 - 1e-9):
            raise SystemExit(f"the transient ended at {time[-1]:.4g} s")
        split = session.vector("v(xc.vl)")[-1] - session.vector("v(xc.vr)")[-1]
        if abs(split) < UNDECIDED:
            raise SystemExit(f"the cell is undecided at {current:.4e} A")
        return int(split > 0)
    return decide


def layout_lines(netlist):
    """Printed lines of the extracted TRIGP-coupling and ground-capacitance differences."""
    figures = capacitance.extracted_figures(netlist, SCHEMATIC, CELL)
    if figures is None:
        return ["# trigp_coupling_diff_af and ground_cap_diff_af are not measured on a schematic"]
    coupling, grounded = figures
    return [f"trigp_coupling_diff_af = {coupling * 1e18:.1f}", f"ground_cap_diff_af = {grounded * 1e18:.1f}"]


def main():
    conditions = Conditions.from_environment()
    layout = layout_lines(conditions.netlist)
    prepare(conditions.folder)
    os.chdir(conditions.folder)

    with Session(nominal_deck(conditions)) as session:
        session.run("op")
        check_conditions(session.vector, conditions, "bias point")
        branch_voltage = read_branch_voltage(session.vector)
        trip = opposing_trip(decider(session, conditions), SEARCH_SPAN, RESOLUTION, WIDENINGS)

    held = held_differences(conditions, branch_voltage, HELD_CELLS, CHUNK, "* cell_offset bench, held cells")
    sigma = held.std(ddof=1)

    print(f"branch_voltage = {branch_voltage:.4f}")
    print(f"trip_na = {trip.current * 1e9:.2f}")
    print(f"sigma_na = {sigma * 1e9:.1f}")
    print(f"offset_ratio = {abs(trip.current) / sigma:.4f}")
    print("\n".join(layout))


if __name__ == "__main__":
    main()
