#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MODEL = "benches/logic/dh_array_model.sv"
RTL = ("rtl/dh_sequencer.sv", "rtl/dh_slotgen.sv", "rtl/dh_logic.sv")
CELLS = "tests/cases/logic_array.mem"
NOISY = "tests/cases/logic_noisy.mem"
CELLS128 = "tests/cases/logic_array128.mem"
NOISY128 = "tests/cases/logic_noisy128.mem"
BUILDS = (8, 16)            # rows of dh_macro and dh_macro128
SHOWN_FAILURES = 40
FIGURES = ("checks", "failures", "reset_samples", "reset_unknowns")


class BenchError(Exception):
    pass


class Test:
    def __init__(self, name, top, source, figures, check_fails):
        self.name = name
        self.top = top
        self.source = source
        self.figures = figures
        self.check_fails = check_fails


def count_failures(lines, figures):
    if len(lines) != figures["failures"]:
        raise BenchError(f"{len(lines)} FAIL lines in the log against failures = {figures['failures']}")


def count_unknowns(lines, figures):
    total = 0
    for line in lines:
        match = re.search(r": (\d+) unknown output bits", line)
        if not match:
            raise BenchError(f"unreadable FAIL line: {line}")
        total += int(match.group(1))
    if total != figures["reset_unknowns"]:
        raise BenchError(f"FAIL lines add up to {total} unknown bits against "
                         f"reset_unknowns = {figures['reset_unknowns']}")


TESTS = [
    Test("bench", "dh_sequencer_tb", "benches/logic/dh_sequencer_tb.sv",
         ["checks", "failures"], count_failures),
    Test("slot", "dh_logic_tb", "benches/logic/dh_logic_tb.sv",
         ["checks", "failures"], count_failures),
    Test("reset", "dh_sequencer_reset_tb", "benches/logic/dh_sequencer_reset_tb.sv",
         ["reset_samples", "reset_unknowns"], count_unknowns),
]


def read_figures(text, names):
    """Return each named count from its one 'name = N' line of a test log."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines of {name} in the log, one expected")
        value = found[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled {name}: {value!r}")
        figures[name] = int(value)
    return figures


def check_log(text, test, rows=8):
    """Return the figures of one test log, or raise BenchError if the log shows that it did not run."""
    for marker in ("FATAL", "ERROR", "Unable to open", "time-out"):
        if marker in text:
            line = next(line for line in text.splitlines() if marker in line)
            raise BenchError(f"{test.name} test at {rows} rows did not finish: {line.strip()}")
    if "$finish called" not in text:
        raise BenchError(f"{test.name} test at {rows} rows ended without $finish")
    # The array model's size shows that the build took its row count.
    if not re.search(rf"^array model: {8 * rows} cells from ", text, re.MULTILINE):
        raise BenchError(f"{test.name} test at {rows} rows did not load an array of {8 * rows} cells")
    figures = read_figures(text, test.figures)
    if figures[test.figures[0]] == 0:
        raise BenchError(f"{test.name} test made no checks")
    test.check_fails([line for line in text.splitlines() if line.startswith("FAIL")], figures)
    return figures


def compile_test(root, out, test, rows):
    vvp = out / f"{test.top}_rows{rows}.vvp"
    command = ["iverilog", "-g2012", "-s", test.top, "-P", f"{test.top}.ROWS={rows}", "-o", str(vvp),
               str(root / MODEL), *(str(root / name) for name in RTL), str(root / test.source)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{test.top}_rows{rows}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the {test.name} test at {rows} rows:\n{result.stdout}{result.stderr}")
    return vvp


def run_test(root, out, test, rows, cells, noisy):
    vvp = compile_test(root, out, test, rows)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+cells={cells}", f"+noisy={noisy}"], cwd=root,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out / f"{test.top}_rows{rows}.log").write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"vvp exited with {result.returncode} on the {test.name} test at {rows} rows:\n{tail}")
    return text, check_log(text, test, rows)


def show(text):
    """Print a log's lines, at most SHOWN_FAILURES of them failures, and none of its figures."""
    fails = 0
    for line in text.splitlines():
        if re.match(r"^\w+ = ", line) or "$finish called" in line:
            continue
        if line.startswith("FAIL"):
            fails += 1
            if fails > SHOWN_FAILURES:
                continue
        print(line)
    if fails > SHOWN_FAILURES:
        print(f"... {fails - SHOWN_FAILURES} more FAIL lines in the log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer testbench, slot generator testbench and reset test "
                                                 "in Icarus at 8 and 16 rows.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--cells", default=CELLS,
                        help=f"array file of 8 rows, three bits N L R a cell (default {CELLS})")
    parser.add_argument("--noisy", default=NOISY,
                        help=f"noisy array file of 8 rows for the vote modes, five reads a skew state "
                             f"(default {NOISY})")
    parser.add_argument("--cells128", default=CELLS128, help=f"array file of 16 rows (default {CELLS128})")
    parser.add_argument("--noisy128", default=NOISY128, help=f"noisy array file of 16 rows (default {NOISY128})")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)

    root = Path(args.root).resolve()
    out = Path(args.out).resolve()
    files = {8: (args.cells, args.noisy), 16: (args.cells128, args.noisy128)}
    files = {rows: tuple((root / name).resolve() for name in pair) for rows, pair in files.items()}
    figures = {}
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        for path in (path for pair in files.values() for path in pair):
            if not path.is_file():
                raise BenchError(f"array file {path} is missing")
        out.mkdir(parents=True, exist_ok=True)
        for rows in BUILDS:
            print(f"Build of {rows} rows")
            for test in TESTS:
                text, found = run_test(root, out, test, rows, *files[rows])
                show(text)
                print(f"{test.name} test at {rows} rows: "
                      + ", ".join(f"{name} {value}" for name, value in found.items()))
                # The sequencer's bench and the slot generator's each give checks and failures, and
                # a build's figure is their sum.
                build = figures.setdefault(rows, dict.fromkeys(FIGURES, 0))
                for name, value in found.items():
                    build[name] += value
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {sum(figures[rows][name] for rows in BUILDS)}")
    for rows in BUILDS:
        for name in FIGURES:
            print(f"{name}_rows{rows} = {figures[rows][name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
