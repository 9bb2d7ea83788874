import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark.rawfile import run_plot
from dhomark.readout import crossings, edge_delays, latched_bits, low_node_peak, split_at

CELLS = 8
GENERATIONS = 2            # skew left, then skew right
TSTOP = 14.5e-6
BEFORE_READ = 50e-9        # cell state is taken this long before the word line rises
SENSE_DELAY = 1e-6         # the sequencer's sense step follows the word line by one cycle


def read_row(time, vector, vdd):
    """Figures of the two generations and reads; vector(name) returns a saved vector or raises."""
    # WORD-LINE PULSES AT THE FAR CELL
    word_rises = crossings(time, vector("v(wl7)"), vdd / 2)
    word_falls = crossings(time, vector("v(wl7)"), vdd / 2, rising=False)
    if word_rises.size != GENERATIONS or word_falls.size != GENERATIONS:
        raise ValueError(f"the far word line rose {word_rises.size} and fell {word_falls.size} times, "
                         f"expected {GENERATIONS}")

    # READS
    matched, splits, low_nodes, states = 0, [], [], []
    for word_rise, word_fall in zip(word_rises, word_falls):
        sense = word_rise + SENSE_DELAY
        if sense >= word_fall:
            raise ValueError(f"the word line at {word_rise * 1e6:.3f} us falls before the sense time")
        row = []
        for cell in range(CELLS):
            left, right = vector(f"v(xc{cell}.vl)"), vector(f"v(xc{cell}.vr)")
            state = int(latched_bits(time, left, right, word_rise - BEFORE_READ))
            split = split_at(time, vector(f"v(bl{cell})"), vector(f"v(blb{cell})"), sense)
            matched += int((split > 0) == bool(state))
            splits.append(split if state else -split)
            low_nodes.append(low_node_peak(time, left, right, word_rise, word_fall))
            row.append(state)
        states.append(row)
    states = np.array(states)

    # TRIGGER ORDER AT THE FAR CELL
    trign, trigp = vector("v(trign7)"), vector("v(trigp7)")
    try:
        overlaps = edge_delays(time, trign, trigp, vdd / 2)
        fall_leads = edge_delays(time, trign, trigp, vdd / 2, rising=False)
    except ValueError as error:
        raise ValueError(f"TRIGN and TRIGP at the far cell: {error}")
    if overlaps.size != GENERATIONS:
        raise ValueError(f"{overlaps.size} generations at the far cell, expected {GENERATIONS}")

    return {"bits_matched": matched, "bitline_split_min_v": min(splits), "low_node_rise_max_v": max(low_nodes),
            "t_ov_min_ns": overlaps.min() * 1e9, "t_ov_max_ns": overlaps.max() * 1e9,
            "trig_fall_lead_min_ns": fall_leads.min() * 1e9, "skew_flagged": int(np.sum(states[0] != states[1]))}


def main():
    plot, vdd, vector = run_plot("row_read.raw", TSTOP)

    try:
        figures = read_row(plot["time"], vector, vdd)
    except ValueError as error:
        raise SystemExit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
