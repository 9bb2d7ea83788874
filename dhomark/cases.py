"""Noisy array cases for the sequencer's logic bench, drawn from the bit model.

Each cell of the bench's array is read N times in each skew state, with the branches' noise
drawn anew in each read. The cells are picked from a drawn population so that every row holds
cells whose reads differ from one generation to the next: a vote read must take their majority,
and a repeated screen must mask a cell whose left and right reads differ in any pair.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from dhomark.model import Parameters, draw_cells, read

READS = 5                  # N of the sequencer's vote read and repeated screen
ROWS = 8
COLUMNS = 8
SEED = 5
POPULATION = 20_000        # cells drawn to pick the noisy ones from
SKEWS = ("none", "left", "right")

# Bit model at tt, 1.8 V, 27 C: mismatch sigma and trip currents as the model's array cases.
SIGMA = 19.6557e-6
TRIP = 25.42e-9
SKEW_TRIP = 2836.98e-9
# Noise of the bench: the rms figure at sf from the architecture's "Step 5: the ID in use". A
# larger noise than at tt makes the noisy cells easier to find and changes nothing in the logic.
NOISE = 2.1e-6

# Columns of one row, before they are shuffled: what each picked cell must show.
KINDS = ("last_not_majority", "first_not_majority", "noisy_vote",
         "last_pair_hidden", "first_pair_hidden", "noisy_screen", "any", "any")


def parameters():
    return Parameters.from_trips(SIGMA, TRIP, TRIP + SKEW_TRIP, TRIP - SKEW_TRIP, NOISE)


def draw_reads(seed=SEED, population=POPULATION):
    """Reads of a drawn population: shape (cells, 3 skews, READS), generation order."""
    rng = np.random.default_rng(seed)
    p = parameters()
    cells = draw_cells(p, population, rng)
    return np.stack([np.stack([read(p, cells, skew, rng) for _ in range(READS)], axis=1)
                     for skew in SKEWS], axis=1), rng


def majority(reads):
    return (reads.sum(axis=-1) * 2 > reads.shape[-1]).astype(np.int8)


def screen(reads):
    """OR over the generation pairs of left XOR right."""
    return np.any(reads[..., 1, :] != reads[..., 2, :], axis=-1).astype(np.int8)


def kinds(reads):
    """Boolean selection of the population for each kind of KINDS."""
    normal = reads[:, 0, :]
    vote = majority(normal)
    pairs = reads[:, 1, :] != reads[:, 2, :]
    noisy_vote = normal.min(axis=1) != normal.max(axis=1)
    noisy_screen = pairs.any(axis=1) & ~pairs.all(axis=1)
    return {
        "last_not_majority": noisy_vote & (normal[:, -1] != vote),
        "first_not_majority": noisy_vote & (normal[:, 0] != vote),
        "noisy_vote": noisy_vote,
        "last_pair_hidden": noisy_screen & ~pairs[:, -1],
        "first_pair_hidden": noisy_screen & ~pairs[:, 0],
        "noisy_screen": noisy_screen,
        "any": np.ones(len(reads), dtype=bool),
    }


def array_cases(seed=SEED, rows=ROWS):
    """Reads of the cells, shape (8 x rows, 3, READS), cell = 8 x row + column."""
    reads, rng = draw_reads(seed)
    selection = kinds(reads)
    used = set()
    picked = []
    for _ in range(rows):
        row = []
        for kind in KINDS:
            free = [i for i in np.flatnonzero(selection[kind]).tolist() if i not in used]
            if not free:
                raise ValueError(f"no cell of kind {kind} left in the population; choose another seed")
            used.add(free[0])
            row.append(free[0])
        picked += [row[c] for c in rng.permutation(COLUMNS)]
    return reads[picked]


def write_cases(path, seed=SEED, rows=ROWS):
    cases = array_cases(seed, rows)
    votes = majority(cases[:, 0, :])
    masks = screen(cases)
    command = f"python3 -m dhomark.cases {path} --seed {seed}" + (f" --rows {rows}" if rows != ROWS else "")
    lines = [
        "// Generated file, do not edit.",
        f"// {command}",
        f"// One line per cell i = 8 x row + column: {READS} reads with no skew, {READS} with the skew",
        f"// left and {READS} with the skew right, each group in generation order, from the bit model at",
        f"// tt, 1.8 V, 27 C with noise of {NOISE * 1e6:.1f} uA rms drawn anew in each read.",
    ]
    for r in range(rows):
        span = slice(COLUMNS * r, COLUMNS * (r + 1))
        lines.append(f"// Row {r}: majority {''.join(map(str, votes[span]))}, "
                     f"screen mask {''.join(map(str, masks[span]))} (column 0 first)")
    lines += [" ".join("".join(str(b) for b in cell[s]) for s in range(3)) for cell in cases]
    Path(path).write_text("\n".join(lines) + "\n")
    return cases


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhomark.cases",
                                     description="Write the noisy array cases of the logic bench.")
    parser.add_argument("output")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--rows", type=int, choices=(8, 16), default=ROWS)
    args = parser.parse_args(arguments)
    write_cases(args.output, args.seed, args.rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
