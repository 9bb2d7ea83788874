import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from dh_bitcell import (AXIS, BITLINE_Y, BOUNDARY, DIFF, HEIGHT, LI, MET1, MET2, NWELL, POLY, PSDM, Drawing, emit,
                        new_layout, rail_and_tap)

# CELL FRAME
# The right edge meets the array's left edge, the left edge meets dh_colsa. The whole cell is one
# n-well, tapped under both VDD rails.
WIDTH = 2.45

# TRACKS
VDD_X = 0.4                # supply strap, met2, rail to rail
STRIP_LEFT = 0.75          # the three devices in one vertical strip across the axis
STRIP_WIDTH = 0.55
GATE_BAR_X = 1.65          # poly bar joining the three gates, and the BLPRE_N line above it
BLPRE_N_X = GATE_BAR_X
BITLINE_X = 2.1            # met2 from the device to the bitline

# DEVICE ROWS (BL half)
# Upward from the source: VDD region, precharge gate, BL region, then the equaliser gate on the axis.
LENGTH = 0.18
EQUALISER_GATE = (AXIS - LENGTH / 2, AXIS + LENGTH / 2)
BL_REGION = (EQUALISER_GATE[0] - 0.29, EQUALISER_GATE[0])
PRECHARGE_GATE = (BL_REGION[0] - LENGTH, BL_REGION[0])
VDD_REGION = (PRECHARGE_GATE[0] - 0.29, PRECHARGE_GATE[0])
GATE_PAD_Y = 5.8           # below the VSS rail, so the pad's met1 stays clear of it
BITLINE_STACK_Y = 6.1


def bl_half(d):
    """Precharge device of BL, its gate's share of the bar and its wiring, below the axis."""
    rail_and_tap(d, WIDTH, VDD_X)
    strip_right = STRIP_LEFT + STRIP_WIDTH
    centre = STRIP_LEFT + STRIP_WIDTH / 2

    # PRECHARGE DEVICE
    d.box(DIFF, STRIP_LEFT, VDD_REGION[0], strip_right, AXIS)
    d.box(PSDM, STRIP_LEFT - 0.125, VDD_REGION[0] - 0.125, strip_right + 0.125, AXIS)
    for gate in (PRECHARGE_GATE, (EQUALISER_GATE[0], AXIS)):
        d.box(POLY, STRIP_LEFT - 0.13, gate[0], GATE_BAR_X + 0.165, gate[1])
    d.box(POLY, GATE_BAR_X - 0.165, GATE_PAD_Y, GATE_BAR_X + 0.165, AXIS)
    d.poly_contact(GATE_BAR_X, GATE_PAD_Y)
    d.mcon(GATE_BAR_X, GATE_PAD_Y)
    d.via1(BLPRE_N_X, GATE_PAD_Y)

    # SOURCE TO THE SUPPLY STRAP
    vdd_y = sum(VDD_REGION) / 2
    d.licon(centre, vdd_y)
    d.box(LI, VDD_X - 0.085, vdd_y - 0.085, centre + 0.165, vdd_y + 0.085)
    d.li_to_met2(VDD_X, vdd_y)

    # DRAIN TO THE BITLINE
    # The drain sits under the VSS rail, so its li runs out to a stack below the rail.
    bl_y = sum(BL_REGION) / 2
    d.licon(centre, bl_y)
    d.box(LI, centre - 0.165, bl_y - 0.085, BITLINE_X + 0.085, bl_y + 0.085)
    d.box(LI, BITLINE_X - 0.085, BITLINE_STACK_Y, BITLINE_X + 0.085, bl_y + 0.085)
    d.li_to_met2(BITLINE_X, BITLINE_STACK_Y)
    d.box(MET2, BITLINE_X - 0.07, BITLINE_Y, BITLINE_X + 0.07, BITLINE_STACK_Y)
    d.via1(BITLINE_X, BITLINE_Y)
    d.box(MET1, 0, BITLINE_Y - 0.07, WIDTH, BITLINE_Y + 0.07)


def shared(d):
    """What lies across the axis: the well, the VSS rail, the strap and the BLPRE_N line."""
    d.box(NWELL, 0, -0.385, WIDTH, HEIGHT + 0.385)
    d.box(MET1, 0, AXIS - 0.24, WIDTH, AXIS + 0.24)
    d.box(MET2, VDD_X - 0.07, 0, VDD_X + 0.07, HEIGHT)
    d.box(MET2, BLPRE_N_X - 0.07, 0, BLPRE_N_X + 0.07, HEIGHT)
    d.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    for text, layer, x, y in (("VDD", MET1, 1.0, 0), ("BL", MET1, WIDTH - 0.1, BITLINE_Y),
                              ("BLB", MET1, WIDTH - 0.1, HEIGHT - BITLINE_Y), ("BLPRE_N", MET2, BLPRE_N_X, 3.0)):
        d.label(layer, x, y, text)


def make_cell(layout):
    half = Drawing()
    bl_half(half)
    drawing = Drawing()
    drawing.shapes = half.shapes + half.mirrored().shapes
    shared(drawing)
    return emit(layout, "dh_blpre", drawing)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dh_blpre.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    make_cell(layout)
    layout.write(str(out))
