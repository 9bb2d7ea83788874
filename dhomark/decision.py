from dataclasses import dataclass

import numpy as np

from .counts import UNDECIDED
from .rawfile import TSTOP_TOLERANCE, read_plot
from .readout import crossings, waveform

# The sequencer raises the word line two 1 us clock steps after the trigger, so a cell that
# has not split by then is read undecided.
WINDOW = 2e-6
FAST = 2.0      # times the median decision time within which a rerun must decide a cell alike


def settled(time, left, right, supply):
    """Time from which |left - right| stays at or above half the supply, or None if it ends below."""
    time, (left, right) = waveform(time, left, right)
    threshold = 0.5 * supply
    split = np.abs(left - right)
    below = np.flatnonzero(split < threshold)
    if below.size == 0:
        raise ValueError("the latch is split from the first point, so no race was recorded")
    last = below[-1]
    if last == split.size - 1:
        return None
    fraction = (threshold - split[last]) / (split[last + 1] - split[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def release(time, trigp, supply):
    """First rise of TRIGP through half the supply, which lets the latch go."""
    times = crossings(time, trigp, 0.5 * supply)
    if times.size == 0:
        raise ValueError("TRIGP never rises through half the supply")
    return float(times[0])


@dataclass(frozen=True)
class Generation:
    """One generation of a group of cells, recorded up to `stop`.

    bits holds UNDECIDED where the split is under half the supply at `stop`; times holds
    each decision from the precharge release of the cell's row, NaN where undecided.
    parted counts the slow cells that a rerun decided the other way (see extend).
    """
    bits: np.ndarray
    times: np.ndarray
    stop: float
    parted: int = 0

    @property
    def undecided(self):
        return self.bits == UNDECIDED


def generation(time, lefts, rights, releases, supply, stop):
    """Bits and decision times of cells from their latch nodes and their rows' release times."""
    if not (len(lefts) == len(rights) == len(releases)) or not lefts:
        raise ValueError("latch nodes and release times must be given for the same cells")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or time[-1] < stop * (1 - TSTOP_TOLERANCE):
        raise ValueError(f"the record ends before {stop:.6g} s")
    bits = np.empty(len(lefts), dtype=int)
    times = np.empty(len(lefts))
    for cell, (left, right, start) in enumerate(zip(lefts, rights, releases)):
        decided = settled(time, left, right, supply)
        if decided is None:
            bits[cell], times[cell] = UNDECIDED, np.nan
            continue
        if decided < start:
            raise ValueError(f"cell {cell} is split at {decided:.6g} s, before its release at {start:.6g} s")
        bits[cell] = int(np.asarray(left)[-1] > np.asarray(right)[-1])
        times[cell] = decided - start
    return Generation(bits, times, stop)


def saved(cells, row):
    """Vectors a population deck saves for read(): latch nodes of every cell, TRIGP of every row."""
    names = [f"v(x{cell}.vl) v(x{cell}.vr)" for cell in range(cells)]
    names += [f"v(trigp{number})" for number in range(-(-cells // row))]
    return " ".join(names)


def read(path, cells, row, supply, temperature, stop):
    """One generation from a population deck's rawfile, `row` cells to a trigger driver."""
    plot = read_plot(path, temperature=temperature, supply=supply, tstop=stop)
    missing = [name for name in saved(cells, row).split() if name not in plot]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing[:3])}")
    time = plot["time"]
    releases = [release(time, plot[f"v(trigp{cell // row})"], supply) for cell in range(cells)]
    return generation(time, [plot[f"v(x{cell}.vl)"] for cell in range(cells)],
                      [plot[f"v(x{cell}.vr)"] for cell in range(cells)], releases, supply, stop)


def extend(earlier, later, fast=FAST):
    """A generation rerun to a later stop: the cells decided before keep their bits and times.

    A cell that decided within `fast` times the median decision time must decide alike in
    the rerun, else it raises, as the two records then disagree. A slower cell sits near its
    trip, where two integrations with other steps may part; those are counted in `parted`.
    """
    if later.bits.shape != earlier.bits.shape:
        raise ValueError(f"{later.bits.size} cells in the rerun, {earlier.bits.size} before")
    if later.stop <= earlier.stop:
        raise ValueError(f"the rerun stops at {later.stop:.6g} s, not after {earlier.stop:.6g} s")
    decided = ~earlier.undecided
    changed = decided & (later.bits != earlier.bits)
    if changed.any():
        limit = fast * np.nanmedian(earlier.times)
        quick = np.flatnonzero(changed & (earlier.times <= limit))
        if quick.size:
            raise ValueError(f"cells {quick[:5].tolist()} decided within {limit * 1e9:.3g} ns and otherwise "
                             f"in the rerun to {later.stop:.6g} s")
    return Generation(np.where(decided, earlier.bits, later.bits), np.where(decided, earlier.times, later.times),
                      later.stop, earlier.parted + int(changed.sum()))


def slowest(generations):
    """Longest decision time over every decided cell of every generation."""
    times = np.concatenate([item.times for item in generations])
    if np.all(np.isnan(times)):
        raise ValueError("no cell decided")
    return float(np.nanmax(times))


def median(times):
    """Median decision time, an undecided cell counting as slower than any."""
    value = float(np.median(np.where(np.isnan(times), np.inf, times)))
    if not np.isfinite(value):
        raise ValueError("half the cells or more are undecided")
    return value
