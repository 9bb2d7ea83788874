import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# REPORT LAYOUT
BUILDS = (8, 16)            # rows of dh_macro and dh_macro128
SLOT_BITS = 9               # SLOT[8:0] of the slot generator
SECTIONS = {
    "routing": ("route_violations",),
    "timing": ("constraint_warnings", "period_ns", "setup_slack_slow_ns", "hold_slack_slow_ns",
               "setup_slack_fast_ns", "hold_slack_fast_ns"),
    "design": ("cells", "core_area_um2", "trig_ports", "wl_en_ports", "slot_ports"),
}
COUNTS = {"route_violations", "constraint_warnings", "cells", "trig_ports", "wl_en_ports", "slot_ports"}
BUILD_FIGURES = ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "cells", "core_area_um2")


class ReportError(Exception):
    pass


def parse_value(key, text):
    try:
        value = int(text) if key in COUNTS else float(text)
    except ValueError:
        raise ReportError(f"{key}: {text!r} is not a number") from None
    if not math.isfinite(value) or (key in COUNTS and value < 0):
        raise ReportError(f"{key}: {text!r} is out of range")
    return value


def read_report(text):
    """Values of each build in the flow report, each read exactly once from its own section."""
    builds = {}
    values = None
    seen = set()
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ReportError(f"line {number} is not a key and a value: {line!r}")
        key, value = words
        if key == "build":
            rows = int(value[4:]) if value.startswith("rows") and value[4:].isdigit() else None
            if rows not in BUILDS or rows in builds:
                raise ReportError(f"line {number}: unknown or repeated build {value!r}")
            values = builds[rows] = {}
            seen = set()
            section = None
            continue
        if values is None:
            raise ReportError(f"line {number}: {key!r} comes before any build")
        if key == "section":
            if value not in SECTIONS or value in seen:
                raise ReportError(f"line {number}: unknown or repeated section {value!r}")
            section = value
            seen.add(value)
            continue
        if section is None or key not in SECTIONS[section]:
            raise ReportError(f"line {number}: {key!r} does not belong to section {section!r}")
        if key in values:
            raise ReportError(f"line {number}: {key} is given twice")
        values[key] = parse_value(key, value)

    for rows in BUILDS:
        if rows not in builds:
            raise ReportError(f"the report lacks the build of {rows} rows")
        missing = [key for keys in SECTIONS.values() for key in keys if key not in builds[rows]]
        if missing:
            raise ReportError(f"the build of {rows} rows lacks " + ", ".join(missing))
    return builds


def build_figures(values, rows):
    """One build's figures, with the worse of setup and hold at each corner."""
    if values["constraint_warnings"]:
        raise ReportError(f"check_setup gave {values['constraint_warnings']} warnings at {rows} rows, "
                          "so some paths are untimed")

    # OpenSTA gives a huge slack when no path is constrained at all, so a slack must lie within one period.
    period = values["period_ns"]
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            key = f"{check}_slack_{corner}_ns"
            if not abs(values[key]) < period:
                raise ReportError(f"{key} = {values[key]} at {rows} rows is beyond the {period} ns period")
    if values["cells"] == 0 or values["core_area_um2"] <= 0:
        raise ReportError(f"the routed design of {rows} rows is empty")
    for bus in ("trig", "wl_en"):
        if values[f"{bus}_ports"] != rows:
            raise ReportError(f"the build of {rows} rows has {values[f'{bus}_ports']} {bus} ports")
    # The top is dh_logic, so the slot generator's lines leave the block.
    if values["slot_ports"] != SLOT_BITS:
        raise ReportError(f"the build of {rows} rows has {values['slot_ports']} slot ports, {SLOT_BITS} due")

    return {
        "route_violations": values["route_violations"],
        "slack_slow_ns": min(values["setup_slack_slow_ns"], values["hold_slack_slow_ns"]),
        "slack_fast_ns": min(values["setup_slack_fast_ns"], values["hold_slack_fast_ns"]),
        **{key: values[key] for key in BUILD_FIGURES[1:]},
    }


def figures(builds):
    """The bench's figures: violations summed and slack the worst over both builds, then each build's."""
    each = {rows: build_figures(builds[rows], rows) for rows in BUILDS}
    results = {
        "route_violations": sum(each[rows]["route_violations"] for rows in BUILDS),
        "slack_slow_ns": min(each[rows]["slack_slow_ns"] for rows in BUILDS),
        "slack_fast_ns": min(each[rows]["slack_fast_ns"] for rows in BUILDS),
    }
    for rows in BUILDS:
        for key in BUILD_FIGURES:
            results[f"{key}_rows{rows}"] = each[rows][key]
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"
    # The script's own echo of the report goes to stderr, so stdout carries only the figures.
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=sys.stderr)
    if result.returncode != 0:
        sys.exit(f"flow: run.sh exited with {result.returncode}")

    report = work / "flow_report.txt"
    if not report.is_file():
        sys.exit(f"flow: {report} is missing")
    try:
        results = figures(read_report(report.read_text()))
    except ReportError as error:
        sys.exit(f"flow: {report}: {error}")

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
