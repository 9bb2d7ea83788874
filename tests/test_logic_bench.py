import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

BENCH, SLOT, RESET = logic.TESTS

GOOD_BENCH = """array model: 64 cells from array.mem, 3 marginal
FAIL at 87.000 us: mask read, cycle 8: skl_en is 1, expected 0
FAIL at 87.500 us: row 0, second generation with skew left, expected right
ID read: 64 of 64 bits as expected, 2 failures so far
checks = 12040
failures = 2
dh_sequencer_tb.sv:364: $finish called at 1200750000 (1ps)
"""

GOOD_SLOT = """array model: 64 cells from array.mem, 3 marginal, 0 noisy
array model: 64 cells from array.mem, 3 marginal, 0 noisy
reference: period 511 from each of 001, 1FF, 0B5 and 100, with all 511 non-zero states
FAIL at 1068.000 us: node 0: SLOT 16a SLOT_VALID 1 SLOT_ERR 0, expected 16b 1 0
cycle with d = 0: 511 FRAMEs
checks = 586846
failures = 1
dh_logic_tb.sv:692: $finish called at 146392750000 (1ps)
"""

GOOD_RESET = """array model: 64 cells from array.mem, 3 marginal, 0 noisy
unknown output bits before reset: 24 of 24
FAIL at 1.001 us, reset asserted, clock unknown: 20 unknown output bits, trig xxxxxxxx
FAIL at 2.001 us, reset held, clock unknown: 3 unknown output bits, trig 00000000
reset_samples = 214
reset_unknowns = 23
dh_sequencer_reset_tb.sv:151: $finish called at 257001000 (1ps)
"""

# Known arrays: cells 5, 19, 42 and 61 (rows 0, 2, 5 and 7) marginal, and at 16 rows cells 70, 101 and
# 127 (rows 8, 12 and 15) too; the rest of the bits a pattern
MARGINAL = {8: {5, 19, 42, 61}, 16: {5, 19, 42, 61, 70, 101, 127}}


def write_cells(path, rows=8):
    lines = ["// test array, N L R"]
    for i in range(8 * rows):
        normal = str(int((i * 7 + i // 8) % 3 == 0))
        lines.append(normal + "01" if i in MARGINAL[rows] else 3 * normal)
    path.write_text("\n".join(lines) + "\n")
    return path


def cell_arguments(folder):
    """Arguments that give the bench the known arrays of both builds."""
    return ["--cells", str(write_cells(folder / "array.mem")),
            "--cells128", str(write_cells(folder / "array128.mem", 16))]


def builds(out):
    """The bench's output split into the lines of each build, and its figures."""
    parts = re.split(r"^Build of (\d+) rows$", out, flags=re.MULTILINE)
    return {int(rows): text for rows, text in zip(parts[1::2], parts[2::2])}


def figure(out, name):
    return int(re.search(rf"^{name} = (\d+)$", out, re.MULTILINE).group(1))


# LOG PARSING

def test_good_logs_parse():
    assert logic.check_log(GOOD_BENCH, BENCH) == {"checks": 12040, "failures": 2}
    assert logic.check_log(GOOD_SLOT, SLOT) == {"checks": 586846, "failures": 1}
    assert logic.check_log(GOOD_RESET, RESET) == {"reset_samples": 214, "reset_unknowns": 23}


def test_log_of_the_wrong_row_count_fails():
    with pytest.raises(logic.BenchError, match="128 cells"):
        logic.check_log(GOOD_BENCH, BENCH, rows=16)
    text = GOOD_BENCH.replace("64 cells from", "128 cells from")
    assert logic.check_log(text, BENCH, rows=16)["checks"] == 12040


@pytest.mark.parametrize("line", ["failures = 2\n", "checks = 12040\n"])
def test_missing_summary_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.check_log(GOOD_BENCH.replace(line, ""), BENCH)


@pytest.mark.parametrize("value", ["2.0", "-2", "two", "", "2 3", "nan"])
def test_garbled_number_fails(value):
    with pytest.raises(logic.BenchError):
        logic.check_log(GOOD_BENCH.replace("failures = 2", f"failures = {value}"), BENCH)


def test_repeated_summary_line_fails():
    with pytest.raises(logic.BenchError):
        logic.check_log(GOOD_BENCH + "failures = 0\n", BENCH)


def test_fail_lines_must_agree_with_the_count():
    with pytest.raises(logic.BenchError):
        logic.check_log(GOOD_BENCH.replace("failures = 2", "failures = 0"), BENCH)
    with pytest.raises(logic.BenchError):
        logic.check_log(GOOD_RESET.replace("reset_unknowns = 23", "reset_unknowns = 0"), RESET)


def test_no_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.check_log(GOOD_BENCH.replace("checks = 12040", "checks = 0"), BENCH)


@pytest.mark.parametrize("line", [
    "FATAL: dh_array_model.sv:51: array model: cannot open the cell file x.mem\n",
    "time-out: the test ran past 3000 cycles\n",
])
def test_fatal_or_time_out_fails(line):
    with pytest.raises(logic.BenchError):
        logic.check_log(line + GOOD_BENCH, BENCH)


def test_log_without_finish_fails():
    text = GOOD_RESET.replace("$finish called", "stopped")
    with pytest.raises(logic.BenchError):
        logic.check_log(text, RESET)


# WHOLE RUNS IN ICARUS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not found")


@needs_icarus
def test_clean_sequencer_passes_at_both_row_counts(tmp_path, capsys):
    assert logic.main(["--root", str(ROOT), *cell_arguments(tmp_path), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in logic.FIGURES:
        assert figure(out, name) == figure(out, f"{name}_rows8") + figure(out, f"{name}_rows16")
    assert figure(out, "failures") == 0
    assert figure(out, "reset_unknowns") == 0
    parts = builds(out)
    assert sorted(parts) == [8, 16]
    for rows, text in parts.items():
        cells = 8 * rows
        assert f"{cells} cells from {tmp_path / 'array'}" in text
        assert f"{len(MARGINAL[rows])} marginal" in text
        assert f"mask read: {cells} of {cells} bits as expected" in text
        # The sequencer's outputs, then SLOT, SLOT_VALID and SLOT_ERR
        assert f"unknown output bits before reset: {2 * rows + 19} of {2 * rows + 19}" in text


@needs_icarus
def test_read_lengths_follow_the_row_count(tmp_path, capsys):
    assert logic.main(["--root", str(ROOT), *cell_arguments(tmp_path), "--out", str(tmp_path)]) == 0
    parts = builds(capsys.readouterr().out)
    lengths = {8: {"ID read": 69, "mask read": 119, "vote read": 208, "repeated screen": 567},
               16: {"ID read": 133, "mask read": 231, "vote read": 408, "repeated screen": 1127}}
    for rows, modes in lengths.items():
        for label, edge in modes.items():
            assert re.search(rf"^{label}: busy fell at edge {edge}$", parts[rows], re.MULTILINE)


def patched_copy(tmp_path, name):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, copy / part)
    shutil.copy(ROOT / "benches" / "logic.py", copy / "benches")
    (copy / "tests" / "cases").mkdir(parents=True)
    for case in (logic.CELLS, logic.NOISY, logic.CELLS128, logic.NOISY128):
        shutil.copy(ROOT / case, copy / case)
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    return copy


@needs_icarus
def test_same_skew_fault_is_counted_at_both_row_counts(tmp_path, capsys):
    copy = patched_copy(tmp_path, "same_skew")
    assert logic.main(["--root", str(copy), *cell_arguments(tmp_path), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    for rows, text in builds(out).items():
        cells = 8 * rows
        assert f"mask read: {cells - len(MARGINAL[rows])} of {cells} bits as expected" in text
        assert f"ID read: {cells} of {cells} bits as expected" in text
        assert figure(out, f"failures_rows{rows}") > len(MARGINAL[rows])


@needs_icarus
def test_vote_last_fault_is_counted_at_both_row_counts(tmp_path, capsys):
    copy = patched_copy(tmp_path, "vote_last")
    assert logic.main(["--root", str(copy), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    for rows, text in builds(out).items():
        cells = 8 * rows
        assert figure(out, f"failures_rows{rows}") > 0
        assert not re.search(rf"^vote read: {cells} of {cells} bits as expected", text, re.MULTILINE)
        # The fault touches the vote read only
        for label in ("repeated screen", "ID read", "mask read"):
            assert re.search(rf"^{label}: {cells} of {cells} bits as expected", text, re.MULTILINE)


@needs_icarus
def test_vote_modes_run_on_noisy_cells(tmp_path, capsys):
    assert logic.main(["--root", str(ROOT), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "failures") == 0
    for rows, text in builds(out).items():
        cells = 8 * rows
        noisy = int(re.search(r"logic_noisy(128)?.mem, \d+ marginal, (\d+) noisy", text).group(2))
        assert noisy >= rows
        for label in ("vote read", "repeated screen", "vote read after an ID read",
                      "repeated screen after a mask read"):
            assert f"{label}: {cells} of {cells} bits as expected" in text


@needs_icarus
@pytest.mark.parametrize("option", ["--cells", "--noisy", "--cells128", "--noisy128"])
def test_missing_array_file_fails(tmp_path, option):
    assert logic.main(["--root", str(ROOT), option, str(tmp_path / "none.mem"), "--out", str(tmp_path)]) == 1


@needs_icarus
@pytest.mark.parametrize("damage", ["short", "long", "garbled"])
@pytest.mark.parametrize("rows", [8, 16])
def test_damaged_array_file_fails(tmp_path, damage, rows):
    lines = write_cells(tmp_path / "array.mem", rows).read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "long":
        lines.append("000")
    else:
        lines[10] = "1x0"
    (tmp_path / "array.mem").write_text("\n".join(lines) + "\n")
    option = "--cells" if rows == 8 else "--cells128"
    assert logic.main(["--root", str(ROOT), option, str(tmp_path / "array.mem"), "--out", str(tmp_path)]) == 1


@needs_icarus
def test_array_file_of_the_other_row_count_fails(tmp_path):
    assert logic.main(["--root", str(ROOT), "--cells128", str(ROOT / logic.CELLS), "--out", str(tmp_path)]) == 1
    assert logic.main(["--root", str(ROOT), "--noisy", str(ROOT / logic.NOISY128), "--out", str(tmp_path)]) == 1


@needs_icarus
@pytest.mark.parametrize("damage", ["group", "blank", "digit"])
@pytest.mark.parametrize("rows", [8, 16])
def test_damaged_noisy_file_fails(tmp_path, damage, rows):
    committed = logic.NOISY if rows == 8 else logic.NOISY128
    lines = (ROOT / committed).read_text().splitlines()
    data = [i for i, line in enumerate(lines) if not line.startswith("//")]
    line = lines[data[5]]
    if damage == "group":
        lines[data[5]] = line[:-1]
    elif damage == "blank":
        lines[data[5]] = line.replace(" ", "", 1) + "0"
    else:
        lines[data[5]] = "2" + line[1:]
    (tmp_path / "noisy.mem").write_text("\n".join(lines) + "\n")
    option = "--noisy" if rows == 8 else "--noisy128"
    assert logic.main(["--root", str(ROOT), option, str(tmp_path / "noisy.mem"), "--out", str(tmp_path)]) == 1


@needs_icarus
def test_compile_error_at_one_row_count_fails(tmp_path, capsys):
    copy = patched_copy(tmp_path, "vote_last")
    rtl = copy / "rtl" / "dh_sequencer.sv"
    # A row counter of no bits, in the 16-row build only
    text = rtl.read_text().replace("ROW_W     = $clog2(ROWS);", "ROW_W     = ROWS == 16 ? 0 : $clog2(ROWS);")
    assert text != rtl.read_text()
    rtl.write_text(text)
    assert logic.main(["--root", str(copy), "--out", str(tmp_path / "run")]) == 1
    assert "iverilog failed on the bench test at 16 rows" in capsys.readouterr().err


# SLOT GENERATOR

def test_slot_test_is_listed_with_the_sequencer_figures():
    assert SLOT.top == "dh_logic_tb"
    assert SLOT.figures == ["checks", "failures"]
    assert set(logic.FIGURES) == {name for test in logic.TESTS for name in test.figures}
    assert "rtl/dh_slotgen.sv" in logic.RTL and "rtl/dh_logic.sv" in logic.RTL


def test_slot_log_fail_lines_must_agree_with_the_count():
    with pytest.raises(logic.BenchError):
        logic.check_log(GOOD_SLOT.replace("failures = 1", "failures = 0"), SLOT)


def test_slot_log_without_its_array_fails():
    with pytest.raises(logic.BenchError, match="64 cells"):
        logic.check_log(GOOD_SLOT.replace("64 cells", "128 cells"), SLOT)


def test_figures(out, name, rows):
    """Figures of one test and one build from the bench's line 'NAME test at ROWS rows: checks N, failures M'."""
    line = re.search(rf"^{name} test at {rows} rows: (.*)$", out, re.MULTILINE).group(1)
    return {key: int(value) for key, value in (part.split() for part in line.split(", "))}


test_figures.__test__ = False


@needs_icarus
def test_slot_bench_adds_to_the_checks_at_both_row_counts(tmp_path, capsys):
    assert logic.main(["--root", str(ROOT), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for rows in logic.BUILDS:
        bench = test_figures(out, "bench", rows)
        slot = test_figures(out, "slot", rows)
        assert slot["failures"] == 0
        # Two nodes, two checks each in every cycle, over 60 hops of 257 clocks at least
        assert slot["checks"] > 4 * 60 * 257
        assert figure(out, f"checks_rows{rows}") == bench["checks"] + slot["checks"]
        assert figure(out, f"failures_rows{rows}") == bench["failures"] + slot["failures"]
    parts = builds(out)
    for text in parts.values():
        assert "reference: period 511 from each of 001, 1FF, 0B5 and 100" in text
        assert "cycle with d = 0: 511 FRAMEs" in text


@needs_icarus
def test_slot_tap_fault_is_counted_at_both_row_counts(tmp_path, capsys):
    copy = patched_copy(tmp_path, "slot_tap")
    assert logic.main(["--root", str(copy), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert figure(out, "failures") > 0
    for rows in logic.BUILDS:
        # The fault is in the slot generator alone: the sequencer's bench still passes.
        assert test_figures(out, "bench", rows)["failures"] == 0
        assert test_figures(out, "slot", rows)["failures"] > 0
        # The bench prints the first FAIL lines; the log holds them all.
        log = (tmp_path / "run" / f"dh_logic_tb_rows{rows}.log").read_text()
        assert re.search(r"^FAIL .*in step on the new seeds, frame", log, re.MULTILINE)
        assert re.search(r"^FAIL .*hop with d = 0 and 255, node 1", log, re.MULTILINE)


@needs_icarus
def test_compile_error_in_the_slot_generator_fails(tmp_path, capsys):
    copy = patched_copy(tmp_path, "vote_last")
    rtl = copy / "rtl" / "dh_slotgen.sv"
    text = rtl.read_text().replace("steps_left != 9'd0;", "steps_left != ;")
    assert text != rtl.read_text()
    rtl.write_text(text)
    assert logic.main(["--root", str(copy), "--out", str(tmp_path / "run")]) == 1
    # Every test compiles the whole RTL, so the first one stops.
    err = capsys.readouterr().err
    assert "iverilog failed on the bench test at 8 rows" in err and "dh_slotgen.sv" in err
