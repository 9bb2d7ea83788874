import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dh_bitcell import (AXIS, BITLINE_Y, BOUNDARY, HEIGHT, MET1, MET2, MET3, MET4, SKEW_Y, TEXT, VIA1, VIA2, VIA3,
                        WIDTH, WL_X, Drawing, emit, new_layout)
from slices import frame

from dhomark import wiring
from dhomark.wiring import COLUMNS, ROW_COUNTS, ROWS, cell_name

# FLOORPLAN
# The macro has 8 or 16 logical rows of eight cells (dh_macro, dh_macro128), each a tiling column
# of the array, so only its width grows with the row count. The array's tiling origin is the
# macro's origin. Row r's lines leave the array's bottom edge in tiling column r + 1, so row slice r
# sits under that column: dh_trigdrv abuts the array and dh_wldrv sits below it, both mirrored
# where the array's column is. Bit c's bitlines leave the left edge in tiling row c + 1, where its
# column slice abuts (dh_outlatch, dh_colsa, dh_blpre from the left; dh_blpre meets the bitlines).
# The skew lines' live ends in tiling row 1 on the right edge meet the two skew drivers by
# abutment: SKL's driver on the row's bottom half, SKR's copy mirrored on its top half. Nothing is
# routed: every line that does not abut is a straight strap.
COLUMN_SLICE = ("dh_outlatch", "dh_colsa", "dh_blpre")
ROW_SLICE = ("dh_trigdrv", "dh_wldrv")

# LEAF PORTS (leaf coordinates, um, read from the leaf scripts' labels)
TRIG_X = 6.65          # dh_trigdrv's TRIG on met2 at its bottom edge; dh_wldrv keeps 6.3 to 7.0 clear
WL_EN_X = 1.5          # dh_wldrv's IN on met2, down to its bottom edge
BLPRE_N_X = 1.65       # dh_blpre's BLPRE_N on met2, through its whole height
SAE_X = 4.15           # dh_colsa's SAE on met2, through its whole height
Q_Y = 2.3              # dh_outlatch's Q on met1 at its left edge
SKEW_IN_Y = 3.35       # dh_skewdrv's IN on met1 at its right edge

# STRAPS
# Width of the straight met2 straps: the array's line width for WL and TRIG (TRIG's is 0.13 um from
# the trigger driver's VSS via pad at its bottom edge when as wide as its own pad),
# and 0.3 um for the control and supply straps that run beside the column slices.
WL_STRAP = 0.14
TRIG_STRAP = 0.14
CONTROL_STRAP = 0.3
VSS_STRAP_X = 0.5      # in dh_outlatch's frame, clear of its met2 (first at 1.17 um)
VDD_STRAP_X = 1.0      # in the ring corner cells below the array, clear of their met2 (first at 1.77 um)
VSS_STACK_X = 4.0      # via stack to the array's met4 under the ring corner cells
PLATE_MARGIN = 0.5     # met4 patch overlap into the array's met4


def leaf(layout, gds_folder, name):
    source = db.Layout()
    source.read(str(Path(gds_folder) / f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def place(top, cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def column_x(column, x):
    """A leaf x in tiling column `column`, mirrored where the array's column is."""
    return column * WIDTH + (WIDTH - x if column % 2 else x)


def via_stack(d, x, y, top=MET4):
    """via1 up to met2, and on to met4 if asked; the upper vias offset so none sits on another."""
    d.via1(x, y)
    if top == MET4:
        d.via2(x, y + 0.45)
        d.box(MET2, x - 0.14, y, x + 0.14, y + 0.45)
        d.via3(x, y + 0.9)
        d.box(MET3, x - 0.165, y + 0.45, x + 0.165, y + 0.9)


def build(gds_folder, rows=ROWS):
    layout = new_layout()
    array = cell_name("dh_array", rows)
    array_width = (rows + 2) * WIDTH
    leaves = {name: leaf(layout, gds_folder, name) for name in (array,) + COLUMN_SLICE + ROW_SLICE + ("dh_skewdrv",)}
    frames = {name: frame(cell) for name, cell in leaves.items() if name != array}
    top = layout.create_cell(cell_name("dh_macro", rows))
    place(top, leaves[array], db.DTrans(0, 0))
    d = Drawing()
    labels = []

    # ROW SLICES
    trig_height = frames["dh_trigdrv"].height()
    word_height = frames["dh_wldrv"].height()
    trig_bottom = -trig_height
    bottom = trig_bottom - word_height
    # The pins on the bottom edge reach the macro's edge, past the word-line drivers' n-well.
    edge = bottom + leaves["dh_wldrv"].dbbox().bottom
    for row in range(rows):
        column = row + 1
        for name, y in (("dh_trigdrv", trig_bottom), ("dh_wldrv", bottom)):
            if column % 2:
                place(top, leaves[name], db.DTrans(db.DTrans.M90, (column + 1) * WIDTH, y))
            else:
                place(top, leaves[name], db.DTrans(column * WIDTH, y))
        # WL from the word-line driver over the trigger driver to the array's WL track.
        x = column_x(column, WL_X)
        d.box(MET2, x - WL_STRAP / 2, trig_bottom, x + WL_STRAP / 2, 0)
        # TRIG from the macro's edge over the word-line driver to the trigger driver.
        x = column_x(column, TRIG_X)
        d.box(MET2, x - TRIG_STRAP / 2, edge, x + TRIG_STRAP / 2, trig_bottom)
        labels.append((MET2, x, edge + 0.1, f"TRIG{row}"))
        x = column_x(column, WL_EN_X)
        d.box(MET2, x - 0.13, edge, x + 0.13, bottom + 0.2)
        labels.append((MET2, x, edge + 0.1, f"WL_EN{row}"))

    # COLUMN SLICES
    left = -sum(frames[name].width() for name in COLUMN_SLICE)
    for bit in range(COLUMNS):
        x = left
        y = (bit + 1) * HEIGHT
        for name in COLUMN_SLICE:
            place(top, leaves[name], db.DTrans(x, y))
            x += frames[name].width()
        labels.append((MET1, left + 0.1, y + Q_Y, f"Q{bit}"))
    blpre_left = -frames["dh_blpre"].width()
    colsa_left = blpre_left - frames["dh_colsa"].width()
    column_top = (COLUMNS + 1) * HEIGHT
    for name, x in (("BLPRE_N", blpre_left + BLPRE_N_X), ("SAE", colsa_left + SAE_X)):
        d.box(MET2, x - CONTROL_STRAP / 2, edge, x + CONTROL_STRAP / 2, HEIGHT)
        labels.append((MET2, x, edge + 0.1, name))

    # SKEW DRIVERS
    skew = leaves["dh_skewdrv"]
    skew_height = frames["dh_skewdrv"].height()
    place(top, skew, db.DTrans(array_width, HEIGHT))
    place(top, skew, db.DTrans(db.DTrans.M0, array_width, HEIGHT + 2 * skew_height))
    right = array_width + frames["dh_skewdrv"].width()
    labels.append((MET1, right - 0.1, HEIGHT + SKEW_IN_Y, "SKL_EN"))
    labels.append((MET1, right - 0.1, HEIGHT + 2 * skew_height - SKEW_IN_Y, "SKR_EN"))

    # VSS
    # The column slices' VSS rails (at each slice's middle) join a met2 strap over dh_outlatch's
    # left side, which runs down past the array's corner to the row slices' VSS rail (between
    # dh_trigdrv and dh_wldrv) and on to the macro's bottom edge. A met1 bridge at the first tiling
    # row's axis joins the strap to the array's ground rails, and the row slices' rail reaches the
    # array's met4 plane through a via stack under each ring corner cell.
    vss_x = left + VSS_STRAP_X
    d.box(MET2, vss_x - CONTROL_STRAP / 2, edge, vss_x + CONTROL_STRAP / 2, column_top - HEIGHT / 2 + 0.16)
    for bit in range(COLUMNS):
        d.via1(vss_x, (bit + 1) * HEIGHT + AXIS)
    d.box(MET1, vss_x - 0.15, AXIS - 0.24, 0, AXIS + 0.24)
    d.via1(vss_x, AXIS)
    d.box(MET1, vss_x - 0.15, trig_bottom - 0.24, array_width, trig_bottom + 0.24)
    d.via1(vss_x, trig_bottom)
    for column_left, x in ((0, VSS_STACK_X), (array_width - WIDTH, array_width - VSS_STACK_X)):
        via_stack(d, x, trig_bottom)
        d.box(MET4, column_left + 0.2, trig_bottom - 0.5, column_left + WIDTH - 0.2, PLATE_MARGIN)
    labels.append((MET2, vss_x, edge + 0.1, "VSS"))

    # VDD
    # The word-line drivers' rail on the bottom edge, widened to the macro's edge, reaches the array's
    # bottom rail through a met2 strap under each ring corner cell; every other leaf's VDD rail abuts
    # the array's.
    d.box(MET1, VDD_STRAP_X - 0.2, edge, array_width - VDD_STRAP_X + 0.2, bottom + 0.24)
    for x in (VDD_STRAP_X, array_width - VDD_STRAP_X):
        d.box(MET2, x - CONTROL_STRAP / 2, bottom, x + CONTROL_STRAP / 2, 0)
        d.via1(x, bottom)
        d.via1(x, 0)
    labels.append((MET1, WIDTH + 3.0, bottom, "VDD"))

    d.labels = labels
    straps = emit(layout, f"{top.name}_straps", d)
    place(top, straps, db.DTrans(0, 0))
    # The ports are the macro's own: move the labels up from the strap cell into the top cell.
    for layer in TEXT.values():
        index = layout.layer(*layer)
        for shape in straps.shapes(index).each():
            top.shapes(index).insert(shape)
        straps.shapes(index).clear()

    # FRAME
    # The boundary holds everything drawn, the leaves' rails and wells over their own edges too, so
    # that nothing of the macro lies outside its LEF; the origin is its lower left corner.
    extent = top.dbbox()
    top.shapes(layout.layer(*BOUNDARY)).insert(extent)
    top.transform(db.DTrans(-extent.left, -extent.bottom))

    check_estimates(rows, trig_height, word_height, edge, leaves[array].dbbox_per_layer(layout.layer(*BOUNDARY)))
    return layout


def check_estimates(rows, trig_height, word_height, edge, array_frame):
    """The decks' estimate of the wire outside every leaf is the drawn strap lengths, and each line's
    resistance runs over the drawn array: a bitline across it, a skew line across it twice and up the
    strap in the left ring column between the two ring rows."""
    drawn = {"TRIGGER_DRIVER_HEIGHT": trig_height, "WORD_DRIVER_HEIGHT": word_height,
             "CONTROL_STRAP": HEIGHT - edge, "bitline": array_frame.width(),
             "skew_line": 2 * array_frame.width() + array_frame.height() - 2 * HEIGHT}
    stated = {"TRIGGER_DRIVER_HEIGHT": wiring.TRIGGER_DRIVER_HEIGHT, "WORD_DRIVER_HEIGHT": wiring.WORD_DRIVER_HEIGHT,
              "CONTROL_STRAP": wiring.control_strap().outside_um, "bitline": wiring.bitline(rows).total_um,
              "skew_line": wiring.skew_line(rows).total_um}
    for key, value in drawn.items():
        if abs(value - stated[key]) > 0.005:
            raise SystemExit(f"dhomark/wiring.py states {key} = {stated[key]} um, the macro draws {value:.3f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Assemble the macro from the GDS of the array and the leaves.")
    parser.add_argument("gds_folder", nargs="?", default="build/gds")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--rows", type=int, choices=ROW_COUNTS, default=ROWS, help="logical rows of eight cells")
    arguments = parser.parse_args()
    gds_folder = Path(arguments.gds_folder)
    out = Path(arguments.gds or gds_folder / f"{cell_name('dh_macro', arguments.rows)}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build(gds_folder, arguments.rows).write(str(out))
