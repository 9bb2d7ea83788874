import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark.rawfile import run_plot
from dhomark.readout import crossings, latched_bits, level, lowest_high, low_node_peak, pulse, split_at

FIRST = 1e-6               # the deck's t_first and t_cell
CELL_TIME = 5e-6
BEFORE_READ = 50e-9        # cell state is taken this long before its word line rises
HOLD_SAMPLE = 250e-9       # Q is sampled this long after SAE falls, while the latch holds


def read_column(time, vector, vdd, vlogic, cells=8):
    """Figures of the column's reads, one a cell; vector(name) returns a saved vector or raises."""
    sense_rises = crossings(time, vector("v(sae)"), vlogic / 2)
    sense_falls = crossings(time, vector("v(sae)"), vlogic / 2, rising=False)
    if sense_rises.size != cells or sense_falls.size != cells:
        raise ValueError(f"SAE rose {sense_rises.size} and fell {sense_falls.size} times, expected {cells}")

    # EACH READ
    states, outputs, splits, low_nodes = [], [], [], []
    for cell in range(cells):
        left, right = vector(f"v(xc{cell}.vl)"), vector(f"v(xc{cell}.vr)")
        try:
            word_rise, word_fall = pulse(time, vector(f"v(wl{cell})"), vdd / 2, 0.0, time[-1])
        except ValueError as error:
            raise ValueError(f"cell {cell}, word line: {error}")
        sense = sense_rises[(sense_rises > word_rise) & (sense_rises < word_fall)]
        if sense.size != 1:
            raise ValueError(f"cell {cell}: {sense.size} SAE pulses inside its word-line pulse")
        sample = sense_falls[sense_falls > sense[0]][0] + HOLD_SAMPLE
        state = int(latched_bits(time, left, right, word_rise - BEFORE_READ))
        states.append(state)
        outputs.append(level(time, vector("v(q)"), sample))
        split = split_at(time, vector("v(bl)"), vector("v(blb)"), sense[0])
        splits.append(split if state else -split)
        low_nodes.append(low_node_peak(time, left, right, word_rise, word_fall))

    read = (np.array(outputs) > vdd / 2).astype(int)
    figures = {"bits_matched": int(np.sum(read == np.array(states))), "bitline_split_min_v": min(splits),
               "low_node_rise_max_v": max(low_nodes), "ones": int(sum(states))}
    if read.any():
        figures["q_high_min_v"] = lowest_high(outputs, vdd / 2)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Figures of one run of a column-slice deck.")
    parser.add_argument("--cells", type=int, default=8, help="cells on the bitlines (8, or 16 in column_read16)")
    parser.add_argument("--raw", default="column_read.raw", help="the deck's rawfile in its run folder")
    arguments = parser.parse_args()
    plot, vdd, vector = run_plot(arguments.raw, FIRST + arguments.cells * CELL_TIME)

    try:
        figures = read_column(plot["time"], vector, vdd, float(os.environ["SIGNOFF_VLOGIC"]), arguments.cells)
    except ValueError as error:
        raise SystemExit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if "q_high_min_v" not in figures:
        print("# q_high_min_v: no read gave a high Q")


if __name__ == "__main__":
    main()
