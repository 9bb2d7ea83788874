import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from dh_bitcell import (AXIS, BOUNDARY, DIFF, HEIGHT, LI, MET1, MET2, NSDM, NWELL, POLY, PSDM, TAP, Drawing,
                        column_contacts, emit, new_layout, rail_and_tap)

# CELL FRAME
# The set side (SN in, Q out) is drawn below the axis and mirrored above it as the reset side.
# SN and RN arrive at the right edge from dh_colsa; Q and QB leave at the left edge.
WIDTH = 2.75
INPUT_Y = 3.35                   # OUTN of dh_colsa

# DEVICE COLUMNS (set side)
# Gates run vertically through both rows: QB drives XMP2 and XMN1, SN drives XMP1 and XMN2. Each
# poly column narrows from the PMOS length to the NMOS length between the rows.
LEFT = 0.7
FEEDBACK_GATE = (0.99, 1.17)     # QB over the PMOS, XMP2
SET_GATE = (1.45, 1.63)          # SN over the PMOS, XMP1
RIGHT = 1.92
NMOS_LENGTH = 0.15
PMOS_BOTTOM, PMOS_TOP = 0.48, 1.73
NMOS_BOTTOM, NMOS_TOP = 5.0, 6.0
NARROWING_Y = 4.8
EDGE_X = 0.845                   # licon column of the outer regions
MIDDLE_X = 1.31                  # licon column of the PMOS Q region
RIGHT_X = 1.775                  # licon column of the PMOS source and the NMOS source

# GAP ROUTING (set side)
JOG_Y = 2.3                      # li from the PMOS Q region to the NMOS one, and Q to the left edge
FEEDBACK_PAD = (0.45, 4.0)       # off the column, so the Q li can pass beside it
SET_PAD_X = 1.58

# MET2 TRACKS
Q_X = 1.3                        # cross-coupling wires, each from its drains to the other side's pad
QB_X = 1.7
VDD_X = 2.3


def set_half(d):
    """Devices and local wiring of the set side, below the axis."""
    rail_and_tap(d, WIDTH, VDD_X)

    # ROWS
    d.box(DIFF, LEFT, PMOS_BOTTOM, RIGHT, PMOS_TOP)
    d.box(NWELL, 0, -0.385, WIDTH, PMOS_TOP + 0.18)
    d.box(PSDM, 0, 0.33, WIDTH, PMOS_TOP + 0.125)
    d.box(DIFF, LEFT, NMOS_BOTTOM, RIGHT, NMOS_TOP)
    d.box(NSDM, LEFT - 0.125, NMOS_BOTTOM - 0.125, RIGHT + 0.125, NMOS_TOP + 0.125)
    for x0, x1 in (FEEDBACK_GATE, SET_GATE):
        centre = (x0 + x1) / 2
        d.box(POLY, x0, PMOS_BOTTOM - 0.13, x1, NARROWING_Y)
        d.box(POLY, centre - NMOS_LENGTH / 2, NARROWING_Y, centre + NMOS_LENGTH / 2, NMOS_TOP + 0.13)

    # SOURCES
    for x in (EDGE_X, RIGHT_X):
        column_contacts(d, x, PMOS_BOTTOM, PMOS_TOP)
        d.box(LI, x - 0.085, 0, x + 0.085, PMOS_BOTTOM + 0.2)
    column_contacts(d, RIGHT_X, NMOS_BOTTOM, NMOS_TOP)
    d.box(LI, RIGHT_X - 0.085, NMOS_TOP - 0.2, RIGHT_X + 0.085, AXIS)

    # Q DRAINS
    # The NMOS stack ends in Q on the left, under the PMOS source; li crosses over in the gap.
    column_contacts(d, MIDDLE_X, PMOS_BOTTOM, PMOS_TOP)
    column_contacts(d, EDGE_X, NMOS_BOTTOM, NMOS_TOP)
    d.box(LI, MIDDLE_X - 0.085, PMOS_TOP - 0.2, MIDDLE_X + 0.085, JOG_Y + 0.085)
    d.box(LI, EDGE_X - 0.085, JOG_Y - 0.085, MIDDLE_X + 0.085, JOG_Y + 0.085)
    d.box(LI, EDGE_X - 0.085, JOG_Y - 0.085, EDGE_X + 0.085, NMOS_BOTTOM + 0.2)
    d.mcon(EDGE_X, JOG_Y)
    d.box(MET1, 0, JOG_Y - 0.07, QB_X + 0.13, JOG_Y + 0.07)

    # GATE PADS
    pad_x, pad_y = FEEDBACK_PAD
    d.box(POLY, pad_x, pad_y - 0.135, FEEDBACK_GATE[0] + 0.01, pad_y + 0.135)
    d.poly_contact(pad_x, pad_y)
    d.mcon(pad_x, pad_y)
    d.box(MET1, pad_x - 0.145, pad_y - 0.07, QB_X + 0.13, pad_y + 0.07)
    d.poly_contact(SET_PAD_X, INPUT_Y)
    d.mcon(SET_PAD_X, INPUT_Y)
    d.box(MET1, SET_PAD_X, INPUT_Y - 0.07, WIDTH, INPUT_Y + 0.07)


def axis(d):
    """Substrate tap and VSS rail on the axis, and the full-height supply strap."""
    d.box(TAP, LEFT, AXIS - 0.205, RIGHT, AXIS + 0.205)
    d.box(PSDM, LEFT - 0.125, AXIS - 0.33, RIGHT + 0.125, AXIS + 0.33)
    d.diff_contacts(LEFT, RIGHT, AXIS)
    for x in (1.0, 1.6):
        d.mcon(x, AXIS)
    d.box(MET1, 0, AXIS - 0.24, WIDTH, AXIS + 0.24)
    d.box(MET2, VDD_X - 0.07, 0, VDD_X + 0.07, HEIGHT)


def cross_coupling(d):
    """The two wires that cross the axis; the only part that is not mirrored."""
    for wire_x, drain_y, pad_y in ((Q_X, JOG_Y, HEIGHT - FEEDBACK_PAD[1]),
                                   (QB_X, HEIGHT - JOG_Y, FEEDBACK_PAD[1])):
        d.via1(wire_x, drain_y)
        d.via1(wire_x, pad_y)
        d.box(MET2, wire_x - 0.07, min(drain_y, pad_y), wire_x + 0.07, max(drain_y, pad_y))


def make_cell(layout):
    half = Drawing()
    set_half(half)
    drawing = Drawing()
    drawing.shapes = half.shapes + half.mirrored().shapes
    axis(drawing)
    cross_coupling(drawing)
    drawing.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    for text, layer, x, y in (("VDD", MET1, 1.0, 0), ("VSS", MET1, 1.0, AXIS),
                              ("SN", MET1, WIDTH - 0.1, INPUT_Y), ("RN", MET1, WIDTH - 0.1, HEIGHT - INPUT_Y),
                              ("Q", MET1, 0.1, JOG_Y), ("QB", MET1, 0.1, HEIGHT - JOG_Y)):
        drawing.label(layer, x, y, text)
    return emit(layout, "dh_outlatch", drawing)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dh_outlatch.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    make_cell(layout)
    layout.write(str(out))
