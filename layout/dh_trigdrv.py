import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from dh_bitcell import (BOUNDARY, DIFF, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1,
                        WIDTH, Drawing, emit, new_layout)

POLY_RESISTOR = (66, 13)
RESISTOR_IMPLANT = (86, 20)

# CONTACT ROWS
# Licons and mcons share one pitch along a source or drain, so the mcons sit on the licons.
PITCH = 0.36
CLEAR = 0.48               # diffusion edge to a rail on the cell edge, clear of its tap and implant
END = 0.29                 # outer source or drain, one licon clear of the gate
INNER = 0.28               # shared source or drain between two gates
HEAD = 2.08                # res_high_po contact head beyond the body, licon 2.0 long


def edge_rail(d, y, supply, inward=1):
    """Supply rail centred on a cell edge, drawn as the array draws its own, so abutting copies coincide.

    The n-well of a VDD rail reaches 0.46 into the cell (inward is +1 for a bottom edge, -1 for a top
    edge), so that it is wide enough where no pmos continues it.
    """
    tap_implant = NSDM if supply == "VDD" else PSDM
    d.box(MET1, 0, y - 0.24, WIDTH, y + 0.24)
    d.box(TAP, 0.18, y - 0.205, WIDTH - 0.18, y + 0.205)
    d.box(tap_implant, 0, y - 0.33, WIDTH, y + 0.33)
    d.box(LI, 0.23, y - 0.085, WIDTH - 0.23, y + 0.085)
    if supply == "VDD":
        d.box(NWELL, 0, y - 0.385 * inward, WIDTH, y + 0.46 * inward)
    for x in [0.4 + 0.5 * k for k in range(14)]:
        d.licon(x, y)
        d.mcon(x, y)


def contact_rows(width):
    """y offsets of the licons along a source or drain of the given width."""
    first, last = 0.145, width - 0.145
    if last - first < PITCH:
        return [round(width / 2 / 0.005) * 0.005]
    count = int((last - first) / PITCH + 1e-6) + 1
    step = (last - first) / (count - 1)
    return [round((first + index * step) / 0.005) * 0.005 for index in range(count)]


def mos(d, x, y, width, length, fingers=1, right=END, metal=None, poly=(0.13, 0.13)):
    """Gates of one diffusion strip, with their width along y, from its lower left corner (x, y).

    Returns the licon x of every source and drain region and the x span of every gate. right widens
    the last region, so that its licons line up with another device's. metal lists the regions that
    get mcons and a met1 strip; poly is the gate extension below and above the diffusion.
    """
    regions, gates, left = [], [], x
    for index in range(fingers + 1):
        size = END if index == 0 else (right if index == fingers else INNER)
        if index == 0:
            regions.append(left + 0.145)
        elif index == fingers:
            regions.append(left + size - 0.145)
        else:
            regions.append(left + size / 2)
        left += size
        if index < fingers:
            gates.append((left, left + length))
            left += length
    d.box(DIFF, x, y, left, y + width)
    rows = [y + offset for offset in contact_rows(width)]
    for index, xc in enumerate(regions):
        for yc in rows:
            d.licon(xc, yc)
        d.box(LI, xc - 0.085, min(rows) - 0.17, xc + 0.085, max(rows) + 0.17)
        if metal is None or index in metal:
            for yc in rows:
                d.centred(MCON, xc, yc, 0.17)
            if len(rows) == 1:
                d.centred(MET1, xc, rows[0], 0.29)
            else:
                d.box(MET1, xc - 0.115, min(rows) - 0.145, xc + 0.115, max(rows) + 0.145)
    for x0, x1 in gates:
        d.box(POLY, x0, y - poly[0], x1, y + width + poly[1])
    return regions, gates, left


def resistor(d, x, y, length):
    """res_high_po, 0.35 wide, its body along y from y to y + length between the licon edges."""
    x0, x1 = x - 0.175, x + 0.175
    d.box(POLY, x0, y - HEAD, x1, y + length + HEAD)
    d.box(POLY_RESISTOR, x0, y, x1, y + length)
    d.box(LICON, x - 0.095, y - 2.0, x + 0.095, y)
    d.box(LICON, x - 0.095, y + length, x + 0.095, y + length + 2.0)
    heads = [(y - HEAD, y), (y + length, y + length + HEAD)]
    for y0, y1 in heads:
        d.box(LI, x0, y0, x1, y1)
    return heads


def gate_pad(d, x, y, metal=True):
    """Poly contact with its li wide in x, so it sits in a 0.7 um gap between two diffusions."""
    d.centred(POLY, x, y, 0.33, 0.27)
    d.licon(x, y)
    d.centred(LI, x, y, 0.33, 0.17)
    d.centred(NPC, x, y, 0.37, 0.37)
    if metal:
        d.mcon(x, y)


def via1_wide(d, x, y):
    """via1 with its pads wide in x, for a gate pad just under a rail."""
    d.centred(VIA1, x, y, 0.15)
    d.centred(MET1, x, y, 0.32, 0.26)
    d.centred(MET2, x, y, 0.32, 0.26)


def stack(d, x, y, top=MET3):
    """Via stack from met1 up to met2 or met3 at one point."""
    d.via1(x, y)
    if top == MET3:
        d.via2(x, y)


def inner_rail(d, y, supply):
    """Supply rail across the rows beside the resistors, with its tap clear of them."""
    d.box(MET1, ROW_METAL, y - 0.24, WIDTH, y + 0.24)
    d.box(TAP, ROW_TAP, y - 0.205, WIDTH - 0.18, y + 0.205)
    d.box(NSDM if supply == "VDD" else PSDM, ROW_IMPLANT, y - 0.33, WIDTH, y + 0.33)
    d.box(LI, ROW_TAP + 0.05, y - 0.085, WIDTH - 0.23, y + 0.085)
    for x in [2.4 + 0.5 * k for k in range(10)]:
        d.licon(x, y)
        d.mcon(x, y)


def write(drawing, name, out, height):
    layout = new_layout()
    drawing.box(BOUNDARY, 0, 0, WIDTH, height)
    emit(layout, name, drawing)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


# FLOORPLAN
# From the bottom edge: the delay capacitors and two rows of small inverters beside the resistors,
# then the pmos of the four large pre-drivers. Their nmos stand on the split VSS rail in the row of
# the output nmos, and the output pmos sits under the array's VDD rail. Nothing on met2 enters the
# WL strap's lane, so signals cross it on met1 or met3. The inverter of XMNk and XMPk is sk.
ROW_METAL, ROW_IMPLANT, ROW_WELL, ROW_TAP = 1.77, 1.8, 1.92, 2.1
GAP = 0.7
VDD_LOW = 5.66             # VDD rail between the capacitor row and the second row
VSS_MID = 13.32
VDD_HIGH = 20.98
PRE_TOP = VDD_HIGH + CLEAR + 10.0      # top of the pre-driver pmos, under the split rail
SPLIT_RAIL = (PRE_TOP + 0.62, PRE_TOP + 0.92)
PRE_PAD = PRE_TOP + 0.33            # poly contacts 0.235 clear of the pdiff
SPLIT_TAP = PRE_TOP + 0.74
NMOS_BOTTOM = PRE_TOP + 1.18
NMOS_TOP = NMOS_BOTTOM + 12.0
BARS = (NMOS_TOP + 0.63, NMOS_TOP + 0.9)
BAR_PAD = NMOS_TOP + 0.765
PMOS_BOTTOM = NMOS_TOP + 1.55
HEIGHT = PMOS_BOTTOM + 15.0 + CLEAR

# RESISTORS
# Three sections side by side and alike, driven at their top heads and loaded at their bottom
# heads beside the capacitors. XRD2 faces its mirror image across the cell edge.
RESISTORS = {"XRD2": (0.28, 20.0), "XRD1": (0.84, 20.0), "XRDN": (1.40, 20.5)}
BODY_BOTTOM = 3.8

# TRACKS
TRIG_X = 6.65
TRIGN_X, TRIGP_X = 6.45, 6.85
VDD_STRAPS = (3.3, 3.02)   # lower rails, then up to the array's rail where the array has its own strap
VSS_STRAP = 7.05
EARLY1_LANE, LATE1_LANE = 1.70, 2.05
RAMP1_LANE = 0.56


def extend(d, x, y0, y1, half=0.115):
    d.box(MET1, x - half, y0, x + half, y1)


def column(d, x, lower, upper):
    """An inverter or capacitor column: two devices, one above the other, on one gate line.

    lower and upper are (y, width, length, fingers). Returns the regions of both devices and the
    gates of both. The device with the shorter gate gets a wider last region, so that the drains
    of the two line up.
    """
    longest = max(lower[2], upper[2])
    found = []
    for y, width, length, fingers in (lower, upper):
        regions, gates, _ = mos(d, x, y, width, length, fingers, right=END + longest - length)
        found.append((regions, gates))
    for x0, _ in found[0][1]:
        d.box(POLY, x0, lower[0] + lower[1], x0 + min(lower[2], upper[2]), upper[0])
    return found[0][0], found[1][0], found[0][1], found[1][1]


def build(out):
    d = Drawing()

    # SUPPLY RAILS
    edge_rail(d, 0, "VSS")
    edge_rail(d, HEIGHT, "VDD", inward=-1)
    inner_rail(d, VDD_LOW, "VDD")
    inner_rail(d, VSS_MID, "VSS")
    inner_rail(d, VDD_HIGH, "VDD")
    d.box(MET1, 0, SPLIT_RAIL[0], WIDTH, SPLIT_RAIL[1])

    # The split rail has its substrate tap only under the output nmos, left of the gate lines.
    d.box(TAP, 0.35, SPLIT_TAP - 0.15, 1.65, SPLIT_TAP + 0.15)
    d.box(LI, 0.435, SPLIT_TAP - 0.085, 1.565, SPLIT_TAP + 0.085)
    for x in (0.6, 1.0, 1.4):
        d.licon(x, SPLIT_TAP)
        d.centred(MCON, x, SPLIT_TAP, 0.17)

    # SUPPLY STRAPS
    d.via1(VDD_STRAPS[0], VDD_LOW)
    d.via1(VDD_STRAPS[0], VDD_HIGH)
    d.box(MET2, VDD_STRAPS[1] - 0.07, VDD_HIGH - 0.16, VDD_STRAPS[0] + 0.13, VDD_HIGH + 0.16)
    d.via1(VDD_STRAPS[1], HEIGHT)
    d.box(MET2, VDD_STRAPS[0] - 0.07, VDD_LOW, VDD_STRAPS[0] + 0.07, VDD_HIGH)
    d.box(MET2, VDD_STRAPS[1] - 0.07, VDD_HIGH, VDD_STRAPS[1] + 0.07, HEIGHT)
    for y in (0, VSS_MID, SPLIT_TAP):
        d.via1(VSS_STRAP, y)
    d.box(MET2, VSS_STRAP - 0.07, 0, VSS_STRAP + 0.07, SPLIT_TAP)

    # RESISTORS
    heads = {}
    for name, (x, length) in RESISTORS.items():
        heads[name] = resistor(d, x, BODY_BOTTOM, length)
    top = BODY_BOTTOM + max(length for _, length in RESISTORS.values()) + HEAD
    right = max(x for x, _ in RESISTORS.values()) + 0.175
    d.box(RESISTOR_IMPLANT, 0, BODY_BOTTOM - HEAD - 0.2, right + 0.2, top + 0.2)
    d.box(NPC, 0, BODY_BOTTOM - HEAD - 0.095, right + 0.095, top + 0.095)
    d.box(PSDM, 0, 0.33, ROW_IMPLANT, top + 0.3)

    def head_stack(name, y, top_layer=MET3):
        x = RESISTORS[name][0]
        d.mcon(x, y)
        stack(d, x, y, top_layer)

    # CAPACITOR ROW
    # Each delay capacitor is an nmos under a pmos on one gate line, fed by met3 from a bottom
    # head. ERAMP takes XMCN2 and XMCP2, RAMP and RAMP1 a shared strip of XMCN3 and XMCN1 under
    # XMCP3 and XMCP1.
    n_y, p_y = CLEAR, VDD_LOW - CLEAR
    mc2_n, mc2_p, mc2_gate, _ = column(d, 2.12, (n_y, 2.0, 1.0, 1), (p_y - 2.0, 2.0, 1.0, 1))
    strip_n, strip_p, strip_gates, _ = column(d, 3.97, (n_y, 1.0, 1.0, 2), (p_y - 1.0, 1.0, 1.0, 2))
    for x in mc2_n + strip_n:
        extend(d, x, 0, n_y + 0.3)
    for x in mc2_p + strip_p:
        extend(d, x, p_y - 0.3, VDD_LOW)
    eramp_pad = ((mc2_gate[0][0] + mc2_gate[0][1]) / 2, 2.83)
    ramp_pad = ((strip_gates[0][0] + strip_gates[0][1]) / 2, 2.0)
    ramp1_pad = ((strip_gates[1][0] + strip_gates[1][1]) / 2, 3.55)
    for pad in (eramp_pad, ramp_pad, ramp1_pad):
        gate_pad(d, *pad)
        stack(d, *pad)
    eramp_lane = 4.35
    head_stack("XRDN", eramp_pad[1])
    d.box(MET3, RESISTORS["XRDN"][0], eramp_pad[1] - 0.165, eramp_lane, eramp_pad[1] + 0.165)
    d.via2(eramp_lane, eramp_pad[1])
    # XRD2's head lies next to its mirror image, so RAMP steps up to met3 inside the cell.
    head_stack("XRD2", ramp_pad[1], MET2)
    d.box(MET2, RESISTORS["XRD2"][0] - 0.13, ramp_pad[1] - 0.16, RAMP1_LANE + 0.14, ramp_pad[1] + 0.16)
    d.via2(RAMP1_LANE, ramp_pad[1])
    d.box(MET3, RAMP1_LANE, ramp_pad[1] - 0.165, ramp_pad[0], ramp_pad[1] + 0.165)
    head_stack("XRD1", ramp1_pad[1])
    d.box(MET3, RESISTORS["XRD1"][0], ramp1_pad[1] - 0.165, ramp1_pad[0], ramp1_pad[1] + 0.165)

    # RAMP1 climbs between the first two sections to the top head of XRD2.
    ramp1_top = heads["XRD2"][1][0] + 0.15
    d.box(MET2, RAMP1_LANE - 0.07, ramp1_pad[1] - 0.185, RESISTORS["XRD1"][0], ramp1_pad[1] + 0.185)
    d.box(MET2, RAMP1_LANE - 0.07, ramp1_pad[1] - 0.07, RAMP1_LANE + 0.07, ramp1_top + 0.07)
    d.box(MET2, RESISTORS["XRD2"][0], ramp1_top - 0.16, RAMP1_LANE + 0.07, ramp1_top + 0.16)
    head_stack("XRD2", ramp1_top, MET2)

    # SECOND ROW
    # s3 and s2 are mirrored, so that s2 drives s3 through a short jumper. The gate pad of s2
    # reaches past the WL lane to the ERAMP track.
    p_y, n_y = VDD_LOW + CLEAR, VSS_MID - CLEAR
    pad_y = p_y + 4.0 + GAP / 2
    s3_p, s3_n, s3_gate, _ = column(d, 2.3, (p_y, 2.0, 0.15, 1), (n_y - 1.0, 1.0, 0.15, 1))
    s2_p, s2_n, s2_gate, _ = column(d, 3.3, (p_y, 1.2, 0.18, 1), (n_y - 0.5, 0.5, 0.15, 1))
    s7_p, s7_n, _, _ = column(d, 4.75, (p_y, 2.4, 0.18, 1), (n_y - 1.0, 1.0, 0.15, 1))
    s8_p, s8_n, _, _ = column(d, 5.78, (p_y, 4.0, 0.15, 1), (n_y - 2.0, 2.0, 0.15, 1))
    for p, n, width_p, width_n, drain in ((s3_p, s3_n, 2.0, 1.0, 0), (s2_p, s2_n, 1.2, 0.5, 0),
                                          (s7_p, s7_n, 2.4, 1.0, 1), (s8_p, s8_n, 4.0, 2.0, 1)):
        supply = 1 - drain
        extend(d, p[supply], VDD_LOW, p_y + 0.3)
        extend(d, n[supply], n_y - 0.3, VSS_MID)
        extend(d, p[drain], p_y + width_p - 0.3, n_y - width_n + 0.3)
    s3_pad = (s3_p[1], pad_y)
    gate_pad(d, *s3_pad)
    d.box(POLY, s3_gate[0][0], pad_y - 0.085, s3_pad[0], pad_y + 0.085)
    d.box(MET1, s3_pad[0], pad_y - 0.1, s2_p[0], pad_y + 0.1)
    s2_pad = (eramp_lane, pad_y)
    gate_pad(d, *s2_pad)
    d.box(POLY, s2_gate[0][0], pad_y - 0.085, s2_pad[0], pad_y + 0.085)
    d.via1(*s2_pad)
    d.box(MET2, eramp_lane - 0.07, eramp_pad[1], eramp_lane + 0.07, pad_y)
    s7_pad = (s7_p[0], pad_y)
    gate_pad(d, *s7_pad)
    d.box(NPC, s2_pad[0], pad_y - 0.185, s7_pad[0], pad_y + 0.185)
    d.via1(*s7_pad)
    d.box(MET2, ramp_pad[0] - 0.07, ramp_pad[1], ramp_pad[0] + 0.07, pad_y + 0.07)
    d.box(MET2, ramp_pad[0] - 0.07, pad_y - 0.07, s7_pad[0], pad_y + 0.07)
    s8_pad = (s8_p[0], pad_y)
    gate_pad(d, *s8_pad)
    d.box(MET1, s7_p[1], pad_y - 0.1, s8_pad[0], pad_y + 0.1)
    early3_y = late3_y = n_y - 0.34
    d.via1(s3_n[0], early3_y)
    stack(d, s8_n[1], late3_y)
    late3_lane = 4.475
    d.box(MET3, late3_lane, late3_y - 0.165, s8_n[1], late3_y + 0.165)
    d.via2(late3_lane, late3_y)

    # FIRST ROW
    # s1 and s6 share one TRIG pad through a poly bar. Their outputs climb to the top heads.
    n_y, p_y = VSS_MID + CLEAR, VDD_HIGH - CLEAR
    pad_y = n_y + 2.0 + GAP / 2
    s6_n, s6_p, s6_gate, _ = column(d, 4.75, (n_y, 2.0, 0.15, 1), (p_y - 4.0, 4.0, 0.15, 1))
    s1_n, s1_p, _, _ = column(d, 5.75, (n_y, 1.0, 0.15, 1), (p_y - 2.0, 2.0, 0.15, 1))
    for n, p, width_n, width_p in ((s6_n, s6_p, 2.0, 4.0), (s1_n, s1_p, 1.0, 2.0)):
        extend(d, n[0], VSS_MID, n_y + 0.3)
        extend(d, p[0], p_y - 0.3, VDD_HIGH)
        extend(d, n[1], n_y + width_n - 0.3, p_y - width_p + 0.3)
    s1_pad = (s1_n[0], pad_y)
    gate_pad(d, *s1_pad)
    stack(d, *s1_pad)
    d.box(POLY, s6_gate[0][0], pad_y - 0.085, s1_pad[0], pad_y + 0.085)
    early1 = (s1_n[1], p_y - 2.9)
    late1 = (s6_n[1], p_y - 1.5)
    stack(d, *early1)
    stack(d, *late1)
    for source, lane in ((early1, EARLY1_LANE), (late1, LATE1_LANE)):
        d.box(MET3, lane, source[1] - 0.165, source[0], source[1] + 0.165)
        d.via2(lane, source[1])
    early1_head, late1_head = 25.6, 24.7
    d.box(MET2, EARLY1_LANE - 0.07, early1[1], EARLY1_LANE + 0.07, early1_head + 0.07)
    d.box(MET2, RESISTORS["XRDN"][0] - 0.13, early1_head - 0.16, EARLY1_LANE + 0.07, early1_head + 0.16)
    head_stack("XRDN", early1_head, MET2)
    d.box(MET2, LATE1_LANE - 0.07, late1[1], LATE1_LANE + 0.07, late1_head)
    d.via2(LATE1_LANE, late1_head)
    d.box(MET3, RESISTORS["XRD1"][0], late1_head - 0.165, LATE1_LANE, late1_head + 0.165)
    head_stack("XRD1", late1_head)

    # TRIG
    d.box(MET2, TRIG_X - 0.07, 0, TRIG_X + 0.07, 0.9)
    d.via2(TRIG_X, 0.9)
    d.box(MET3, TRIG_X - 0.165, 0.735, 7.15, 1.065)
    d.box(MET3, 6.85, 0.735, 7.15, pad_y + 0.165)
    d.box(MET3, s1_pad[0], pad_y - 0.165, 7.15, pad_y + 0.165)

    # PRE-DRIVERS
    # Each pmos hangs under the split VSS rail and its nmos stands on it, so the gate line crosses
    # the rail. The drains meet in li under the rail, the two large ones also over met2.
    p_y = PRE_TOP
    s4 = column(d, 2.3, (p_y - 5.0, 5.0, 0.18, 1), (NMOS_BOTTOM, 2.0, 0.15, 1))
    s5 = column(d, 3.33, (p_y - 8.0, 8.0, 0.15, 1), (NMOS_BOTTOM, 5.0, 0.15, 1))
    s9 = column(d, 4.33, (p_y - 10.0, 10.0, 0.18, 1), (NMOS_BOTTOM, 4.0, 0.15, 1))
    s10_p, s10_gates, _ = mos(d, 5.36, p_y - 8.0, 8.0, 0.15, 2)
    s10_n, s10_gate, _ = mos(d, 5.36, NMOS_BOTTOM, 10.0, 0.15, 1)
    d.box(POLY, s10_gates[0][0], p_y + 0.075, s10_gates[1][1], p_y + 0.25)
    d.box(POLY, s10_gate[0][0], p_y, s10_gate[0][1], NMOS_BOTTOM)
    columns = [(s4[0], s4[1], 5.0, 2.0), (s5[0], s5[1], 8.0, 5.0), (s9[0], s9[1], 10.0, 4.0),
               (s10_p, s10_n, 8.0, 10.0)]
    for p, n, width_p, width_n in columns:
        for x in p[::2]:
            extend(d, x, VDD_HIGH, p_y - width_p + 0.3)
        extend(d, n[0], SPLIT_RAIL[0], NMOS_BOTTOM + 0.3)
        drain = p[1]
        d.box(LI, drain - 0.085, p_y - 0.3, drain + 0.085, NMOS_BOTTOM + 0.3)
    for drain in (s9[0][1], s10_p[1]):
        d.via1(drain, p_y - 0.25)
        d.via1(drain, NMOS_BOTTOM + 0.25)
        d.box(MET2, drain - 0.07, p_y - 0.25, drain + 0.07, NMOS_BOTTOM + 0.25)
    for (p, _, _, _), (next_p, _, _, _) in ((columns[0], columns[1]), (columns[2], columns[3])):
        gate_pad(d, next_p[0], PRE_PAD, metal=False)
        d.box(LI, p[1], PRE_PAD - 0.085, next_p[0], PRE_PAD + 0.085)
    for p, lane, y0 in ((s4[0], s3_n[0], early3_y), (s9[0], late3_lane, late3_y)):
        gate_pad(d, p[0], PRE_PAD)
        via1_wide(d, p[0], PRE_PAD)
        d.box(MET2, lane - 0.07, y0, lane + 0.07, PRE_PAD)
    d.box(PSDM, ROW_IMPLANT, VDD_HIGH + 0.33, WIDTH, NMOS_BOTTOM - 0.125)
    d.box(PSDM, 0.225, SPLIT_TAP - 0.275, ROW_IMPLANT, NMOS_BOTTOM - 0.125)

    # OUTPUT NMOS
    # TRIGN, gate EARLY5, VSS, then two TRIGP fingers on LATE5 that meet on a short bar.
    out_n, out_gates, _ = mos(d, 0.3, NMOS_BOTTOM, 12.0, 0.15, 3)
    for x in out_n[1::2]:
        extend(d, x, SPLIT_RAIL[0], NMOS_BOTTOM + 0.3)
    d.box(NSDM, 0, NMOS_BOTTOM - 0.125, WIDTH, NMOS_TOP + 0.125)

    # GATE BARS
    # The short bar of the two LATE5 nmos fingers joins the LATE5 bar through li, which passes
    # under the EARLY5 met1.
    early_bar = (0.59, 2.165)
    late_bar = (2.43, 6.105)
    d.box(POLY, early_bar[0], BARS[0], early_bar[1], BARS[1])
    d.box(POLY, late_bar[0], BARS[0], late_bar[1], BARS[1])
    d.box(POLY, out_gates[0][0], NMOS_TOP, out_gates[0][1], BARS[0])
    d.box(POLY, out_gates[1][0], NMOS_TOP + 0.15, out_gates[2][1], NMOS_TOP + 0.42)
    for x0, x1 in out_gates[1:]:
        d.box(POLY, x0, NMOS_TOP, x1, NMOS_TOP + 0.15)
    short_pad = (out_n[2], NMOS_TOP + 0.285)
    gate_pad(d, *short_pad, metal=False)
    late_pad = (2.6, BAR_PAD)
    gate_pad(d, *late_pad, metal=False)
    d.box(LI, short_pad[0], short_pad[1] - 0.085, late_pad[0] + 0.085, short_pad[1] + 0.085)
    d.box(LI, late_pad[0] - 0.085, short_pad[1] - 0.085, late_pad[0] + 0.085, late_pad[1])
    early_pad = (2.0, BAR_PAD)
    gate_pad(d, *early_pad)
    d.box(NPC, early_pad[0], BAR_PAD - 0.185, late_pad[0], BAR_PAD + 0.185)
    s5_drain = s5[1][1]
    d.box(MET1, early_pad[0], BAR_PAD - 0.1, s5_drain + 0.115, BAR_PAD + 0.1)
    extend(d, s5_drain, NMOS_BOTTOM + 4.7, BAR_PAD + 0.1)
    s10_drain = s10_n[1]
    gate_pad(d, s10_drain, BAR_PAD)
    extend(d, s10_drain, NMOS_BOTTOM + 9.7, BAR_PAD)

    # OUTPUT PMOS
    # Four TRIGN fingers on EARLY5, then eight TRIGP fingers on LATE5, sources up to the rail.
    pmos, _, pmos_right = mos(d, 0.3, PMOS_BOTTOM, 15.0, 0.18, 12, poly=(PMOS_BOTTOM - BARS[0], 0.13))
    for x in pmos[::2]:
        extend(d, x, PMOS_BOTTOM + 14.7, HEIGHT)
    bus = (PMOS_BOTTOM - 0.45, PMOS_BOTTOM - 0.15)
    for x in pmos[1:12:2]:
        extend(d, x, bus[0], PMOS_BOTTOM + 0.3)
    extend(d, out_n[0], NMOS_TOP - 0.3, bus[1])
    d.box(MET1, out_n[0] - 0.115, bus[0], pmos[3] + 0.115, bus[1])
    d.box(MET1, pmos[5] - 0.115, bus[0], 6.98, bus[1])

    # The rail's tap is too far from the bottom of the output pmos, so a tap stands beside it, one
    # diffusion spacing (0.27 um) right of the pmos diffusion. The two implants meet halfway between
    # them, so each encloses its own by 0.135 um, over the 0.125 um of the kit's rules psd.5a and nsd.5a.
    well_tap = (pmos_right + 0.27, pmos_right + 0.68)
    implant_split = (pmos_right + well_tap[0]) / 2
    d.box(PSDM, 0, PMOS_BOTTOM - 0.125, implant_split, HEIGHT - 0.33)
    d.box(TAP, well_tap[0], PMOS_BOTTOM, well_tap[1], PMOS_BOTTOM + 2.0)
    d.box(NSDM, implant_split, PMOS_BOTTOM - 0.125, WIDTH, HEIGHT - 0.33)
    tap_x = (well_tap[0] + well_tap[1]) / 2
    for yc in contact_rows(2.0):
        d.licon(tap_x, PMOS_BOTTOM + yc)
        d.centred(MCON, tap_x, PMOS_BOTTOM + yc, 0.17)
    d.box(LI, tap_x - 0.085, PMOS_BOTTOM - 0.025, tap_x + 0.085, PMOS_BOTTOM + 2.025)
    extend(d, tap_x, PMOS_BOTTOM, HEIGHT)
    d.box(NWELL, 0, PMOS_BOTTOM - 0.18, WIDTH, HEIGHT)

    # OUTPUT TRACKS
    trign_y = PMOS_BOTTOM + 0.35
    stack(d, pmos[1], trign_y)
    d.box(MET3, pmos[1], trign_y - 0.165, TRIGN_X, trign_y + 0.165)
    d.via2(TRIGN_X, trign_y)
    d.box(MET2, TRIGN_X - 0.07, trign_y, TRIGN_X + 0.07, HEIGHT)
    d.via1(TRIGP_X, (bus[0] + bus[1]) / 2)
    trigp_y = NMOS_TOP - 0.3
    stack(d, out_n[2], trigp_y)
    d.box(MET3, out_n[2], trigp_y - 0.165, TRIGP_X, trigp_y + 0.165)
    d.via2(TRIGP_X, trigp_y)
    d.box(MET2, TRIGP_X - 0.07, trigp_y, TRIGP_X + 0.07, HEIGHT)

    # WELLS AND IMPLANTS OF THE ROWS
    d.box(NSDM, ROW_IMPLANT, 0.33, WIDTH, 2.83)
    d.box(PSDM, ROW_IMPLANT, 2.83, WIDTH, VDD_LOW - 0.33)
    d.box(PSDM, ROW_IMPLANT, VDD_LOW + 0.33, WIDTH, VDD_LOW + CLEAR + 4.0 + GAP / 2)
    d.box(NSDM, ROW_IMPLANT, VDD_LOW + CLEAR + 4.0 + GAP / 2, WIDTH, VSS_MID - 0.33)
    d.box(NSDM, ROW_IMPLANT, VSS_MID + 0.33, WIDTH, VSS_MID + CLEAR + 2.0 + GAP / 2)
    d.box(PSDM, ROW_IMPLANT, VSS_MID + CLEAR + 2.0 + GAP / 2, WIDTH, VDD_HIGH - 0.33)
    d.box(NWELL, ROW_WELL, VDD_LOW - CLEAR - 2.18, WIDTH, VDD_LOW + CLEAR + 4.18)
    d.box(NWELL, ROW_WELL, VDD_HIGH - CLEAR - 4.18, WIDTH, PRE_TOP + 0.18)

    # PORTS
    d.label(MET2, TRIG_X, 0.4, "TRIG")
    d.label(MET2, TRIGN_X, HEIGHT - 1.0, "TRIGN")
    d.label(MET2, TRIGP_X, HEIGHT - 2.0, "TRIGP")
    d.label(MET1, 3.5, HEIGHT, "VDD")
    d.label(MET1, 3.5, 0, "VSS")
    write(d, "dh_trigdrv", out, HEIGHT)


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dh_trigdrv.gds"))
