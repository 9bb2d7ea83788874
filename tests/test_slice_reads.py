import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


column_read = load("column_read_post")
row_read = load("row_read_post")

VDD = 1.8
EDGE = 1e-9


def steps(time, changes, start=0.0):
    """Piecewise-linear signal that starts at `start` and moves to each (time, level) over EDGE."""
    points, values, level = [0.0], [start], start
    for at, new in sorted(changes):
        points += [at, at + EDGE]
        values += [level, new]
        level = new
    points.append(time[-1] + 1.0)
    values.append(level)
    return np.interp(time, points, values)


def lookup(vectors):
    def vector(name):
        if name not in vectors:
            raise ValueError(f"no vector {name}")
        return vectors[name]
    return vector


# COLUMN READ
# Cell k is triggered at 1 + 5k us, its word line is high from 3 + 5k to 5 + 5k us and SAE from
# 4 + 5k to 5 + 5k us, as in the deck.

def column_waves(states, splits, invert_q=False):
    cells = len(states)
    time = np.arange(0, 1e-6 + 5e-6 * cells, 2e-9)
    vectors = {"v(sae)": steps(time, [(4e-6 + 5e-6 * k, VDD) for k in range(cells)]
                               + [(5e-6 + 5e-6 * k, 0.0) for k in range(cells)])}
    bitline, complement, q = [], [], []
    for k, (state, split) in enumerate(zip(states, splits)):
        start = 1e-6 + 5e-6 * k
        vectors[f"v(wl{k})"] = steps(time, [(start + 2e-6, VDD), (start + 4e-6, 0.0)])
        high, low = (VDD, 0.1) if state else (0.1, VDD)
        vectors[f"v(xc{k}.vl)"] = steps(time, [(start + 0.5e-6, high), (start + 4.5e-6, VDD)], VDD)
        vectors[f"v(xc{k}.vr)"] = steps(time, [(start + 0.5e-6, low), (start + 4.5e-6, VDD)], VDD)
        falling = (complement if state else bitline)
        falling.append((start + 2.5e-6, VDD - split))
        (bitline if state else complement).append((start + 2.5e-6, VDD))
        for line in (bitline, complement):
            line.append((start + 4.5e-6, VDD))
        q.append((start + 3.1e-6, VDD if state != invert_q else 0.0))
    vectors["v(bl)"] = steps(time, bitline, VDD)
    vectors["v(blb)"] = steps(time, complement, VDD)
    vectors["v(q)"] = steps(time, q)
    return time, vectors


STATES = [1, 0, 1, 1, 0, 0, 1, 0]
SPLITS = [1.6, 1.5, 0.9, 1.7, 1.2, 1.4, 1.1, 1.3]


def test_column_read_known_answer():
    time, vectors = column_waves(STATES, SPLITS)
    figures = column_read.read_column(time, lookup(vectors), VDD, VDD)
    assert figures["bits_matched"] == 8
    assert figures["ones"] == 4
    assert figures["bitline_split_min_v"] == pytest.approx(0.9, abs=0.01)
    assert figures["q_high_min_v"] == pytest.approx(VDD, abs=0.01)
    assert figures["low_node_rise_max_v"] == pytest.approx(0.1, abs=0.01)


def test_column_read_finds_the_worst_split_in_either_order():
    time, vectors = column_waves(STATES[::-1], SPLITS[::-1])
    assert column_read.read_column(time, lookup(vectors), VDD, VDD)["bitline_split_min_v"] == pytest.approx(0.9, abs=0.01)


def test_column_read_counts_an_inverted_output_as_a_miss():
    time, vectors = column_waves(STATES, SPLITS, invert_q=True)
    figures = column_read.read_column(time, lookup(vectors), VDD, VDD)
    assert figures["bits_matched"] == 0
    assert "q_high_min_v" in figures


def test_column_read_of_sixteen_cells():
    states = STATES + [1 - state for state in STATES]
    splits = SPLITS[:4] + [0.7] + SPLITS[5:] + SPLITS
    time, vectors = column_waves(states, splits)
    figures = column_read.read_column(time, lookup(vectors), VDD, VDD, cells=16)
    assert figures["bits_matched"] == 16
    assert figures["ones"] == 8
    assert figures["bitline_split_min_v"] == pytest.approx(0.7, abs=0.01)
    with pytest.raises(ValueError):
        column_read.read_column(time, lookup(vectors), VDD, VDD)


def test_column_read_rejects_a_missing_pulse_or_vector():
    time, vectors = column_waves(STATES, SPLITS)
    vectors["v(sae)"] = steps(time, [(4e-6, VDD), (5e-6, 0.0)])
    with pytest.raises(ValueError):
        column_read.read_column(time, lookup(vectors), VDD, VDD)
    time, vectors = column_waves(STATES, SPLITS)
    del vectors["v(xc3.vr)"]
    with pytest.raises(ValueError):
        column_read.read_column(time, lookup(vectors), VDD, VDD)


# ROW READ
# Two generations: triggered at 2 and 9 us, word line high from 4 to 6 and 11 to 13 us.

def row_waves(left, right, overlaps=(0.4e-9, 0.45e-9), wrong_cell=None):
    time = np.arange(0, 14.5e-6, 0.05e-9 * 40)
    fine = np.concatenate([np.arange(t - 5e-9, t + 5e-9, 0.01e-9) for t in (2e-6, 6e-6, 9e-6, 13e-6)])
    time = np.unique(np.concatenate([time, fine]))
    vectors = {"v(wl7)": steps(time, [(4e-6, VDD), (6e-6, 0.0), (11e-6, VDD), (13e-6, 0.0)])}
    trign = [(2e-6, VDD), (6e-6, 0.0), (9e-6, VDD), (13e-6, 0.0)]
    trigp = [(2e-6 + overlaps[0], VDD), (6e-6 + 0.3e-9, 0.0), (9e-6 + overlaps[1], VDD), (13e-6 + 0.25e-9, 0.0)]
    vectors["v(trign7)"] = steps(time, trign)
    vectors["v(trigp7)"] = steps(time, trigp)
    for k in range(8):
        nodes = {"vl": [], "vr": [], "bl": [], "blb": []}
        for generation, (states, start) in enumerate(((left, 2e-6), (right, 9e-6))):
            state = states[k]
            read = state if k != wrong_cell else 1 - state
            nodes["vl"] += [(start + 1e-9, VDD if state else 0.1), (start + 4e-6, VDD)]
            nodes["vr"] += [(start + 1e-9, 0.1 if state else VDD), (start + 4e-6, VDD)]
            nodes["bl" if read else "blb"] += [(start + 2.2e-6, VDD - 0.05)]
            nodes["blb" if read else "bl"] += [(start + 2.2e-6, VDD - 0.5 - 0.1 * k)]
            for line in ("bl", "blb"):
                nodes[line].append((start + 4.5e-6, VDD))
        vectors[f"v(xc{k}.vl)"] = steps(time, nodes["vl"], VDD)
        vectors[f"v(xc{k}.vr)"] = steps(time, nodes["vr"], VDD)
        vectors[f"v(bl{k})"] = steps(time, nodes["bl"], VDD)
        vectors[f"v(blb{k})"] = steps(time, nodes["blb"], VDD)
    return time, vectors


LEFT = [1, 0, 0, 1, 1, 0, 1, 0]
RIGHT = [1, 1, 0, 1, 1, 0, 1, 1]


def test_row_read_known_answer():
    time, vectors = row_waves(LEFT, RIGHT)
    figures = row_read.read_row(time, lookup(vectors), VDD)
    assert figures["bits_matched"] == 16
    assert figures["skew_flagged"] == 2
    assert figures["t_ov_min_ns"] == pytest.approx(0.40, abs=0.01)
    assert figures["t_ov_max_ns"] == pytest.approx(0.45, abs=0.01)
    assert figures["trig_fall_lead_min_ns"] == pytest.approx(0.25, abs=0.01)
    assert figures["bitline_split_min_v"] == pytest.approx(0.45, abs=0.01)


def test_row_read_takes_the_worst_overlap_in_either_order():
    time, vectors = row_waves(LEFT, RIGHT, overlaps=(0.45e-9, 0.4e-9))
    figures = row_read.read_row(time, lookup(vectors), VDD)
    assert figures["t_ov_min_ns"] == pytest.approx(0.40, abs=0.01)
    assert figures["t_ov_max_ns"] == pytest.approx(0.45, abs=0.01)


def test_row_read_sees_a_swapped_trigger_order():
    time, vectors = row_waves(LEFT, RIGHT)
    vectors["v(trign7)"], vectors["v(trigp7)"] = vectors["v(trigp7)"], vectors["v(trign7)"]
    assert row_read.read_row(time, lookup(vectors), VDD)["t_ov_max_ns"] < 0


def test_row_read_counts_a_wrong_bitline_sign():
    time, vectors = row_waves(LEFT, RIGHT, wrong_cell=3)
    figures = row_read.read_row(time, lookup(vectors), VDD)
    assert figures["bits_matched"] == 14
    assert figures["bitline_split_min_v"] < 0


def test_row_read_rejects_a_missing_word_line_pulse_or_vector():
    time, vectors = row_waves(LEFT, RIGHT)
    vectors["v(wl7)"] = steps(time, [(4e-6, VDD), (6e-6, 0.0)])
    with pytest.raises(ValueError):
        row_read.read_row(time, lookup(vectors), VDD)
    time, vectors = row_waves(LEFT, RIGHT)
    del vectors["v(blb5)"]
    with pytest.raises(ValueError):
        row_read.read_row(time, lookup(vectors), VDD)
