import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import BIAS_CELL, MONITOR, nominal_header, run_batch
from .rawfile import RawfileError, read_plot
from .readout import crossings

SWEEP = (20, 1e-9, 1e11)   # points a decade, first and last frequency; reaches FIELD_LOW
BAND_LOW = 1.0             # Hz; lower edge of noise_na, the figure of the first noise estimate
READ_SPACING = 8e-6        # s between the generations of one read (the vote's reads)
FIELD_INTERVAL = 10 * 365.25 * 86400    # s, a stated ten years between the tester and the field
SPLIT = 1 / (2 * READ_SPACING)          # Hz; faster noise changes from one read to the next
FIELD_LOW = 1 / (2 * FIELD_INTERVAL)    # Hz; slower noise is the same at the tester and in the field
POLY_RESISTOR = re.compile(r"\bsky130_fd_pr__res_\w*(poly|_po)\w*", re.IGNORECASE)


class NoiseError(Exception):
    pass


def deck(header, netlist, supply, temp, prefix):
    """Nominal cell in the generation state, noise referred to a current fed into SL.

    TRIGN is high and TRIGP low, so the precharge holds both latch nodes and the
    branch nodes sit free at V_S. The output is the voltage between SL and SR,
    and the input a current source into SL, so inoise_spectrum is in A/sqrt(Hz)
    in the same sense as the trip currents of the offset bench. A device above SL
    (isolation, latch, precharge) counts by its effect on the branch nodes, not on
    the branch current alone.
    """
    points, start, stop = SWEEP
    return [
        "* population noise of the nominal cell",
        f".include {header}",
        f".include {netlist}",
        f".temp {temp}",
        ".options sparse",     # KLU gives wrong .noise results
        f"Vdd vdd 0 {supply}",
        *MONITOR,
        BIAS_CELL,
        "Iinj 0 slb dc 0 ac 1",
        ".control",
        "op",
        f"write {prefix}op.raw v(tmon) v(vmon) v(slb) v(srb)",
        f"noise v(slb,srb) iinj dec {points} {start} {stop}",
        "setplot noise1",
        f"write {prefix}spectrum.raw inoise_spectrum onoise_spectrum",
        "quit",
        ".endc",
        ".end",
    ]


def simulate(conditions, supply, temp, prefix="noise_"):
    """Input-referred noise density of the nominal cell as (frequency, A/sqrt(Hz))."""
    header = nominal_header(conditions.header, conditions.folder)
    run_batch(deck(header, conditions.netlist, supply, temp, prefix), conditions.folder, f"{prefix}deck")
    read_plot(Path(conditions.folder) / f"{prefix}op.raw", temperature=temp, supply=supply)
    return read_spectrum(Path(conditions.folder) / f"{prefix}spectrum.raw")


def read_spectrum(path):
    """Frequency and input-referred density of a .noise rawfile; anything odd raises."""
    plot = read_plot(path, temperature=None, supply=None)
    if not plot.name.lower().startswith("noise spectral density"):
        raise RawfileError(f"{path}: plot '{plot.name}' is not a noise spectrum")
    for name in ("frequency", "inoise_spectrum"):
        if name not in plot:
            raise RawfileError(f"{path}: no vector {name}")
        if np.iscomplexobj(plot[name]):
            raise RawfileError(f"{path}: {name} is complex")
    frequency = plot["frequency"]
    density = plot["inoise_spectrum"]
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RawfileError(f"{path}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise RawfileError(f"{path}: negative noise density")
    return frequency, density


def integrate(frequency, density, low, high):
    """RMS over [low, high] of a density given per sqrt(Hz) on rising frequencies.

    The power density is interpolated log-log and integrated by trapezoids in
    log frequency, which is exact for a pure power law between points.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise NoiseError("frequency and density must be 1-D arrays of the same length")
    if not 0 < low < high:
        raise NoiseError(f"bad band [{low}, {high}]")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band [{low:.3g}, {high:.3g}] Hz leaves the sweep "
                         f"[{frequency[0]:.3g}, {frequency[-1]:.3g}] Hz")
    if np.any(density <= 0):
        raise NoiseError("noise density must be positive")

    inside = (frequency > low) & (frequency < high)
    band = np.concatenate([[low], frequency[inside], [high]])
    power = np.exp(np.interp(np.log(band), np.log(frequency), np.log(density ** 2)))

    # Between points the power follows f^a, so each piece integrates exactly.
    f0, f1, p0, p1 = band[:-1], band[1:], power[:-1], power[1:]
    slope = np.log(p1 / p0) / np.log(f1 / f0)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    pieces = np.where(flat, p0 * f0 * np.log(f1 / f0), p0 * f0 / exponent * ((f1 / f0) ** exponent - 1))
    return float(np.sqrt(pieces.sum()))


@dataclass(frozen=True)
class Split:
    """Noise of one decision band split at the read spacing, in amperes rms (estimates)."""
    fast: float            # SPLIT to the band's top: fresh in every read
    slow: float            # FIELD_LOW to SPLIT: fixed over the reads, fresh between tester and field
    white: float           # the density's white part over the fast band, capped by the density
    white_density: float   # A/sqrt(Hz)

    @property
    def total(self):
        return math.hypot(self.fast, self.slow)


def white_density(frequency, density, high):
    """White part of the density: its median over the decade below `high`.

    There flicker has fallen to about a hundredth of the power, and the median keeps the
    roll-off near `high` from setting the figure.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= high / 10) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"fewer than three points of the sweep in [{high / 10:.3g}, {high:.3g}] Hz")
    return float(np.median(density[inside]))


def split(frequency, density, high, low=FIELD_LOW, middle=SPLIT):
    """Fast, slow and white noise of the band [low, high] split at `middle`."""
    if not low < middle < high:
        raise NoiseError(f"split {middle:.3g} Hz is not inside [{low:.3g}, {high:.3g}] Hz")
    white = white_density(frequency, density, high)
    # The white part follows the density where it rolls off below the plateau, so it never exceeds the fast part.
    floor = np.minimum(np.asarray(density, dtype=float), white)
    return Split(fast=integrate(frequency, density, middle, high), slow=integrate(frequency, density, low, middle),
                 white=integrate(frequency, floor, middle, high), white_density=white)


def crossing(time, wave, level, after=0.0, rising=True):
    """First time after `after` that `wave` crosses `level`, interpolated."""
    times = crossings(time, wave, level, rising)
    times = times[times > after]
    if times.size == 0:
        raise NoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    return float(times[0])


def decision_time(time, trigp, left, right, supply):
    """Time from TRIGP's rise through half the supply to a latch split of half the supply."""
    release = crossing(time, trigp, 0.5 * supply)
    split = np.abs(np.asarray(left) - np.asarray(right))
    return crossing(time, split, 0.5 * supply, after=release) - release


def poly_resistors(netlist, cell):
    """Kit poly resistors in one subcircuit of a netlist file; a missing subcircuit raises."""
    lines = Path(netlist).read_text().splitlines()
    start = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\b", line, re.IGNORECASE)]
    if len(start) != 1:
        raise NoiseError(f"{netlist}: expected one subcircuit {cell}, found {len(start)}")
    count = 0
    for line in lines[start[0] + 1:]:
        if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            return count
        if POLY_RESISTOR.search(line):
            count += 1
    raise NoiseError(f"{netlist}: subcircuit {cell} has no .ends")
