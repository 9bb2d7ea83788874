import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from dh_bitcell import (BOUNDARY, DIFF, LI, MET1, NSDM, NWELL, POLY, PSDM, SKEW_Y, TAP, Drawing, emit, new_layout)

# CELL FRAME
# Half a tiling row of the array: VDD on the bottom edge, VSS on the top edge, OUT on the left
# edge at the skew track's height. The SKR copy is placed mirrored, so the same cell serves both.
WIDTH = 7.9
HEIGHT = 6.7
TAP_LEFT = 0.5                   # the top tap keeps clear of the array's n-well on the left edge

# DEVICES
# Gates run along the cell's long side; each device is one finger.
OUTPUT_PMOS = (0.4, 5.4)         # XMP2, w = 5
OUTPUT_NMOS = (3.9, 5.4)         # XMN2, w = 1.5
INPUT_PMOS = (6.2, 7.04)         # XMP1, w = 0.84
INPUT_NMOS = (6.41, 6.83)        # XMN1, w = 0.42
PMOS_BOTTOM = 0.48
NMOS_TOP = 6.22
MID_BAR = (5.53, 5.83)           # poly joining the output gates
IN_BAR = (7.2, 7.5)              # poly joining the input gates
MID_X = 6.62                     # li from the input stage's drains to the output gates
MID_PAD_Y = 3.0
IN_PAD_Y = 3.35

# OUTPUT WIRING
OUT_STRAP = (4.6, 5.3)           # met1 from the PMOS drain row to the NMOS one


def rows(edge, gate_length, upward):
    """y ranges of source, gate and drain of a device with a horizontal gate, the source at edge."""
    sign = 1 if upward else -1
    steps = (edge, edge + sign * 0.29, edge + sign * (0.29 + gate_length), edge + sign * (0.58 + gate_length))
    return tuple(tuple(sorted(steps[index:index + 2])) for index in range(3))


def rails(d):
    # VDD RAIL AND N-WELL TAP
    d.box(MET1, 0, -0.24, WIDTH, 0.24)
    d.box(TAP, 0.18, -0.205, WIDTH - 0.18, 0.205)
    d.box(NSDM, 0, -0.33, WIDTH, 0.33)
    d.box(LI, 0.23, -0.085, WIDTH - 0.23, 0.085)
    for x in [0.4 + 0.5 * k for k in range(int((WIDTH - 0.8) / 0.5) + 1)]:
        d.licon(x, 0)
        d.mcon(x, 0)

    # VSS RAIL AND SUBSTRATE TAP
    d.box(MET1, 0, HEIGHT - 0.24, WIDTH, HEIGHT + 0.24)
    d.box(TAP, TAP_LEFT, HEIGHT - 0.205, WIDTH - 0.18, HEIGHT + 0.205)
    d.box(PSDM, 0, HEIGHT - 0.33, WIDTH, HEIGHT + 0.33)
    d.box(LI, TAP_LEFT + 0.03, HEIGHT - 0.085, WIDTH - 0.23, HEIGHT + 0.085)
    for x in [TAP_LEFT + 0.2 + 0.5 * k for k in range(int((WIDTH - TAP_LEFT - 0.6) / 0.5) + 1)]:
        d.licon(x, HEIGHT)
        d.mcon(x, HEIGHT)


def device(d, x0, x1, source, gate, drain, gate_x0, gate_x1):
    """One finger: diffusion, gate poly to the given x range, source li to its rail, drain li."""
    d.box(DIFF, x0, min(source[0], drain[0]), x1, max(source[1], drain[1]))
    d.box(POLY, gate_x0, gate[0], gate_x1, gate[1])
    source_y, drain_y = sum(source) / 2, sum(drain) / 2
    d.diff_contacts(x0, x1, source_y)
    d.diff_contacts(x0, x1, drain_y)
    rail_y = 0 if source_y < drain_y else HEIGHT
    d.box(LI, x0 + 0.06, min(rail_y, source_y), x1 - 0.06, max(rail_y, source_y))
    return drain_y


def build(d):
    rails(d)

    # PMOS
    source, gate, drain = rows(PMOS_BOTTOM, 0.18, True)
    pmos_out_y = device(d, *OUTPUT_PMOS, source, gate, drain, OUTPUT_PMOS[0] - 0.13, MID_BAR[1])
    source, gate, drain = rows(PMOS_BOTTOM, 0.15, True)
    pmos_mid_y = device(d, *INPUT_PMOS, source, gate, drain, INPUT_PMOS[0] - 0.13, IN_BAR[1])
    pmos_top = pmos_out_y + 0.145
    d.box(NWELL, 0, -0.385, WIDTH, pmos_top + 0.18)
    d.box(PSDM, 0, 0.33, WIDTH, pmos_top + 0.125)

    # NMOS
    source, gate, drain = rows(NMOS_TOP, 0.15, False)
    nmos_out_y = device(d, *OUTPUT_NMOS, source, gate, drain, OUTPUT_NMOS[0] - 0.13, MID_BAR[1])
    nmos_mid_y = device(d, *INPUT_NMOS, source, gate, drain, INPUT_NMOS[0] - 0.13, IN_BAR[1])
    d.box(NSDM, OUTPUT_NMOS[0] - 0.125, drain[0] - 0.125, INPUT_NMOS[1] + 0.125, NMOS_TOP + 0.125)

    # GATE BARS
    d.box(POLY, MID_BAR[0], PMOS_BOTTOM + 0.29, MID_BAR[1], NMOS_TOP - 0.29)
    d.box(POLY, IN_BAR[0], PMOS_BOTTOM + 0.29, IN_BAR[1], NMOS_TOP - 0.29)

    # MID
    d.poly_contact(sum(MID_BAR) / 2, MID_PAD_Y)
    d.box(LI, sum(MID_BAR) / 2, MID_PAD_Y - 0.085, MID_X + 0.085, MID_PAD_Y + 0.085)
    d.box(LI, MID_X - 0.085, pmos_mid_y, MID_X + 0.085, nmos_mid_y)

    # IN
    in_x = sum(IN_BAR) / 2
    d.poly_contact(in_x, IN_PAD_Y)
    d.mcon(in_x, IN_PAD_Y)
    d.box(MET1, in_x, IN_PAD_Y - 0.07, WIDTH, IN_PAD_Y + 0.07)

    # OUT
    for (x0, x1), y in ((OUTPUT_PMOS, pmos_out_y), (OUTPUT_NMOS, nmos_out_y)):
        count = int((x1 - x0 - 0.4) / 0.5) + 1
        pitch = (x1 - x0 - 0.4) / (count - 1)
        for index in range(count):
            d.mcon(x0 + 0.2 + index * pitch, y)
        d.box(MET1, x0 + 0.055, y - 0.145, x1 - 0.055, y + 0.145)
    d.box(MET1, OUT_STRAP[0], pmos_out_y, OUT_STRAP[1], nmos_out_y)
    d.box(MET1, 0, SKEW_Y - 0.07, OUT_STRAP[0], SKEW_Y + 0.07)

    d.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    for text, x, y in (("VDD", 1.0, 0), ("VSS", 1.0, HEIGHT), ("OUT", 0.1, SKEW_Y), ("IN", WIDTH - 0.1, IN_PAD_Y)):
        d.label(MET1, x, y, text)


def make_cell(layout):
    drawing = Drawing()
    build(drawing)
    return emit(layout, "dh_skewdrv", drawing)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dh_skewdrv.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    make_cell(layout)
    layout.write(str(out))
