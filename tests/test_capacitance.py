import pytest

from dhomark.capacitance import (CapacitanceError, extracted_figures, layout_figures, parse_value, read_capacitors,
                                 same_capacitors)

# Written in the form of Magic's ext2spice output: one flat subcircuit, the schematic's ports, parasitic C lines.
EXTRACTED = """* NGSPICE file created from dh_bitcell.ext - technology: sky130A

.subckt dh_bitcell BL BLB WL TRIGN TRIGP SKL SKR SL SR
+ VDD VSS
X0 VL VR FL VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X1 VR VL FR VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
C0 TRIGP VL 0.25f
C1 VL TRIGP 30a
C2 TRIGP VR 0.2fF
C3 VL VSS 1.5f
C4 VL VSUBS 0.4f $ **FLOATING
C5 VR VSS 1.45f
C6 VSUBS VR 3.5e-16
C7 VL VDD 2.0f
C8 VL VR 0.3f
C9 BL VL 0.1f
C10 TRIGP VSS 3.1f
.ends
"""
COUPLING = 80e-18      # 250 + 30 - 200 aF
GROUNDED = 2200e-18    # 1500 + 400 + 2000 + 100 - 1450 - 350 aF

# As signoff writes an extraction with parasitics = "rc": pieces of a net as NET__N, a loose node tied off,
# and the substrate left untied.
PIECES = """* dh_bitcell, extracted by Magic
.subckt dh_bitcell BL BLB WL TRIGN TRIGP SKL SKR SL SR VDD VSS
X0 VL VR FL VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
Rw0 VL VL__1 12.5
Rw1 TRIGP TRIGP__2 40.1
Cw0 TRIGP VL 1.3e-16
Cw1 TRIGP__2 VL__1 1.5e-16
Cw2 TRIGP VR 2.0e-16
Cw3 VL VSS 1.1e-15
Cw4 VL__1 untied_substrate 4e-16
Cw5 VR 0 1.0e-15
Cw6 VR__3 untied_substrate 3e-16
Cw7 VL a_n12_34 9e-17
Rfloat0 a_n12_34 0 1e15
Rsubstrate untied_substrate 0 1m
.ends dh_bitcell
"""
PIECES_COUPLING = 80e-18      # 130 + 150 - 200 aF
PIECES_GROUNDED = 290e-18     # 1100 + 400 + 90 - 1000 - 300 aF

SCHEMATIC = """* dh_bitcell

.subckt dh_bitcell BL BLB WL TRIGN TRIGP SKL SKR SL SR VDD VSS
XMN1 VL VR FL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5  $ large area
XCSL SL VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
CWVL VL VSS 1f
CWVR VR VSS 1f
.ends
"""


def swapped(text):
    return text.replace("VL", "@").replace("VR", "VL").replace("@", "VR")


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, value", [
    ("1f", 1e-15), ("0.52fF", 0.52e-15), ("2.5e-16", 2.5e-16), ("30a", 30e-18), ("1F", 1e-15),
    ("3p", 3e-12), ("2m", 2e-3), ("2meg", 2e6), (".5f", 0.5e-15), ("4", 4.0),
])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "{cw}", "1.2.3", "1f5", "cw"])
def test_parse_value_garbled(text):
    with pytest.raises(CapacitanceError):
        parse_value(text)


def test_extracted_figures_known_answer(tmp_path):
    capacitors = read_capacitors(write(tmp_path, EXTRACTED), "dh_bitcell")
    assert len(capacitors) == 11
    coupling, grounded = layout_figures(capacitors)
    assert coupling == pytest.approx(COUPLING, abs=1e-21)
    assert grounded == pytest.approx(GROUNDED, abs=1e-21)


def test_pieces_and_substrate_names(tmp_path):
    capacitors = read_capacitors(write(tmp_path, PIECES), "dh_bitcell")
    assert layout_figures(capacitors) == pytest.approx((PIECES_COUPLING, PIECES_GROUNDED), abs=1e-21)
    mirrored = read_capacitors(write(tmp_path, swapped(PIECES), "mirror.spice"), "dh_bitcell")
    assert layout_figures(mirrored) == pytest.approx((-PIECES_COUPLING, -PIECES_GROUNDED), abs=1e-21)


def test_mirrored_cell_gives_negatives(tmp_path):
    capacitors = read_capacitors(write(tmp_path, swapped(EXTRACTED)), "dh_bitcell")
    coupling, grounded = layout_figures(capacitors)
    assert coupling == pytest.approx(-COUPLING, abs=1e-21)
    assert grounded == pytest.approx(-GROUNDED, abs=1e-21)


def test_only_the_named_subcircuit_is_read(tmp_path):
    other = ".subckt dh_other VL VR TRIGP VSS\nC0 TRIGP VL 5f\nC1 VL VSS 7f\n.ends\n"
    capacitors = read_capacitors(write(tmp_path, other + EXTRACTED + other.replace("dh_other", "dh_more")),
                                 "dh_bitcell")
    assert layout_figures(capacitors) == pytest.approx((COUPLING, GROUNDED), abs=1e-21)


def test_net_names_are_case_blind(tmp_path):
    capacitors = read_capacitors(write(tmp_path, EXTRACTED.replace("VL", "vl").replace("VSS", "vss")), "DH_BITCELL")
    assert layout_figures(capacitors) == pytest.approx((COUPLING, GROUNDED), abs=1e-21)


def test_schematic_is_not_measured(tmp_path):
    schematic = write(tmp_path, SCHEMATIC, "schematic.spice")
    # signoff hands the schematic on without its comments
    handed = write(tmp_path, "\n".join(line.split("$")[0].rstrip() for line in SCHEMATIC.splitlines()
                                       if not line.startswith("*")).replace(".ends", ".ends dh_bitcell"))
    assert extracted_figures(handed, schematic, "dh_bitcell") is None

    bare = write(tmp_path, SCHEMATIC.replace("CWVL VL VSS 1f\nCWVR VR VSS 1f\n", ""), "bare.spice")
    assert read_capacitors(bare, "dh_bitcell") == []
    assert extracted_figures(bare, bare, "dh_bitcell") is None


def test_extraction_beside_a_schematic_is_measured(tmp_path):
    schematic = write(tmp_path, SCHEMATIC, "schematic.spice")
    figures = extracted_figures(write(tmp_path, EXTRACTED), schematic, "dh_bitcell")
    assert figures == pytest.approx((COUPLING, GROUNDED), abs=1e-21)


def test_same_capacitors_ignores_names_and_order_only(tmp_path):
    first = read_capacitors(write(tmp_path, EXTRACTED), "dh_bitcell")
    assert same_capacitors(first, list(reversed(first)))
    assert not same_capacitors(first, first[1:])
    assert not same_capacitors(first, read_capacitors(write(tmp_path, swapped(EXTRACTED), "mirror.spice"),
                                                      "dh_bitcell"))
    assert not same_capacitors(first, read_capacitors(write(tmp_path, EXTRACTED.replace("0.25f", "0.26f"),
                                                            "moved.spice"), "dh_bitcell"))


@pytest.mark.parametrize("net", ["VL", "VR", "TRIGP"])
def test_a_net_without_capacitors_fails(tmp_path, net):
    lines = [line for line in EXTRACTED.splitlines() if not (line.startswith("C") and f" {net} " in f"{line} ")]
    capacitors = read_capacitors(write(tmp_path, "\n".join(lines)), "dh_bitcell")
    assert capacitors
    with pytest.raises(CapacitanceError, match=net):
        layout_figures(capacitors)


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("dh_bitcell", "dh_other"),
    EXTRACTED + EXTRACTED,
    EXTRACTED.replace(".ends\n", ""),
    EXTRACTED.replace("C3 VL VSS 1.5f", "C3 VL VSS"),
    EXTRACTED.replace("C3 VL VSS 1.5f", "C3 VL VSS 1.5f 2f"),
    EXTRACTED.replace("C3 VL VSS 1.5f", "C3 VL VSS {cw}"),
    EXTRACTED.replace("C3 VL VSS 1.5f", "C3 VL VSS -1.5f"),
    EXTRACTED.replace("X1 VR", ".subckt inner A B\n.ends\nX1 VR"),
    "+ VL VSS\n" + EXTRACTED,
    "",
])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(CapacitanceError):
        read_capacitors(write(tmp_path, text), "dh_bitcell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CapacitanceError):
        read_capacitors(tmp_path / "absent.spice", "dh_bitcell")
    with pytest.raises(CapacitanceError):
        extracted_figures(write(tmp_path, EXTRACTED), tmp_path / "absent.spice", "dh_bitcell")
