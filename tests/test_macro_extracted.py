"""The flat-extraction macro deck (benches/macro_flat.py) and its record (extracted/record.py): the deck
differs from benches/macro.sp only by the levels' includes, the instance and the probes' names; a line's
far end is where its farthest gate attaches; the record reads every figure and keeps every failure."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flat = load("benches/macro_flat.py", "macro_flat")
record = load("extracted/record.py", "macro_extracted_record")

# A row line split for resistance: the driver's output (gate XTD0_LATE) at piece n0, two cells whose
# gates attach at n1 and n2, each gate behind its own poly resistance (t1, t2). The near cell's gate
# poly is the longer, so the farthest gate is not the farthest attachment.
ROW = """* test
.subckt dh_macro VDD VSS
X0 trigp0__a_1_1n0 xtd0_late VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15
X1 xarray_xcore_xr0c0_vl trigp0__a_1_1t1 VDD VDD sky130_fd_pr__pfet_01v8 w=12
+ l=0.3
X2 xarray_xcore_xr0c1_vl trigp0__a_1_1t2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3
X3 VSS xarray_xcore_sl_r0c0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Rw0 trigp0__a_1_1n0 trigp0__a_1_1n1 50
Rw1 trigp0__a_1_1n1 trigp0__a_1_1t1 2k
Rw2 trigp0__a_1_1n1 trigp0__a_1_1n2 0.06k
Rw3 trigp0__a_1_1n2 trigp0__a_1_1t2 900
C0 trigp0__a_1_1n2 VSS 1.5f
.ends
"""


def test_far_end_is_the_farthest_attachment_not_the_farthest_gate():
    netlist = flat.Netlist(ROW)
    assert len(netlist.devices) == 3 and netlist.others == 1 and netlist.capacitors == 1
    piece, ohms = netlist.line_end("trigp0", flat.in_row(0), lambda gate: gate.startswith("xtd0_"))
    assert piece == "trigp0__a_1_1n2"
    assert ohms == pytest.approx(110)


def test_capacitance_only_line_is_its_net():
    text = "* c\n.subckt dh_macro VDD VSS\nX0 trigp0 xtd0_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" \
           "X1 xarray_xcore_xr0c3_vl trigp0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3\n.ends\n"
    assert flat.Netlist(text).line_end("trigp0", flat.in_row(0), lambda gate: gate.startswith("xtd0_")) \
        == ("trigp0", 0.0)


def test_wire_between_nets_is_refused():
    text = ROW.replace("Rw3 trigp0__a_1_1n2 trigp0__a_1_1t2 900", "Rw3 trigp0__a_1_1n2 trign0 900")
    with pytest.raises(SystemExit, match="another net"):
        flat.Netlist(text).line_end("trigp0", flat.in_row(0), lambda gate: gate.startswith("xtd0_"))


def test_values_with_suffixes():
    assert flat.parse_value("2k") == 2000
    assert flat.parse_value("1.5f") == pytest.approx(1.5e-15)
    assert flat.parse_value("1meg") == 1e6
    assert flat.parse_value("120.6") == 120.6


def identity_probes():
    probes = {}
    for row in range(8):
        for line in ("trign", "trigp", "wl"):
            probes[f"{line}{row}_far"] = f"{line}{row}"
        for column in range(8):
            for node in ("vl", "vr"):
                probes[f"xarray.xr{row}c{column}.{node}"] = f"xarray_xcore_xr{row}c{column}_{node}"
    for column in range(8):
        for line in ("bl", "blb"):
            probes[f"{line}{column}_far"] = f"{line}{column}"
    return probes


def test_flat_deck_changes_only_includes_instance_and_probes():
    source = (ROOT / "benches" / "macro.sp").read_text()
    probes = identity_probes()
    flat.check_names(probes)
    deck = flat.flat_deck(source, probes)
    old, new = source.splitlines(), deck.splitlines()
    kept = [line for line in old[1:] if line.strip() not in flat.LEVELS]
    assert len(new) == len(kept) + 1
    for before, after in zip(kept, new[1:]):
        if before == after:
            continue
        if before.startswith("save "):
            assert after == flat.PROBE.sub(lambda match: f"v(xm.{probes[match.group(1)]})", before)
        else:
            assert before.endswith(" dh_macro_sim") and after == before[:-len("_sim")]
    assert "dh_macro_sim" not in deck and ".include $ROOT/levels" not in deck
    assert not re.search(r"v\(xm\.[^)]*\.", deck)


def test_flat_deck_refuses_an_unmapped_reach_into_the_macro():
    source = (ROOT / "benches" / "macro.sp").read_text() + ".meas tran x max v(xm.sae_far)\n"
    with pytest.raises(SystemExit, match="outside a save line"):
        flat.flat_deck(source, identity_probes())
    source = (ROOT / "benches" / "macro.sp").read_text().replace(".control\n", ".control\nsave v(xm.sae_far)\n")
    with pytest.raises(SystemExit, match="no flat name"):
        flat.flat_deck(source, identity_probes())


def test_record_reads_figures_and_failures(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "post.log").write_text("bits_matched = 64\nt_ov_max_ns = 0.512\n")
    (run / "run.log").write_text("Total analysis time (seconds) = 612.5\n")
    result = record.read_run(run)
    assert result == {"figures": {"bits_matched": "64", "t_ov_max_ns": "0.512"}, "failure": None, "seconds": 612.5}

    failed = tmp_path / "sf_sample_1"
    failed.mkdir()
    (failed / "post.log").write_text("row 3, TRIGN and TRIGP: no falling edge\n")
    result = record.read_run(failed)
    assert result["figures"] == {} and "no falling edge" in result["failure"] and result["seconds"] is None

    crashed = tmp_path / "sf_sample_2"
    crashed.mkdir()
    (crashed / "run.log").write_text("Error: timestep too small\n")
    assert "timestep too small" in record.read_run(crashed)["failure"]
    assert record.read_run(tmp_path / "absent")["failure"] == "no run folder"


def test_record_reads_the_stated_line_resistances():
    stated = record.stated_ohms((ROOT / "levels" / "dh_macro_sim.spice").read_text())
    assert set(stated) == {"trign", "trigp", "wl", "bl", "blb"}
    assert all(len(values) == 1 and min(values) > 0 for values in stated.values())
