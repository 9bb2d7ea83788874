import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from dh_bitcell import LI, MET1, MET2, NSDM, NWELL, POLY, PSDM, WL_X, Drawing
from dh_trigdrv import CLEAR, edge_rail, mos, write

# FLOORPLAN
# VDD along the bottom edge (the macro's edge), VSS along the top, shared with dh_trigdrv. The
# pmos stand on the bottom rail and the nmos hang from the top one. MP2 is too tall to share a
# column with MN2, so MN2 sits beside it and takes its gate over a poly link.
HEIGHT = 4.95
IN_X = 1.5
BOTTOM = CLEAR
TOP = HEIGHT - CLEAR
FIRST_X = IN_X - 0.145     # the first inverter's gate pad lands on the IN track
SECOND_X = WL_X + 0.145 - 0.76
MN2_X = 4.6


def build(out):
    d = Drawing()

    # SUPPLY RAILS
    edge_rail(d, 0, "VDD")
    edge_rail(d, HEIGHT, "VSS")

    # FIRST INVERTER
    # MP1 and MN1 share one gate line; the gate pad sits between them on the IN track.
    p1, gate, _ = mos(d, FIRST_X, BOTTOM, 0.84, 0.15, poly=(0.13, 0))
    n1, _, _ = mos(d, FIRST_X, TOP - 0.42, 0.42, 0.15, poly=(0, 0.13))
    d.box(POLY, gate[0][0], BOTTOM + 0.84, gate[0][1], TOP - 0.42)
    pad_y = 2.5
    d.poly_contact(IN_X, pad_y)
    d.mcon(IN_X, pad_y)
    d.via1(IN_X, pad_y)
    d.box(MET2, IN_X - 0.07, 0, IN_X + 0.07, pad_y)
    d.box(MET1, p1[0] - 0.115, 0, p1[0] + 0.115, BOTTOM + 0.3)
    d.box(MET1, n1[0] - 0.145, TOP - 0.3, n1[0] + 0.145, HEIGHT)
    d.box(LI, p1[1] - 0.085, BOTTOM + 0.5, p1[1] + 0.085, TOP - 0.04)

    # SECOND INVERTER
    p2, gate2, p2_right = mos(d, SECOND_X, BOTTOM, 3.9, 0.18, poly=(0.13, 0.245))
    n2, gate3, _ = mos(d, MN2_X, TOP - 1.0, 1.0, 0.15, poly=(0.445, 0.13))
    d.box(MET1, p2[0] - 0.115, 0, p2[0] + 0.115, BOTTOM + 0.3)
    d.box(MET1, n2[1] - 0.115, TOP - 0.3, n2[1] + 0.115, HEIGHT)

    # MID reaches MP2's gate through a pad left of MP2 and MN2's through a poly link round MP2's
    # drain.
    link_y = (BOTTOM + 3.9 + 0.075, BOTTOM + 3.9 + 0.245)
    pad = (SECOND_X - 0.325, BOTTOM + 3.9)
    d.box(POLY, pad[0], link_y[0], gate2[0][1], link_y[1])
    d.poly_contact(*pad)
    d.mcon(*pad)
    d.box(MET1, n1[1] - 0.145, pad[1] - 0.145, pad[0] + 0.145, pad[1] + 0.145)
    loop_x = (p2_right + 0.265, p2_right + 0.415)
    d.box(POLY, gate2[0][0], link_y[0], loop_x[1], link_y[1])
    d.box(POLY, loop_x[0], TOP - 1.445, loop_x[1], link_y[1])
    d.box(POLY, loop_x[0], TOP - 1.445, gate3[0][1], TOP - 1.275)

    # WL
    d.box(MET1, p2[1] - 0.115, 3.9, n2[0] + 0.115, 4.2)
    d.via1(WL_X, 3.0)
    d.box(MET2, WL_X - 0.07, 3.0, WL_X + 0.07, HEIGHT)

    # WELLS AND IMPLANTS
    well_right = p2_right + 0.18
    d.box(NWELL, FIRST_X - 0.18, 0, well_right, BOTTOM + 0.84 + 0.18)
    d.box(NWELL, SECOND_X - 0.18, 0, well_right, BOTTOM + 3.9 + 0.18)
    d.box(PSDM, FIRST_X - 0.125, 0.33, FIRST_X + 0.855, BOTTOM + 0.84 + 0.125)
    d.box(PSDM, SECOND_X - 0.125, 0.33, p2_right + 0.125, HEIGHT - 0.33)
    d.box(NSDM, FIRST_X - 0.125, TOP - 0.42 - 0.125, FIRST_X + 0.855, HEIGHT - 0.33)
    d.box(NSDM, MN2_X - 0.125, TOP - 1.0 - 0.125, MN2_X + 0.855, HEIGHT - 0.33)

    # PORTS
    d.label(MET2, IN_X, 1.0, "IN")
    d.label(MET2, WL_X, HEIGHT - 0.6, "OUT")
    d.label(MET1, 2.5, 0, "VDD")
    d.label(MET1, 2.5, HEIGHT, "VSS")
    write(d, "dh_wldrv", out, HEIGHT)


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dh_wldrv.gds"))
