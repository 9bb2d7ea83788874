import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from dh_bitcell import (AXIS, BITLINE_Y, BOUNDARY, DIFF, HEIGHT, LI, MET1, MET2, NSDM, NWELL, POLY, PSDM, TAP, Drawing,
                        column_contacts, emit, new_layout, rail_and_tap)

# CELL FRAME
# The OUTN half is drawn below the axis and mirrored above it as the OUTP half. The right edge
# takes the bitlines from dh_blpre, the left edge hands OUTN and OUTP to dh_outlatch.
WIDTH = 5.5

# PMOS ROW (OUTN half)
# Gates run vertically, so every width lies along the cell's height. XMP3, XMP1 and XMP5 share one
# strip that steps from 1 um to 2 um to 0.42 um, each step 0.08 um clear of the short device's gate.
PMOS_BOTTOM = 0.48
RESET_SOURCE = (0.31, 0.6)
RESET_GATE = (0.6, 1.6)          # XMP3, SAE, w = 1, l = 1
LATCH_GATE = (2.0, 2.5)          # XMP1 above, XMN4 below: one poly column on OUTP
CLEAR_GATE = (2.88, 3.88)        # XMP5, SAE, w = 0.42, l = 1
CLEAR_DRAIN = (3.88, 4.17)
OUT_X = 1.86                     # licon column of the OUTN drains, PMOS and NMOS
SOURCE_X = (0.455, 2.64)         # licon columns of the two PMOS sources
SIDE_X = (4.025, 2.64)           # licon columns of SIDEN, PMOS and NMOS

# NMOS ROW (OUTN half)
NMOS_BOTTOM, NMOS_TOP = 4.4, 6.4
NMOS_LEFT = 1.71
INPUT_GATE = (2.78, 3.28)        # XMN1
TAIL_RIGHT = 3.7
BRIDGE_LEFT = 3.38               # the tail regions of both halves meet across the axis here

# TAIL DEVICE ON THE AXIS
TAIL_GATE = (3.9, 4.4)           # XMN3, SAE, w = 0.42 across the axis, l = 0.5
TAIL_SOURCE_RIGHT = 4.72
SUBSTRATE_TAP_RIGHT = 5.13
TAIL_PAD_Y = 6.05

# GAP ROUTING (OUTN half)
SAE_Y = 2.85                     # met1 from both SAE pads to the SAE line
OUTPUT_Y = 3.35                  # OUTN to the left edge
GATE_PAD_Y = 3.85                # latch and input gate pads
SIDE_Y = 3.3                     # li from the PMOS to the NMOS SIDEN region
RESET_PAD_X = 1.1
CLEAR_PAD_X = 3.38
LATCH_PAD_X = sum(LATCH_GATE) / 2
INPUT_PAD_X = sum(INPUT_GATE) / 2

# MET2 TRACKS
OUTP_X = 1.0                     # cross-coupling wires, each from its drains to the other half's gate pad
OUTN_X = 1.4
INPUT_X = 3.25
SPARE_X = 3.65                   # free track beside the input track
SAE_X = 4.15
VDD_X = 4.85

# INPUTS
# Each input runs from its entry at the right edge on its met2 track to the gate pad that it drives.
# BL (INP) drives XMN1 on OUTN's side, below the axis; BLB (INN) its mirror image.
INPUTS = (
    ("INP", BITLINE_Y, GATE_PAD_Y, INPUT_X),
    ("INN", HEIGHT - BITLINE_Y, HEIGHT - GATE_PAD_Y, INPUT_X),
)


def outn_half(d):
    """Devices and local wiring of the OUTN half, below the axis."""
    rail_and_tap(d, WIDTH, VDD_X)

    # PMOS: XMP3, XMP1, XMP5
    latch_top = PMOS_BOTTOM + 2.0
    reset_top = PMOS_BOTTOM + 1.0
    clear_top = PMOS_BOTTOM + 0.42
    d.box(DIFF, RESET_SOURCE[0], PMOS_BOTTOM, RESET_GATE[1] + 0.08, reset_top)
    d.box(DIFF, RESET_GATE[1] + 0.08, PMOS_BOTTOM, CLEAR_GATE[0] - 0.08, latch_top)
    d.box(DIFF, CLEAR_GATE[0] - 0.08, PMOS_BOTTOM, CLEAR_DRAIN[1], clear_top)
    d.box(NWELL, 0, -0.385, WIDTH, latch_top + 0.18)
    d.box(PSDM, 0, 0.33, WIDTH, latch_top + 0.125)
    d.box(POLY, RESET_GATE[0], PMOS_BOTTOM - 0.13, RESET_GATE[1], reset_top + 0.13)
    d.box(POLY, CLEAR_GATE[0], PMOS_BOTTOM - 0.13, CLEAR_GATE[1], clear_top + 0.13)
    d.box(POLY, LATCH_GATE[0], PMOS_BOTTOM - 0.13, LATCH_GATE[1], NMOS_TOP + 0.13)
    for pad_x, top in ((RESET_PAD_X, reset_top), (CLEAR_PAD_X, clear_top)):
        d.box(POLY, pad_x - 0.165, top, pad_x + 0.165, SAE_Y)
        d.poly_contact(pad_x, SAE_Y)
        d.mcon(pad_x, SAE_Y)
    d.box(MET1, RESET_PAD_X - 0.145, SAE_Y - 0.07, SAE_X, SAE_Y + 0.07)
    d.via1(SAE_X, SAE_Y)

    # Both sources reach the rail through li.
    for x, top in zip(SOURCE_X, (reset_top, latch_top)):
        column_contacts(d, x, PMOS_BOTTOM, top)
        d.box(LI, x - 0.085, 0, x + 0.085, top - 0.2)

    # NMOS: XMN4, XMN1, with the tail region reaching the axis
    d.box(DIFF, NMOS_LEFT, NMOS_BOTTOM, TAIL_RIGHT, NMOS_TOP)
    d.box(DIFF, BRIDGE_LEFT, NMOS_TOP, TAIL_RIGHT, AXIS)
    d.box(NSDM, NMOS_LEFT - 0.125, NMOS_BOTTOM - 0.125, TAIL_SOURCE_RIGHT, AXIS)
    d.box(POLY, INPUT_GATE[0], GATE_PAD_Y, INPUT_GATE[1], NMOS_TOP + 0.13)
    for pad_x in (LATCH_PAD_X, INPUT_PAD_X):
        d.poly_contact(pad_x, GATE_PAD_Y)
        d.mcon(pad_x, GATE_PAD_Y)

    # OUTN DRAINS
    # One li column joins the PMOS and NMOS drains and carries OUTN to the left edge.
    bottom, _ = column_contacts(d, OUT_X, PMOS_BOTTOM, latch_top)
    _, top = column_contacts(d, OUT_X, NMOS_BOTTOM, NMOS_TOP)
    d.box(LI, OUT_X - 0.085, bottom, OUT_X + 0.085, top)
    d.mcon(OUT_X, OUTPUT_Y)
    d.box(MET1, 0, OUTPUT_Y - 0.07, OUT_X + 0.145, OUTPUT_Y + 0.07)

    # The gate jog spans both cross-coupling wires, so OUTN and OUTP carry the same met1.
    d.box(MET1, OUTP_X - 0.13, GATE_PAD_Y - 0.07, LATCH_PAD_X + 0.145, GATE_PAD_Y + 0.07)

    # SIDEN
    column_contacts(d, SIDE_X[0], PMOS_BOTTOM, clear_top)
    column_contacts(d, SIDE_X[1], NMOS_BOTTOM, NMOS_TOP)
    d.box(LI, SIDE_X[0] - 0.085, PMOS_BOTTOM + 0.2, SIDE_X[0] + 0.085, SIDE_Y + 0.085)
    d.box(LI, SIDE_X[1] - 0.085, SIDE_Y - 0.085, SIDE_X[0] + 0.085, SIDE_Y + 0.085)
    d.box(LI, SIDE_X[1] - 0.085, SIDE_Y - 0.085, SIDE_X[1] + 0.085, NMOS_BOTTOM + 0.2)

    # TAIL GATE PAD
    d.box(POLY, TAIL_GATE[0], TAIL_PAD_Y, TAIL_GATE[1], AXIS)
    d.poly_contact(SAE_X, TAIL_PAD_Y)
    d.mcon(SAE_X, TAIL_PAD_Y)
    d.via1(SAE_X, TAIL_PAD_Y)


def axis(d):
    """XMN3 across the axis with its butted substrate tap, the VSS rail and the full-height lines."""
    d.box(DIFF, TAIL_RIGHT, AXIS - 0.21, TAIL_SOURCE_RIGHT, AXIS + 0.21)
    d.box(TAP, TAIL_SOURCE_RIGHT, AXIS - 0.21, SUBSTRATE_TAP_RIGHT, AXIS + 0.21)
    d.box(PSDM, TAIL_SOURCE_RIGHT, AXIS - 0.335, SUBSTRATE_TAP_RIGHT + 0.125, AXIS + 0.335)
    source_x = TAIL_GATE[1] + 0.145
    tap_x = (TAIL_SOURCE_RIGHT + SUBSTRATE_TAP_RIGHT) / 2
    d.licon(source_x, AXIS)
    d.licon(tap_x, AXIS)
    d.box(LI, source_x - 0.085, AXIS - 0.165, tap_x + 0.085, AXIS + 0.165)
    d.mcon((source_x + tap_x) / 2, AXIS)
    d.box(MET1, 0, AXIS - 0.24, WIDTH, AXIS + 0.24)
    d.box(MET2, SAE_X - 0.07, 0, SAE_X + 0.07, HEIGHT)
    d.box(MET2, VDD_X - 0.07, 0, VDD_X + 0.07, HEIGHT)


def cross_coupling(d):
    """The two wires that cross the axis; with the inputs, the only part that is not mirrored."""
    for wire_x, drain_y, pad_y in ((OUTN_X, OUTPUT_Y, HEIGHT - GATE_PAD_Y),
                                   (OUTP_X, HEIGHT - OUTPUT_Y, GATE_PAD_Y)):
        d.via1(wire_x, drain_y)
        d.via1(wire_x, pad_y)
        d.box(MET2, wire_x - 0.07, min(drain_y, pad_y), wire_x + 0.07, max(drain_y, pad_y))


def inputs(d):
    for name, entry_y, pad_y, track_x in INPUTS:
        d.box(MET1, track_x, entry_y - 0.07, WIDTH, entry_y + 0.07)
        d.via1(track_x, entry_y)
        d.box(MET2, track_x - 0.07, min(entry_y, pad_y), track_x + 0.07, max(entry_y, pad_y))
        d.via1(track_x, pad_y)
        d.box(MET1, INPUT_PAD_X, pad_y - 0.07, track_x, pad_y + 0.07)
        d.label(MET1, WIDTH - 0.1, entry_y, name)


def make_cell(layout):
    half = Drawing()
    outn_half(half)
    drawing = Drawing()
    drawing.shapes = half.shapes + half.mirrored().shapes
    axis(drawing)
    cross_coupling(drawing)
    inputs(drawing)
    drawing.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    for text, layer, x, y in (("VDD", MET1, 1.0, 0), ("VSS", MET1, 1.0, AXIS), ("SAE", MET2, SAE_X, 5.0),
                              ("OUTN", MET1, 0.1, OUTPUT_Y), ("OUTP", MET1, 0.1, HEIGHT - OUTPUT_Y)):
        drawing.label(layer, x, y, text)
    return emit(layout, "dh_colsa", drawing)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dh_colsa.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    make_cell(layout)
    layout.write(str(out))
