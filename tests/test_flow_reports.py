import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_bench", Path(__file__).resolve().parents[1] / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

GOOD = """section routing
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
"""


def test_good_report():
    values = flow.read_report(GOOD)
    assert values["route_violations"] == 3
    assert values["cells"] == 295
    assert values["core_area_um2"] == pytest.approx(6422.4096)

    results = flow.figures(values)
    assert results["slack_slow_ns"] == pytest.approx(0.7772)
    assert results["slack_fast_ns"] == pytest.approx(-0.05)
    assert results["route_violations"] == 3


def test_worst_slack_in_both_orders():
    setup_worse = flow.read_report(GOOD.replace("setup_slack_slow_ns 794.3021", "setup_slack_slow_ns 0.3000"))
    assert flow.figures(setup_worse)["slack_slow_ns"] == pytest.approx(0.3)

    hold_worse = flow.read_report(GOOD.replace("hold_slack_slow_ns 0.7772", "hold_slack_slow_ns -0.2500"))
    assert flow.figures(hold_worse)["slack_slow_ns"] == pytest.approx(-0.25)

    fast_hold_worse = flow.read_report(GOOD.replace("setup_slack_fast_ns -0.0500", "setup_slack_fast_ns 2.0000"))
    assert flow.figures(fast_hold_worse)["slack_fast_ns"] == pytest.approx(0.102)


def test_corners_are_not_swapped():
    results = flow.figures(flow.read_report(GOOD))
    assert results["slack_slow_ns"] != results["slack_fast_ns"]
    assert results["hold_slack_slow_ns"] == pytest.approx(0.7772)
    assert results["setup_slack_fast_ns"] == pytest.approx(-0.05)


def test_missing_section_fails():
    text = GOOD.replace("section routing\nroute_violations 3\n", "")
    with pytest.raises(flow.ReportError, match="route_violations"):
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
    ("section design", "section timing"),
    ("hold_slack_fast_ns 0.1020", "hold_slack_fast_ns 0.1020\nhold_slack_fast_ns 0.2000"),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.read_report(GOOD.replace(old, new))


def test_key_outside_its_section_fails():
    text = GOOD.replace("route_violations 3\n", "").replace("cells 295", "cells 295\nroute_violations 3")
    with pytest.raises(flow.ReportError, match="section"):
        flow.read_report(text)


def test_unconstrained_slack_fails():
    # OpenSTA's slack with no constrained path
    values = flow.read_report(GOOD.replace("setup_slack_slow_ns 794.3021", "setup_slack_slow_ns 1000000043329398871556523614962693701632.0000"))
    with pytest.raises(flow.ReportError, match="period"):
        flow.figures(values)


def test_constraint_warnings_fail():
    values = flow.read_report(GOOD.replace("constraint_warnings 0", "constraint_warnings 1"))
    with pytest.raises(flow.ReportError, match="check_setup"):
        flow.figures(values)


def test_empty_design_fails():
    values = flow.read_report(GOOD.replace("cells 295", "cells 0"))
    with pytest.raises(flow.ReportError, match="empty"):
        flow.figures(values)
