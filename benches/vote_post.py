"""Figures of one run of the vote deck: row 0 read five times and its majority shifted out.

Usage: python3 benches/vote_post.py

The transistors are noiseless, so the five generations of a cell must latch one state. The script takes
each cell's state before each of the five reads, the sequencer's q at each capture, and the eight bits
shifted out, and counts the cells whose shifted majority equals their latched state in a generation
(8 cells x 5 generations = 40 when all agree). The energy of one row's vote read is the supply charge
from BUSY's rise to row 1's first trigger (26 clock cycles, one eighth of the 208-cycle vote read)
times VDD, over the row's 8 bits.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark.rawfile import run_plot
from dhomark.readout import charge, crossings, latched_bits, level, shifted_bits, word

COLUMNS = 8
GENERATIONS = 5            # N of the sequencer's vote read
TSTOP = 34.5e-6
BEFORE_READ = 50e-9        # cell state is taken this long before the word line rises, as in the macro deck


def main():
    plot, vdd, vector = run_plot("vote.raw", TSTOP, missing=SystemExit)
    time = plot["time"]
    threshold = float(os.environ["SIGNOFF_VLOGIC"]) / 2

    # MODE
    if crossings(time, vector("v(vote)"), threshold).size != 1:
        raise SystemExit("vote input did not rise once")
    if crossings(time, vector("v(test)"), threshold).size != 0:
        raise SystemExit("test input rose; the vote read needs it low")
    for enable in ("v(skl_en)", "v(skr_en)"):
        if crossings(time, vector(enable), threshold).size != 0:
            raise SystemExit(f"{enable} rose in the vote read")

    # ROW 0'S FIVE GENERATIONS, BEFORE ROW 1'S FIRST
    row1 = crossings(time, vector("v(trig1)"), threshold)
    if row1.size < 1:
        raise SystemExit("trig1 never rose; the deck ends before row 1's first generation")
    triggers = crossings(time, vector("v(trig0)"), threshold)
    captures = crossings(time, vector("v(trig0)"), threshold, rising=False)
    reads = crossings(time, vector("v(wl_en0)"), threshold)
    if not (triggers.size == captures.size == reads.size == GENERATIONS):
        raise SystemExit(f"row 0: {triggers.size} triggers, {captures.size} captures and {reads.size} reads, "
                         f"expected {GENERATIONS} of each")
    if captures[-1] >= row1[0]:
        raise SystemExit("row 1 started before row 0's last capture")
    states = np.array([[latched_bits(time, vector(f"v(xm.xarray.xr0c{column}.vl)"),
                                     vector(f"v(xm.xarray.xr0c{column}.vr)"), read - BEFORE_READ)
                        for column in range(COLUMNS)] for read in reads])
    # q as the sequencer takes it: at the clock edge where trig0 falls, just before it falls.
    sampled = np.array([[int(level(time, vector(f"v(q{column})"), capture - 2e-9) > threshold)
                         for column in range(COLUMNS)] for capture in captures])

    # SHIFTED MAJORITY
    _, bits = shifted_bits(time, vector("v(clk)"), vector("v(sdo)"), vector("v(sdo_valid)"), threshold)
    if bits.size != COLUMNS:
        raise SystemExit(f"{bits.size} bits shifted out before the stop, expected row 0's {COLUMNS}")
    majority = (sampled.sum(axis=0) * 2 > GENERATIONS).astype(int)

    # ENERGY OF ONE ROW'S VOTE READ
    busy_rise = crossings(time, vector("v(busy)"), threshold)
    if busy_rise.size != 1:
        raise SystemExit(f"busy rose {busy_rise.size} times, expected once")
    supply_current = -vector("i(vdd)")
    energy = charge(time, supply_current, busy_rise[0], row1[0]) * vdd

    print(f"generations = {reads.size}")
    print(f"cells_matched = {int(np.sum(states == bits[np.newaxis, :]))}")
    print(f"q_matched = {int(np.sum(sampled == states))}")
    print(f"majority_matched = {int(np.sum(majority == bits))}")
    print(f"state_changes = {int(np.sum(states != states[0][np.newaxis, :]))}")
    print(f"row_cycles = {(row1[0] - busy_rise[0]) * 1e6:.2f}")
    print(f"vote_energy_pj_per_bit = {energy / COLUMNS * 1e12:.3f}")
    print(f"row0_shifted = {word(bits)}")
    for generation in range(GENERATIONS):
        print(f"row0_latched_{generation} = {word(states[generation])}")


if __name__ == "__main__":
    main()
