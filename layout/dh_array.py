import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dh_bitcell import (AXIS, BITLINE_Y, HEIGHT, MET1, MET2, SKEW_Y, TEXT, TRIGN_X, TRIGP_X, VARIANTS, WIDTH, WL_X,
                        make_cell, new_layout)

from dhomark.wiring import COLUMNS, ROW_COUNTS, ROWS, cell_name

# TILING
# The row lines run vertically in the cell, so logical row r is drawn as column r + 1 of the tiling
# and logical column c as its row c + 1; the ring takes tiling rows 0 and 9 and tiling columns 0 and
# rows + 1. Every other column is mirrored in x, so that neighbours share the ground island on their
# common edge.


def variant(column, row, rows=ROWS):
    ring_column = column in (0, rows + 1)
    ring_row = row in (0, COLUMNS + 1)
    if ring_column and ring_row:
        return "corner"
    if ring_row:
        return "ring_row"
    if column == 0:
        return "strap"
    return "ring_column" if ring_column else "core"


def build(rows=ROWS):
    layout = new_layout()
    cells = {name: make_cell(layout, name) for name in VARIANTS}
    top = layout.create_cell(cell_name("dh_array", rows))
    for column in range(rows + 2):
        for row in range(COLUMNS + 2):
            cell = cells[variant(column, row, rows)]
            if column % 2:
                place = db.DTrans(db.DTrans.M90, (column + 1) * WIDTH, row * HEIGHT)
            else:
                place = db.DTrans(column * WIDTH, row * HEIGHT)
            top.insert(db.DCellInstArray(cell.cell_index(), place))

    # PORTS
    def label(layer, x, y, text):
        top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def track(column, x):
        return column * WIDTH + (WIDTH - x if column % 2 else x)

    for row in range(rows):
        column = row + 1
        for name, x in (("TRIGN", TRIGN_X), ("TRIGP", TRIGP_X), ("WL", WL_X)):
            label(MET2, track(column, x), 2.0, f"{name}{row}")
    for bit in range(COLUMNS):
        base = (bit + 1) * HEIGHT
        label(MET1, 0.1, base + BITLINE_Y, f"BL{bit}")
        label(MET1, 0.1, base + HEIGHT - BITLINE_Y, f"BLB{bit}")
    label(MET1, 0.1, HEIGHT + SKEW_Y, "SKL")
    label(MET1, 0.1, 2 * HEIGHT - SKEW_Y, "SKR")
    label(MET1, 0.1, HEIGHT, "VDD")
    label(MET1, 0.1, HEIGHT + AXIS, "VSS")
    return layout


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Tile the bit cell into the array with its dummy ring.")
    parser.add_argument("gds", nargs="?", default="build/gds/dh_array.gds")
    parser.add_argument("--rows", type=int, choices=ROW_COUNTS, default=ROWS, help="logical rows of eight cells")
    arguments = parser.parse_args()
    out = Path(arguments.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    build(arguments.rows).write(str(out))
