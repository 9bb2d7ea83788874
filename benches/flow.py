import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# REPORT LAYOUT
SECTIONS = {
    "routing": ("route_violations",),
    "timing": ("constraint_warnings", "period_ns", "setup_slack_slow_ns", "hold_slack_slow_ns",
               "setup_slack_fast_ns", "hold_slack_fast_ns"),
    "design": ("cells", "core_area_um2"),
}
COUNTS = {"route_violations", "constraint_warnings", "cells"}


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
    """Values of the flow report, each read exactly once from its own section."""
    values = {}
    seen = set()
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ReportError(f"line {number} is not a key and a value: {line!r}")
        key, value = words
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

    missing = [key for keys in SECTIONS.values() for key in keys if key not in values]
    if missing:
        raise ReportError("the report lacks " + ", ".join(missing))
    return values


def figures(values):
    """The bench's figures, with the worse of setup and hold at each corner."""
    if values["constraint_warnings"]:
        raise ReportError(f"check_setup gave {values['constraint_warnings']} warnings, so some paths are untimed")

    # OpenSTA gives a huge slack when no path is constrained at all, so a slack must lie within one period.
    period = values["period_ns"]
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            key = f"{check}_slack_{corner}_ns"
            if not abs(values[key]) < period:
                raise ReportError(f"{key} = {values[key]} is beyond the {period} ns period")
    if values["cells"] == 0 or values["core_area_um2"] <= 0:
        raise ReportError("the routed design is empty")

    return {
        "route_violations": values["route_violations"],
        "slack_slow_ns": min(values["setup_slack_slow_ns"], values["hold_slack_slow_ns"]),
        "slack_fast_ns": min(values["setup_slack_fast_ns"], values["hold_slack_fast_ns"]),
        "setup_slack_slow_ns": values["setup_slack_slow_ns"],
        "hold_slack_slow_ns": values["hold_slack_slow_ns"],
        "setup_slack_fast_ns": values["setup_slack_fast_ns"],
        "hold_slack_fast_ns": values["hold_slack_fast_ns"],
        "cells": values["cells"],
        "core_area_um2": values["core_area_um2"],
    }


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
