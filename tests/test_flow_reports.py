import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_bench", Path(__file__).resolve().parents[1] / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROWS8 = """build rows8
section routing
route_violations 3
section timing
constraint_warnings 0
period_ns 1000.000000
setup_slack_slow_ns 794.3021
hold_slack_slow_ns 0.7772
setup_slack_fast_ns -0.0500
hold_slack_fast_ns 0.1020
section design
cells 295
core_area_um2 6422.4096
trig_ports 8
wl_en_ports 8
slot_ports 9
"""

ROWS16 = """build rows16
section routing
route_violations 1
section timing
constraint_warnings 0
period_ns 1000.000000
setup_slack_slow_ns 793.1000
hold_slack_slow_ns 0.6500
setup_slack_fast_ns 797.9000
hold_slack_fast_ns 0.0800
section design
cells 402
core_area_um2 8811.2500
trig_ports 16
wl_en_ports 16
slot_ports 9
"""

GOOD = ROWS8 + ROWS16


def test_good_report():
    builds = flow.read_report(GOOD)
    assert sorted(builds) == [8, 16]
    assert builds[8]["route_violations"] == 3
    assert builds[8]["cells"] == 295
    assert builds[8]["core_area_um2"] == pytest.approx(6422.4096)
    assert builds[16]["cells"] == 402
    assert builds[16]["trig_ports"] == 16

    results = flow.figures(builds)
    assert results["route_violations"] == 4
    assert results["slack_slow_ns"] == pytest.approx(0.65)
    assert results["slack_fast_ns"] == pytest.approx(-0.05)
    assert results["route_violations_rows8"] == 3
    assert results["route_violations_rows16"] == 1
    assert results["cells_rows16"] == 402
    assert results["core_area_um2_rows8"] == pytest.approx(6422.4096)
    assert results["hold_slack_fast_ns_rows16"] == pytest.approx(0.08)


def test_builds_in_either_order():
    assert flow.figures(flow.read_report(ROWS16 + ROWS8)) == flow.figures(flow.read_report(GOOD))


def test_worst_slack_over_both_builds_and_checks():
    setup_worse = flow.read_report(GOOD.replace("setup_slack_slow_ns 794.3021", "setup_slack_slow_ns 0.3000"))
    assert flow.figures(setup_worse)["slack_slow_ns"] == pytest.approx(0.3)

    hold_worse = flow.read_report(GOOD.replace("hold_slack_slow_ns 0.6500", "hold_slack_slow_ns -0.2500"))
    results = flow.figures(hold_worse)
    assert results["slack_slow_ns"] == pytest.approx(-0.25)
    assert results["hold_slack_slow_ns_rows8"] == pytest.approx(0.7772)

    fast_setup_better = flow.read_report(GOOD.replace("setup_slack_fast_ns -0.0500", "setup_slack_fast_ns 2.0000"))
    assert flow.figures(fast_setup_better)["slack_fast_ns"] == pytest.approx(0.08)


def test_corners_are_not_swapped():
    results = flow.figures(flow.read_report(GOOD))
    assert results["slack_slow_ns"] != results["slack_fast_ns"]
    assert results["hold_slack_slow_ns_rows8"] == pytest.approx(0.7772)
    assert results["setup_slack_fast_ns_rows8"] == pytest.approx(-0.05)


@pytest.mark.parametrize("kept", [ROWS8, ROWS16])
def test_missing_build_fails(kept):
    with pytest.raises(flow.ReportError, match="lacks the build"):
        flow.read_report(kept)


@pytest.mark.parametrize("old, new", [
    ("build rows16", "build rows8"),
    ("build rows16", "build rows32"),
    ("build rows16", "build 16"),
    ("build rows16", "build rows"),
])
def test_repeated_or_unknown_build_fails(old, new):
    with pytest.raises(flow.ReportError, match="build"):
        flow.read_report(GOOD.replace(old, new))


def test_figures_before_any_build_fail():
    with pytest.raises(flow.ReportError, match="before any build"):
        flow.read_report(GOOD.replace("build rows8\n", ""))


def test_missing_section_fails():
    text = GOOD.replace("build rows16\nsection routing\nroute_violations 1\n", "build rows16\n")
    with pytest.raises(flow.ReportError, match="16 rows lacks route_violations"):
        flow.read_report(text)


def test_missing_line_fails():
    with pytest.raises(flow.ReportError, match="hold_slack_fast_ns"):
        flow.read_report(GOOD.replace("hold_slack_fast_ns 0.1020\n", ""))


def test_empty_report_fails():
    with pytest.raises(flow.ReportError):
        flow.read_report("")


@pytest.mark.parametrize("old, new", [
    ("hold_slack_slow_ns 0.7772", "hold_slack_slow_ns 0.77.72"),
    ("hold_slack_slow_ns 0.7772", "hold_slack_slow_ns nan"),
    ("route_violations 3", "route_violations 3.5"),
    ("route_violations 3", "route_violations -1"),
    ("cells 295", "cells"),
    ("cells 295", "cells 295 cells"),
    ("core_area_um2 6422.4096", "core_area_um2 6422.4096\nstray_figure 1"),
    ("trig_ports 16", "trig_ports 16.0"),
    ("hold_slack_fast_ns 0.1020", "hold_slack_fast_ns 0.1020\nhold_slack_fast_ns 0.2000"),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.read_report(GOOD.replace(old, new))


def test_repeated_section_within_a_build_fails():
    # A section may appear once in each build, and not twice in one
    text = GOOD.replace("section design\ncells 295", "section timing\ncells 295")
    with pytest.raises(flow.ReportError):
        flow.read_report(text)


def test_key_outside_its_section_fails():
    text = GOOD.replace("route_violations 3\n", "").replace("cells 295", "cells 295\nroute_violations 3")
    with pytest.raises(flow.ReportError, match="section"):
        flow.read_report(text)


def test_unconstrained_slack_fails():
    # OpenSTA's slack with no constrained path
    builds = flow.read_report(GOOD.replace("setup_slack_slow_ns 793.1000",
                                           "setup_slack_slow_ns 1000000043329398871556523614962693701632.0000"))
    with pytest.raises(flow.ReportError, match="period"):
        flow.figures(builds)


def test_constraint_warnings_fail():
    builds = flow.read_report(GOOD.replace("constraint_warnings 0\nperiod_ns 1000.000000\nsetup_slack_slow_ns 793",
                                           "constraint_warnings 1\nperiod_ns 1000.000000\nsetup_slack_slow_ns 793"))
    with pytest.raises(flow.ReportError, match="check_setup gave 1 warnings at 16 rows"):
        flow.figures(builds)


def test_empty_design_fails():
    builds = flow.read_report(GOOD.replace("cells 402", "cells 0"))
    with pytest.raises(flow.ReportError, match="empty"):
        flow.figures(builds)


@pytest.mark.parametrize("old, new", [
    ("trig_ports 16", "trig_ports 8"),
    ("wl_en_ports 16", "wl_en_ports 8"),
    ("trig_ports 8", "trig_ports 16"),
    ("wl_en_ports 8", "wl_en_ports 0"),
])
def test_build_without_its_row_count_fails(old, new):
    # Synthesis that ignored ROWS leaves the 16-row build with eight row lines
    builds = flow.read_report(GOOD.replace(old, new))
    with pytest.raises(flow.ReportError, match="ports"):
        flow.figures(builds)


@pytest.mark.parametrize("old, new", [
    ("wl_en_ports 8\nslot_ports 9", "wl_en_ports 8\nslot_ports 0"),
    ("wl_en_ports 16\nslot_ports 9", "wl_en_ports 16\nslot_ports 8"),
])
def test_build_without_the_slot_generator_fails(old, new):
    # A build whose top was the sequencer alone has no slot lines
    builds = flow.read_report(GOOD.replace(old, new))
    with pytest.raises(flow.ReportError, match="slot ports"):
        flow.figures(builds)


def test_missing_slot_port_count_fails():
    with pytest.raises(flow.ReportError, match="slot_ports"):
        flow.read_report(GOOD.replace("wl_en_ports 16\nslot_ports 9\n", "wl_en_ports 16\n"))
