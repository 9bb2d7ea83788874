import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .rawfile import SUPPLY_TOLERANCE, TEMPERATURE_TOLERANCE, Plot, check_monitor, read_plot
from .simlog import SimulationError, check_logfile
from .trip import NoChange, Trip

# ngbehavior=hsa drops the kit's unused model bins; without it parsing 200 cells
# grows with the square of the device count and takes minutes.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
MONITOR = ["Btmon tmon 0 V=temper", "Bvmon vmon 0 V=v(vdd)"]

# Nominal cell in the overlap (TRIGN high, TRIGP low), whose branch nodes give V_S.
BIAS_CELL = "XB vdd vdd 0 vdd 0 0 0 slb srb vdd 0 dh_bitcell"


@dataclass
class Conditions:
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                corner=os.environ["SIGNOFF_CORNER"],
                process=os.environ["SIGNOFF_PROCESS"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                seed=int(os.environ["SIGNOFF_SEED"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
            )
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")


def nominal_header(header, folder):
    """Copy the corner's header with the mismatch switch set to 0."""
    text = Path(header).read_text()
    pattern = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError(f"{header}: expected exactly one MC_MM_SWITCH line")
    path = Path(folder) / "header_nominal.spice"
    path.write_text(pattern.sub(".param MC_MM_SWITCH=0", text))
    return path


def seeded_header(header, folder, seed, name):
    """Copy the corner's header with its mismatch seed replaced."""
    text = Path(header).read_text()
    pattern = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError(f"{header}: expected exactly one seed option")
    path = Path(folder) / f"header_{name}.spice"
    path.write_text(pattern.sub(f".option seed={seed}", text))
    return path


def chunk_seed(sample_seed, chunk):
    """Seed of one chunk of a population, fixed by the sample's own seed."""
    return 1000 * sample_seed + chunk


def held_difference(vector, count):
    """Left less right branch current of held cells from their holding sources Vhl<n> and Vhr<n>.

    vector(name) returns a simulated vector. Source current flows into the held node, so a
    branch current is its negative.
    """
    left = -np.array([vector(f"i(vhl{cell})")[0] for cell in range(count)])
    right = -np.array([vector(f"i(vhr{cell})")[0] for cell in range(count)])
    return left - right


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run_batch(lines, folder, name):
    """Run a deck in batch ngspice in folder; a failed simulation raises."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SimulationError(f"ngspice exited with {status} on {deck}")
    check_logfile(log)
    return log


def read_branch_voltage(vector):
    """V_S, the mean DC voltage of the bias cell's branch nodes."""
    return 0.5 * (vector("v(slb)")[0] + vector("v(srb)")[0])


def check_conditions(vector, conditions, where):
    """Temperature and supply monitors of a session's plot against the run's own."""
    plot = Plot(where, {"v(tmon)": vector("v(tmon)"), "v(vmon)": vector("v(vmon)")})
    check_monitor(plot, "v(tmon)", conditions.temp, TEMPERATURE_TOLERANCE, "temperature", where)
    check_monitor(plot, "v(vmon)", conditions.vdd, SUPPLY_TOLERANCE, "supply", where)


def held_differences(conditions, voltage, cells, chunk, title):
    """Held branch differences of mismatched cells, `chunk` cells to an ngspice process.

    Each cell keeps TRIGN low and has SL and SR held at `voltage`, so a holding
    source carries one branch alone. Every chunk draws its own seed.
    """
    if cells < chunk or cells % chunk:
        raise ValueError(f"{cells} cells do not split into chunks of {chunk}")
    folder = prepare(conditions.folder)
    differences = []
    for number in range(cells // chunk):
        header = seeded_header(conditions.header, folder, chunk_seed(conditions.seed, number), f"chunk{number}")
        lines = [title, f".include {header}", f".include {conditions.netlist}", "Vdd vdd 0 {vdd}", *MONITOR]
        for cell in range(chunk):
            lines.append(f"X{cell} vdd vdd 0 0 0 0 0 sl{cell} sr{cell} vdd 0 dh_bitcell")
            lines.append(f"Vhl{cell} sl{cell} 0 {voltage:.6f}")
            lines.append(f"Vhr{cell} sr{cell} 0 {voltage:.6f}")
        held = " ".join(f"i(vhl{cell}) i(vhr{cell})" for cell in range(chunk))
        raw = f"held{number}.raw"
        lines += [".control", "op", f"write {raw} v(tmon) v(vmon) {held}", "quit", ".endc", ".end"]
        run_batch(lines, folder, f"held{number}")
        plot = read_plot(folder / raw, temperature=conditions.temp, supply=conditions.vdd)
        differences.append(held_difference(plot.__getitem__, chunk))
    return np.concatenate(differences)


def opposing_trip(decide, span, resolution, widenings, rising=True):
    """Trip current of one cell, searched on the side against its natural decision.

    decide(current) returns the cell's bit with that DC current fed in. With
    `rising` the bit goes to 1 as the current rises. The first bracket reaches
    `span` from zero and doubles up to `widenings` times until the bit changes,
    then bisection narrows it to `resolution`. Returns Trip(current, width).
    """
    if not (span > 0 and resolution > 0 and widenings >= 0):
        raise ValueError("span and resolution must be positive, widenings not negative")

    natural = checked_bit(decide, 0.0)
    sign = -1.0 if (natural == 1) == rising else 1.0
    near, far = 0.0, sign * span
    for doubling in range(widenings + 1):
        if checked_bit(decide, far) != natural:
            break
        if doubling == widenings:
            raise NoChange(f"bit stays {natural} from 0 to {far:.6g}")
        near, far = far, 2 * far

    while abs(far - near) > resolution:
        middle = 0.5 * (near + far)
        if checked_bit(decide, middle) == natural:
            near = middle
        else:
            far = middle
    return Trip(0.5 * (near + far), abs(far - near), rising)


def checked_bit(decide, current):
    value = decide(current)
    if value not in (0, 1):
        raise ValueError(f"decide returned {value!r} at {current:.6g}, not 0 or 1")
    return int(value)
