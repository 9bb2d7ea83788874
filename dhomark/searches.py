from dataclasses import dataclass, replace

import numpy as np

from . import wiring
from .bench import BIAS_CELL, MONITOR, check_conditions, nominal_header, read_branch_voltage
from .session import Session
from .simlog import SimulationError
from .trip import NoChange, find_trip

TRIP_CELLS = 16
TSTOP = 10e-9
SEARCH_SPAN = 60e-6        # about 3 sigma of the branch difference either side
WIDENINGS = 3
TRIG_WIRE = f"{wiring.row_line().capacitance_ff:.2f}f"      # outside the cells, as in the macro
SKEW_WIRE = f"{wiring.skew_line().capacitance_ff:.2f}f"
UNDECIDED = 1e-3           # volts between VL and VR at the end of a transient


@dataclass(frozen=True)
class NominalSearch:
    """Bias point, held skew current and trip currents of the nominal cell, in V and A.

    trips maps "none", "left" and "right" (the skew switched in) to the DC
    current fed into SL at which the bit changes; the bit is 1 above it.
    """
    supply: float
    temp: float
    branch_voltage: float
    skew_held: float
    trips: dict

    @property
    def skew_trip(self):
        """Trip shift between the two skews, half of left less right."""
        return 0.5 * (self.trips["left"] - self.trips["right"])


def stimulus(supply):
    return [
        f"Vdd vdd 0 {supply}",
        *MONITOR,
        f"Vtrig trigsource 0 pwl(0 0 0.3n 0 0.4n {supply})",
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
    """Cells on eight-cell row drivers, each fed by its own DC source into SL."""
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
            raise SimulationError("a cell is undecided at the end of the transient")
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


def nominal_searches(conditions, supply, temp, title):
    """Bias point, held skew current and the nominal trip currents at `supply` and `temp`.

    The run's own process corner comes from the header, with its mismatch
    switched off, so two samples give the same figures.
    """
    header = nominal_header(conditions.header, conditions.folder)
    lines = [
        title,
        f".include {header}",
        f".include {conditions.netlist}",
        f".temp {temp}",
        *stimulus(supply),
        BIAS_CELL,
        "XH0 vdd vdd 0 0 0 0 0 slh0 srh0 vdd 0 dh_bitcell",
        "XH1 vdd vdd 0 0 0 vdd 0 slh1 srh1 vdd 0 dh_bitcell",
        "Vhl0 slh0 0 0", "Vhr0 srh0 0 0", "Vhl1 slh1 0 0", "Vhr1 srh1 0 0",
        *trip_cells(TRIP_CELLS),
        ".end",
    ]
    with Session(lines) as session:
        session.run("op")
        check_conditions(session.vector, replace(conditions, vdd=supply, temp=temp), title)
        branch_voltage = read_branch_voltage(session.vector)
        for source in ("vhl0", "vhr0", "vhl1", "vhr1"):
            session.command(f"alter {source} dc={branch_voltage:.6f}")
        session.run("op")
        skew_held = session.vector("i(vhl0)")[0] - session.vector("i(vhl1)")[0]

        decide = decider(session, TRIP_CELLS)
        trips = {}
        for name, left, right in (("none", 0, 0), ("left", 1, 0), ("right", 0, 1)):
            session.command(f"alter vskl dc={supply if left else 0}")
            session.command(f"alter vskr dc={supply if right else 0}")
            trips[name] = widening_search(decide)
    return NominalSearch(supply, temp, branch_voltage, skew_held, trips)
