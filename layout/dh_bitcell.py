import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)
GRID = 0.005
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), LI: (67, 5)}

# CELL FRAME
# The cell is mirrored about the horizontal line AXIS: the VL half is drawn below it and the VR
# half is its mirror image. Neighbours in x are mirrored about the shared edge.
WIDTH = 7.3
HEIGHT = 13.4
AXIS = HEIGHT / 2

# TRACKS
# The two cross-coupling wires run side by side between two supply straps, so that each sees the
# other on one side and VDD on the other over its whole length.
SKEW_JUMPER_X = 1.9
VDD_X = 3.02               # supply strap, met2, rail to rail; also feeds the branch gates
BITLINE_JUMPER_X = 3.4
WL_X = 3.89
VL_X = 4.85                # cross-coupling wire of VL, met2, from the VL half up into the VR half
VR_X = 5.25                # its twin for VR, from the VR half down into the VL half
FLANKS = (4.45, 5.65)      # supply straps beside the cross-coupling wires
TRIGN_X = 6.45
TRIGP_X = 6.85
BITLINE_Y = 0.65
SKEW_Y = 2.25
PAD_X = 7.02              # poly contacts on the right, 0.235 um clear of the pdiff
SKEW_PAD = (1.285, 5.98)

# DEVICE ROWS (VL half)
PMOS_LEFT, PMOS_RIGHT = 0.7, 6.7
STEM_RIGHT = 1.7
NMOS_LEFT, NMOS_RIGHT = 0.7, 6.7
ROW1_BOTTOM, ROW1_TOP = 4.93, 5.35

# CAPACITOR
CAP_LEFT, CAP_BOTTOM, CAP_SIZE = 0.74, 0.74, 5.0
ISLAND = (7.13, AXIS - 0.4, 7.47, AXIS + 0.4)

# SKEW SOURCE
# A long pfet along the axis in its own n-well, drain SK on the left, source and a butted well
# tap on the right. The source reaches the supply straps that flank the cross-coupling wires
# through pads on both sides of the ground line, so that VL and VR see the same metal.
SKEW_LENGTH = 3.0
SKEW_GATE = (0.99, 0.99 + SKEW_LENGTH)
SKEW_SOURCE = SKEW_GATE[1] + 0.145
SKEW_TAP = (SKEW_GATE[1] + 0.31, SKEW_GATE[1] + 0.72)
SKEW_WELL = (AXIS - 0.45, SKEW_TAP[1] + 0.18)
SKEW_STRAP_PADS = (AXIS - 0.6, AXIS + 0.6)
SKEW_GATE_PADS = (AXIS - 0.54, AXIS + 0.54)
SKEW_GATE_PAD_X = 2.14


class Drawing:
    """Boxes of one cell by layer, in um."""

    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(value / GRID) * GRID for value in (x0, y0, x1, y1))
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def mirrored(self):
        """The same drawing reflected about the cell's axis."""
        other = Drawing()
        other.shapes = [(layer, x0, HEIGHT - y1, x1, HEIGHT - y0) for layer, x0, y0, x1, y1 in self.shapes]
        return other

    # CONTACT STACKS
    def licon(self, x, y):
        self.centred(LICON, x, y, 0.17)

    def mcon(self, x, y):
        self.centred(MCON, x, y, 0.17)
        self.centred(MET1, x, y, 0.29, 0.29)

    def via1(self, x, y):
        self.centred(VIA1, x, y, 0.15)
        self.centred(MET1, x, y, 0.26, 0.32)
        self.centred(MET2, x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.centred(VIA2, x, y, 0.2)
        self.centred(MET2, x, y, 0.28, 0.37)
        self.centred(MET3, x, y, 0.33, 0.33)

    def via3(self, x, y):
        self.centred(VIA3, x, y, 0.2)
        self.centred(MET3, x, y, 0.38, 0.38)
        self.centred(MET4, x, y, 0.33, 0.33)

    def li_to_met2(self, x, y):
        """li pad up to a met2 pad at one point."""
        self.centred(LI, x, y, 0.17, 0.33)
        self.mcon(x, y)
        self.via1(x, y)

    def poly_contact(self, x, y, npc_to=None):
        """Poly pad with one licon and its li, the pad wider in x.

        npc_to stretches the nitride cut to a cell edge, where it merges with the neighbour's.
        """
        self.centred(POLY, x, y, 0.33, 0.27)
        self.licon(x, y)
        self.centred(LI, x, y, 0.17, 0.33)
        x0, x1 = x - 0.185, x + 0.185
        if npc_to is not None:
            x0, x1 = min(x0, npc_to), max(x1, npc_to)
        self.box(NPC, x0, y - 0.185, x1, y + 0.185)

    def diff_contacts(self, x0, x1, y, tall=False):
        """A row of licons along a source or drain region, joined by li.

        The li encloses the end licons by 0.08 along the row, or every licon by 0.08 across it
        when tall is set, which suits regions beside a long gate.
        """
        first, last = x0 + 0.06 + 0.085, x1 - 0.06 - 0.085
        count = int((last - first) / 0.34) + 1
        pitch = round((last - first) / (count - 1) / GRID) * GRID if count > 1 else 0
        for index in range(count):
            self.licon(first + index * pitch, y)
        last = first + (count - 1) * pitch
        if tall:
            self.box(LI, first - 0.085, y - 0.165, last + 0.085, y + 0.165)
        else:
            self.box(LI, first - 0.165, y - 0.085, last + 0.165, y + 0.085)


def region_rows(bottom, regions):
    """y ranges of the source/drain regions and gates of a strip built upward from bottom.

    regions alternates region names and gate lengths: [name, length, name, ...].
    """
    rows, y = {}, bottom
    for index, item in enumerate(regions):
        if index % 2:
            rows[f"gate{index // 2}"] = (y, y + item)
            y += item
        else:
            end = index in (0, len(regions) - 1)
            height = 0.29 if end else 0.28
            rows[item] = (y, y + height)
            y += height
    return rows, y


def vl_half(drawing, variant):
    """Devices and wiring of the VL half, below the axis."""
    d = drawing

    # SUPPLY RAIL AND WELL TAP
    d.box(MET1, 0, -0.24, WIDTH, 0.24)
    d.box(TAP, 0.18, -0.205, WIDTH - 0.18, 0.205)
    d.box(NSDM, 0, -0.33, WIDTH, 0.33)
    d.box(LI, 0.23, -0.085, WIDTH - 0.23, 0.085)
    for x in [0.4 + 0.5 * k for k in range(14)]:
        d.licon(x, 0)
        d.mcon(x, 0)

    # PRECHARGE AND LATCH PMOS
    # Two 6 um fingers of the precharge device; the latch PMOS sits on a 1 um stem above them.
    pmos, top = region_rows(0.48, ["VDD_A", 0.3, "VL_A", 0.3, "VDD_B"])
    d.box(DIFF, PMOS_LEFT, 0.48, PMOS_RIGHT, top)
    stem_gate = (top + 0.1, top + 0.4)
    d.box(DIFF, PMOS_LEFT, top, STEM_RIGHT, stem_gate[1] + 0.29)
    stem_drain = (stem_gate[1], stem_gate[1] + 0.29)
    for name in ("VDD_A", "VL_A", "VDD_B"):
        y0, y1 = pmos[name]
        d.diff_contacts(PMOS_LEFT, PMOS_RIGHT, (y0 + y1) / 2 if name != "VDD_A" else y0 + 0.145, tall=True)
    d.diff_contacts(PMOS_LEFT, STEM_RIGHT, (stem_drain[0] + stem_drain[1]) / 2, tall=True)
    for gate in ("gate0", "gate1"):
        y0, y1 = pmos[gate]
        d.box(POLY, PMOS_LEFT - 0.13, y0, PAD_X, y1)
    d.box(POLY, PAD_X - 0.165, pmos["gate0"][0], PAD_X + 0.165, pmos["gate1"][1])
    trigp_pad = (PAD_X, (pmos["VL_A"][0] + pmos["VL_A"][1]) / 2)
    d.poly_contact(*trigp_pad, npc_to=WIDTH)
    d.box(POLY, 0.15, stem_gate[0], STEM_RIGHT + 0.13, stem_gate[1])

    well_top = stem_drain[1] + 0.18
    d.box(NWELL, 0, -0.385, WIDTH, well_top)
    d.box(PSDM, 0, 0.33, WIDTH, stem_drain[1] + 0.13)

    # VDD_A reaches the rail through li; VDD_B and VL_A through the straps above.
    for x in [0.85 + 0.5 * k for k in range(12)]:
        d.box(LI, x - 0.085, -0.085, x + 0.085, pmos["VDD_A"][0] + 0.145)

    # LATCH AND ISOLATION NMOS
    implant_split = AXIS - 0.5
    d.box(NSDM, 0, well_top + 0.215, WIDTH, implant_split)
    d.box(PSDM, 0, implant_split, SKEW_TAP[0], AXIS)
    d.box(NSDM, SKEW_TAP[0], implant_split, SKEW_TAP[1] + 0.125, AXIS)
    d.box(PSDM, SKEW_TAP[1] + 0.125, implant_split, WIDTH, AXIS)
    nmos_bottom = well_top + 0.34
    nmos, top = region_rows(nmos_bottom, ["VL_C", 0.5, "FL", 0.15, "SL_A"])
    d.box(DIFF, NMOS_LEFT, nmos_bottom, NMOS_RIGHT, top)
    for name in ("VL_C", "FL", "SL_A"):
        y0, y1 = nmos[name]
        d.diff_contacts(NMOS_LEFT, NMOS_RIGHT, (y0 + y1) / 2, tall=name == "VL_C")
    latch_gate, isolation_gate = nmos["gate0"], nmos["gate1"]
    d.box(POLY, 0.15, latch_gate[0], NMOS_RIGHT + 0.13, latch_gate[1])
    d.box(POLY, NMOS_LEFT - 0.13, isolation_gate[0], PAD_X, isolation_gate[1])
    trign_pad = (PAD_X, (isolation_gate[0] + isolation_gate[1]) / 2)
    d.poly_contact(*trign_pad, npc_to=WIDTH)

    # The latch gates of this half (MP1 on the stem, MN1) form one poly piece with a strap, and
    # the cross-coupling wire lands on the latch gate's left end.
    d.box(POLY, 0.15, stem_gate[0], 0.3, latch_gate[1])
    gate_pad = (0.285, (latch_gate[0] + latch_gate[1]) / 2)
    d.licon(*gate_pad)
    d.centred(LI, *gate_pad, 0.17, 0.33)
    d.box(NPC, 0, gate_pad[1] - 0.185, gate_pad[0] + 0.185, gate_pad[1] + 0.185)
    d.mcon(*gate_pad)

    # VL_A and the stem drain are joined by li on the left.
    y0 = (pmos["VL_A"][0] + pmos["VL_A"][1]) / 2
    y1 = (stem_drain[0] + stem_drain[1]) / 2
    d.box(LI, 0.42, y0 - 0.085, 0.59, y1 + 0.085)
    d.box(LI, 0.42, y0 - 0.085, 0.8, y0 + 0.085)
    d.box(LI, 0.42, y1 - 0.085, 0.8, y1 + 0.085)

    # BRANCHES AND SKEW SWITCH
    # One strip: the skew switch (SK, gate SKL, SL) and four branch devices (gate VDD).
    row1 = ROW1_BOTTOM, ROW1_TOP
    names = ["SK", 0.15, "SL1", 0.15, "VSS1", 0.15, "SL2", 0.15, "VSS2", 0.15, "SL3"]
    columns, right = region_rows(NMOS_LEFT, names)
    d.box(DIFF, NMOS_LEFT, row1[0], right, row1[1])
    row1_y = (row1[0] + row1[1]) / 2
    for name in ("SK", "SL1", "VSS1", "SL2", "VSS2", "SL3"):
        x0, x1 = columns[name]
        x = x0 + 0.145 if name == "SK" else (x1 - 0.145 if name == "SL3" else (x0 + x1) / 2)
        d.licon(x, row1_y)
        columns[name] = x
    for index in range(5):
        x0, x1 = columns[f"gate{index}"]
        top = SKEW_PAD[1] if index == 0 else ROW1_TOP + 0.28
        d.box(POLY, x0, row1[0] - 0.13, x1, top)
    bar = (ROW1_TOP + 0.13, ROW1_TOP + 0.28)
    d.box(POLY, columns["gate1"][0], bar[0], VDD_X + 0.15, bar[1])
    d.box(POLY, VDD_X - 0.15, bar[0], VDD_X + 0.15, SKEW_PAD[1] + 0.135)
    skew_pad = SKEW_PAD
    d.poly_contact(*skew_pad)
    d.box(POLY, columns["gate0"][0], skew_pad[1] - 0.135, skew_pad[0], skew_pad[1] + 0.135)
    vdd_pad = (VDD_X, 5.98)
    d.poly_contact(*vdd_pad)

    # SL regions down to SL_A, VSS regions up to the axis line, SK up to the skew device.
    sl_y = (nmos["SL_A"][0] + nmos["SL_A"][1]) / 2
    for name in ("SL1", "SL2", "SL3"):
        x = columns[name]
        d.box(LI, x - 0.085, sl_y - 0.085, x + 0.085, row1_y + 0.165)
    for name in ("VSS1", "VSS2"):
        x = columns[name]
        d.box(LI, x - 0.085, row1_y - 0.165, x + 0.085, AXIS)
        d.mcon(x, AXIS)
    x = columns["SK"]
    d.box(LI, x - 0.085, row1_y - 0.165, x + 0.085, AXIS)

    # ACCESS DEVICE
    access, right = region_rows(3.45, ["BL_D", 0.3, "VL_D"])
    d.box(DIFF, 3.45, row1[0], right, row1[1])
    access_gate = access["gate0"]
    d.box(POLY, access_gate[0], row1[0] - 0.13, access_gate[1], SKEW_PAD[1])
    wl_pad = (WL_X, SKEW_PAD[1])
    d.poly_contact(*wl_pad)
    vl_access = access["VL_D"][1] - 0.145
    bl_access = access["BL_D"][0] + 0.145
    for x in (vl_access, bl_access):
        d.licon(x, row1_y)
        d.centred(LI, x, row1_y, 0.17, 0.33)
        d.mcon(x, row1_y)

    # SUPPLY STRAP LANDINGS
    for x in (VDD_X,) + FLANKS:
        d.li_to_met2(x, (pmos["VDD_B"][0] + pmos["VDD_B"][1]) / 2)
        d.via1(x, 0)
    d.li_to_met2(*vdd_pad)

    # LINES
    d.box(MET1, 0, BITLINE_Y - 0.07, WIDTH, BITLINE_Y + 0.07)
    d.box(MET1, 0, SKEW_Y - 0.07, WIDTH, SKEW_Y + 0.07)
    d.box(MET1, 0, AXIS - 0.24, WIDTH, AXIS)
    for x in (VDD_X,) + FLANKS + (() if variant == "corner" else (WL_X, TRIGN_X, TRIGP_X)):
        d.box(MET2, x - 0.07, 0, x + 0.07, AXIS)

    # GATE CONNECTIONS
    # A ring cell keeps the core's devices, but the lines that pass through it are not its own:
    # its gates are tied low and its access device to VDD, locally or through its own tracks.
    own_tracks = variant in ("core", "ring_column")
    vss_line = AXIS - 0.24
    if own_tracks:
        d.li_to_met2(*wl_pad)
    else:
        d.centred(LI, *wl_pad, 0.17, 0.33)
        d.mcon(*wl_pad)
        d.box(MET1, wl_pad[0] - 0.07, wl_pad[1], wl_pad[0] + 0.07, vss_line)
    d.mcon(*trigp_pad)
    if variant in ("core", "ring_column", "strap"):
        d.via1(TRIGP_X, trigp_pad[1])
        d.box(MET1, TRIGP_X, trigp_pad[1] - 0.145, trigp_pad[0], trigp_pad[1] + 0.145)
    else:
        d.box(MET1, trigp_pad[0] - 0.07, trigp_pad[1], trigp_pad[0] + 0.07, SKEW_Y)
    d.mcon(*trign_pad)
    if own_tracks:
        d.via1(TRIGN_X, trign_pad[1])
        d.box(MET1, TRIGN_X, trign_pad[1] - 0.07, trign_pad[0], trign_pad[1] + 0.07)
    else:
        d.box(MET1, trign_pad[0] - 0.07, trign_pad[1], trign_pad[0] + 0.07, vss_line)
    d.mcon(*skew_pad)
    if variant in ("core", "ring_row", "corner"):
        d.via1(SKEW_JUMPER_X, skew_pad[1])
        d.box(MET1, skew_pad[0], skew_pad[1] - 0.07, SKEW_JUMPER_X, skew_pad[1] + 0.07)
        d.box(MET2, SKEW_JUMPER_X - 0.07, SKEW_Y, SKEW_JUMPER_X + 0.07, skew_pad[1])
        d.via1(SKEW_JUMPER_X, SKEW_Y)
    if variant != "core":
        d.box(MET1, skew_pad[0] - 0.07, skew_pad[1], skew_pad[0] + 0.07, vss_line)

    # BITLINE
    d.via1(BITLINE_JUMPER_X, row1_y)
    d.box(MET1, BITLINE_JUMPER_X, row1_y - 0.07, bl_access, row1_y + 0.07)
    if variant in ("core", "ring_row", "corner"):
        d.box(MET2, BITLINE_JUMPER_X - 0.07, BITLINE_Y, BITLINE_JUMPER_X + 0.07, row1_y)
        d.via1(BITLINE_JUMPER_X, BITLINE_Y)
    else:
        d.box(MET2, BITLINE_JUMPER_X - 0.07, 0, BITLINE_JUMPER_X + 0.07, row1_y)
        d.box(MET2, VDD_X - 0.13, -0.16, BITLINE_JUMPER_X + 0.07, 0.16)
    if variant in ("ring_row", "corner"):
        d.box(MET1, 0.23, 0, 0.37, BITLINE_Y)

    # SL TO THE CAPACITOR
    sl_stack_x = 6.0
    d.li_to_met2(sl_stack_x, sl_y)
    d.via2(sl_stack_x, sl_y)
    cap_top = CAP_BOTTOM + CAP_SIZE
    d.box(MET3, CAP_LEFT - 0.14, CAP_BOTTOM - 0.14, CAP_LEFT + CAP_SIZE + 0.14, cap_top + 0.14)
    d.box(MET3, CAP_LEFT + CAP_SIZE, sl_y - 0.185, sl_stack_x + 0.165, sl_y + 0.185)
    d.box(CAPM, CAP_LEFT, CAP_BOTTOM, CAP_LEFT + CAP_SIZE, cap_top)
    count = int((CAP_SIZE - 0.28 - 0.2) / 0.4) + 1
    offset = (CAP_SIZE - (count - 1) * 0.4) / 2
    for i in range(count):
        for j in range(count):
            d.centred(VIA3, CAP_LEFT + offset + 0.4 * i, CAP_BOTTOM + offset + 0.4 * j, 0.2)

    return dict(pmos=pmos, nmos=nmos, stem_drain=stem_drain, trigp_pad=trigp_pad, trign_pad=trign_pad,
                gate_pad=gate_pad, row1_y=row1_y, vl_access=vl_access, ground_strip_x=columns["VSS1"])


def axis(drawing, vl_half):
    """The skew device along the axis, the substrate tap and the ground island."""
    d = drawing

    # SKEW SOURCE
    d.box(NWELL, 0, SKEW_WELL[0], SKEW_WELL[1], HEIGHT - SKEW_WELL[0])
    d.box(DIFF, NMOS_LEFT, AXIS - 0.21, SKEW_TAP[0], AXIS + 0.21)
    d.box(TAP, SKEW_TAP[0], AXIS - 0.21, SKEW_TAP[1], AXIS + 0.21)
    d.box(POLY, SKEW_GATE[0], AXIS - 0.34, SKEW_GATE[1], AXIS + 0.34)
    d.licon(0.845, AXIS)
    d.centred(LI, 0.845, AXIS, 0.17, 0.33)
    tap_x = (SKEW_TAP[0] + SKEW_TAP[1]) / 2
    d.licon(SKEW_SOURCE, AXIS)
    d.licon(tap_x, AXIS)
    d.box(LI, min(SKEW_SOURCE, FLANKS[0]) - 0.085, AXIS - 0.165, max(tap_x, FLANKS[1]) + 0.085, AXIS + 0.165)
    for x in FLANKS:
        d.box(LI, x - 0.085, SKEW_STRAP_PADS[0] - 0.165, x + 0.085, SKEW_STRAP_PADS[1] + 0.165)
        for y in SKEW_STRAP_PADS:
            d.mcon(x, y)
            d.via1(x, y)

    # The gate is tied to the ground strip of the first branch source through two poly tabs.
    for pad_y in SKEW_GATE_PADS:
        d.box(POLY, SKEW_GATE_PAD_X - 0.165, AXIS - 0.34, SKEW_GATE_PAD_X + 0.165, pad_y)
        d.poly_contact(SKEW_GATE_PAD_X, pad_y)
        d.box(LI, vl_half["ground_strip_x"] - 0.085, pad_y - 0.085, SKEW_GATE_PAD_X, pad_y + 0.085)

    # SUBSTRATE TAP AND GROUND ISLAND
    d.box(TAP, 6.55, AXIS - 0.205, 6.96, AXIS + 0.205)
    d.licon(6.755, AXIS)
    d.centred(LI, 6.755, AXIS, 0.17, 0.33)
    d.mcon(6.755, AXIS)
    d.box(MET3, *ISLAND)
    d.via1(WIDTH, AXIS)
    d.via2(WIDTH, AXIS - 0.2)
    d.via3(WIDTH, AXIS + 0.2)
    d.box(MET4, 0, 0, WIDTH, HEIGHT)


def cross_coupling(drawing, vl_half):
    """The two wires that cross the axis; the only part of the cell that is not mirrored."""
    d = drawing
    vl_a = (vl_half["pmos"]["VL_A"][0] + vl_half["pmos"]["VL_A"][1]) / 2
    vl_c = (vl_half["nmos"]["VL_C"][0] + vl_half["nmos"]["VL_C"][1]) / 2
    gate_y = vl_half["gate_pad"][1]
    access_y = vl_half["row1_y"]
    for wire_x, other_x, drain_ys, jog_y, access_jog_y in (
            (VL_X, VR_X, (vl_a, vl_c), HEIGHT - gate_y, access_y),
            (VR_X, VL_X, (HEIGHT - vl_a, HEIGHT - vl_c), gate_y, HEIGHT - access_y)):
        bottom, top = min(drain_ys + (jog_y,)), max(drain_ys + (jog_y,))
        d.box(MET2, wire_x - 0.07, bottom, wire_x + 0.07, top)
        for y in drain_ys:
            d.li_to_met2(wire_x, y)

        # Both gate jogs span the two wires, so each net runs the same met1 under the other.
        d.via1(wire_x, jog_y)
        d.box(MET1, vl_half["gate_pad"][0], jog_y - 0.07, VR_X + 0.13, jog_y + 0.07)

        # The access device's jog likewise runs under both wires.
        d.via1(wire_x, access_jog_y)
        d.box(MET1, vl_half["vl_access"], access_jog_y - 0.07, VR_X + 0.13, access_jog_y + 0.07)


def port_labels(drawing):
    """Ports and the latch nodes, labelled on metal in the cell."""
    d = drawing
    for text, layer, x, y in (
            ("VDD", MET1, 2.0, 0), ("VSS", MET1, 4.0, AXIS), ("BL", MET1, 2.5, BITLINE_Y),
            ("BLB", MET1, 2.5, HEIGHT - BITLINE_Y), ("SKL", MET1, 3.0, SKEW_Y), ("SKR", MET1, 3.0, HEIGHT - SKEW_Y),
            ("WL", MET2, WL_X, 2.0), ("TRIGN", MET2, TRIGN_X, 2.0), ("TRIGP", MET2, TRIGP_X, 3.0),
            ("SL", MET3, 3.0, 3.0), ("SR", MET3, 3.0, HEIGHT - 3.0), ("VL", MET2, VL_X, 2.0),
            ("VR", MET2, VR_X, HEIGHT - 2.0)):
        d.label(layer, x, y, text)


def track_ties(drawing, variant):
    """Tracks of a ring column cell: tied low, or joining the skew lines of the core rows."""
    d = drawing
    if variant == "ring_column":
        for x in (WL_X, TRIGN_X, TRIGP_X):
            d.via1(x, AXIS)
    elif variant == "strap":
        d.via1(TRIGP_X, AXIS)
        d.via1(WL_X, SKEW_Y)
        d.via1(TRIGN_X, HEIGHT - SKEW_Y)


VARIANTS = {
    "core": "dh_bitcell",
    "ring_row": "dh_ring_row",            # the row lines pass, the bitline and skew tracks are its own
    "ring_column": "dh_ring_column",      # the bitline and skew lines pass, the row tracks are tied low
    "strap": "dh_ring_strap",             # as ring_column, with two tracks joining SKL and SKR
    "corner": "dh_ring_corner",           # nothing passes
}


def make_cell(layout, variant="core"):
    """Draw one variant of the cell into layout and return it."""
    half = Drawing()
    found = vl_half(half, variant)
    drawing = Drawing()
    drawing.shapes = half.shapes + half.mirrored().shapes
    axis(drawing, found)
    cross_coupling(drawing, found)
    track_ties(drawing, variant)
    if variant == "core":
        port_labels(drawing)
    drawing.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return emit(layout, VARIANTS[variant], drawing)


def emit(layout, name, drawing):
    """A new cell of layout holding the drawing, each layer's boxes merged."""
    cell = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in drawing.shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    for layer in {shape[0] for shape in drawing.shapes}:
        index = layout.layer(*layer)
        region = db.Region(cell.shapes(index))
        region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    for layer, x, y, text in drawing.labels:
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))
    return cell


def column_contacts(d, x, y0, y1):
    """A column of licons along a source or drain region, joined by li."""
    first, last = y0 + 0.145, y1 - 0.145
    count = int((last - first) / 0.34) + 1
    pitch = round((last - first) / (count - 1) / 0.005) * 0.005 if count > 1 else 0
    for index in range(count):
        d.licon(x, first + index * pitch)
    last = first + (count - 1) * pitch
    d.box(LI, x - 0.085, first - 0.165, x + 0.085, last + 0.165)
    return first - 0.165, last + 0.165


def rail_and_tap(d, width, via_x):
    """The VDD rail along a column-slice leaf's bottom edge, with its n-tap and a via1 up to met2."""
    d.box(MET1, 0, -0.24, width, 0.24)
    d.box(TAP, 0.18, -0.205, width - 0.18, 0.205)
    d.box(NSDM, 0, -0.33, width, 0.33)
    d.box(LI, 0.23, -0.085, width - 0.23, 0.085)
    for x in [0.4 + 0.5 * k for k in range(int((width - 0.8) / 0.5) + 1)]:
        d.licon(x, 0)
        d.mcon(x, 0)
    d.via1(via_x, 0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dh_bitcell.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    make_cell(layout)
    layout.write(str(out))
