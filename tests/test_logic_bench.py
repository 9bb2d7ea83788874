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

BENCH, RESET = logic.TESTS

GOOD_BENCH = """array model: 64 cells from array.mem, 3 marginal
FAIL at 87.000 us: mask read, cycle 8: skl_en is 1, expected 0
FAIL at 87.500 us: row 0, second generation with skew left, expected right
ID read: 64 of 64 bits as expected, 2 failures so far
checks = 12040
failures = 2
dh_sequencer_tb.sv:364: $finish called at 1200750000 (1ps)
"""

GOOD_RESET = """unknown output bits before reset: 24 of 24
FAIL at 1.001 us, reset asserted, clock unknown: 20 unknown output bits, trig xxxxxxxx
FAIL at 2.001 us, reset held, clock unknown: 3 unknown output bits, trig 00000000
reset_samples = 214
reset_unknowns = 23
dh_sequencer_reset_tb.sv:151: $finish called at 257001000 (1ps)
"""

# Known array: cells 5, 19, 42 and 61 (rows 0, 2, 5 and 7) marginal, the rest of the bits a pattern
MARGINAL = {5, 19, 42, 61}


def write_cells(path):
    lines = ["// test array, N L R"]
    for i in range(64):
        normal = str(int((i * 7 + i // 8) % 3 == 0))
        lines.append(normal + "01" if i in MARGINAL else 3 * normal)
    path.write_text("\n".join(lines) + "\n")
    return path


# LOG PARSING

def test_good_logs_parse():
    assert logic.check_log(GOOD_BENCH, BENCH) == {"checks": 12040, "failures": 2}
    assert logic.check_log(GOOD_RESET, RESET) == {"reset_samples": 214, "reset_unknowns": 23}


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
def test_clean_sequencer_passes(tmp_path, capsys):
    cells = write_cells(tmp_path / "array.mem")
    assert logic.main(["--root", str(ROOT), "--cells", str(cells), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 0\n" in out
    assert "reset_unknowns = 0\n" in out
    assert f"{len(MARGINAL)} marginal" in out
    assert "mask read: 64 of 64 bits as expected" in out


@needs_icarus
def test_same_skew_fault_is_counted(tmp_path, capsys):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, copy / part)
    shutil.copy(ROOT / "benches" / "logic.py", copy / "benches")
    (copy / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / logic.NOISY, copy / logic.NOISY)
    patch = ROOT / "tests" / "faults" / "same_skew.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    cells = write_cells(tmp_path / "array.mem")
    assert logic.main(["--root", str(copy), "--cells", str(cells), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    failures = int(out.split("failures = ")[1].split()[0])
    assert f"mask read: {64 - len(MARGINAL)} of 64 bits as expected" in out
    assert "ID read: 64 of 64 bits as expected" in out
    assert failures > len(MARGINAL)


@needs_icarus
def test_missing_array_file_fails(tmp_path):
    assert logic.main(["--root", str(ROOT), "--cells", str(tmp_path / "none.mem"),
                       "--out", str(tmp_path)]) == 1


@needs_icarus
@pytest.mark.parametrize("damage", ["short", "long", "garbled"])
def test_damaged_array_file_fails(tmp_path, damage):
    lines = write_cells(tmp_path / "array.mem").read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "long":
        lines.append("000")
    else:
        lines[10] = "1x0"
    (tmp_path / "array.mem").write_text("\n".join(lines) + "\n")
    assert logic.main(["--root", str(ROOT), "--cells", str(tmp_path / "array.mem"),
                       "--out", str(tmp_path)]) == 1


def patched_copy(tmp_path, name):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, copy / part)
    shutil.copy(ROOT / "benches" / "logic.py", copy / "benches")
    (copy / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / logic.NOISY, copy / logic.NOISY)
    shutil.copy(ROOT / logic.CELLS, copy / logic.CELLS)
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    return copy


@needs_icarus
def test_vote_last_fault_is_counted(tmp_path, capsys):
    copy = patched_copy(tmp_path, "vote_last")
    assert logic.main(["--root", str(copy), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    failures = int(out.split("failures = ")[1].split()[0])
    assert failures > 0
    assert not re.search(r"^vote read: 64 of 64 bits as expected", out, re.MULTILINE)
    # The fault touches the vote read only
    for label in ("repeated screen", "ID read", "mask read"):
        assert re.search(rf"^{label}: 64 of 64 bits as expected", out, re.MULTILINE)


@needs_icarus
def test_vote_modes_run_on_noisy_cells(tmp_path, capsys):
    assert logic.main(["--root", str(ROOT), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 0\n" in out
    noisy = int(re.search(r"logic_noisy.mem, \d+ marginal, (\d+) noisy", out).group(1))
    assert noisy >= 8
    for label in ("vote read", "repeated screen", "vote read after an ID read",
                  "repeated screen after a mask read"):
        assert f"{label}: 64 of 64 bits as expected" in out


@needs_icarus
def test_missing_noisy_file_fails(tmp_path):
    assert logic.main(["--root", str(ROOT), "--noisy", str(tmp_path / "none.mem"),
                       "--out", str(tmp_path)]) == 1


@needs_icarus
@pytest.mark.parametrize("damage", ["group", "blank", "digit"])
def test_damaged_noisy_file_fails(tmp_path, damage):
    lines = (ROOT / logic.NOISY).read_text().splitlines()
    data = [i for i, line in enumerate(lines) if not line.startswith("//")]
    line = lines[data[5]]
    if damage == "group":
        lines[data[5]] = line[:-1]
    elif damage == "blank":
        lines[data[5]] = line.replace(" ", "", 1) + "0"
    else:
        lines[data[5]] = "2" + line[1:]
    (tmp_path / "noisy.mem").write_text("\n".join(lines) + "\n")
    assert logic.main(["--root", str(ROOT), "--noisy", str(tmp_path / "noisy.mem"),
                       "--out", str(tmp_path)]) == 1
