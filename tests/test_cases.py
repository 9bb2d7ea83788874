import numpy as np
import pytest

from dhomark import cases, model
from tests.test_logic_bench import ROOT

COMMITTED = ROOT / "tests" / "cases" / "logic_noisy.mem"
COMMITTED128 = ROOT / "tests" / "cases" / "logic_noisy128.mem"
STEADY128 = ROOT / "tests" / "cases" / "logic_array128.mem"


def data_lines(text):
    return [line for line in text.splitlines() if not line.startswith("//")]


def committed_reads(path=COMMITTED):
    rows = []
    for line in data_lines(path.read_text()):
        groups = line.split(" ")
        rows.append([[int(bit) for bit in group] for group in groups])
    return np.array(rows, dtype=np.int8)


def test_committed_file_is_the_generators_output(tmp_path):
    written = tmp_path / "noisy.mem"
    cases.write_cases(written, cases.SEED)
    committed = COMMITTED.read_text().splitlines()
    assert committed[1] == f"// python3 -m dhomark.cases tests/cases/logic_noisy.mem --seed {cases.SEED}"
    assert data_lines(written.read_text()) == data_lines(COMMITTED.read_text())


def test_file_holds_64_cells_of_three_groups_of_five_reads():
    reads = committed_reads()
    assert reads.shape == (64, 3, cases.READS)
    assert set(np.unique(reads).tolist()) <= {0, 1}


def test_every_row_has_cells_that_a_single_read_gets_wrong():
    reads = committed_reads().reshape(8, 8, 3, cases.READS)
    vote = cases.majority(reads[..., 0, :])
    mask = cases.screen(reads)
    for r in range(8):
        normal = reads[r, :, 0, :]
        pairs = reads[r, :, 1, :] != reads[r, :, 2, :]
        assert np.any(normal[:, -1] != vote[r]), f"row {r}: no cell whose last read loses the vote"
        assert np.any(normal[:, 0] != vote[r]), f"row {r}: no cell whose first read loses the vote"
        assert np.any(~pairs[:, -1] & (mask[r] == 1)), f"row {r}: no cell that only an earlier pair masks"
        assert np.any(~pairs[:, 0] & (mask[r] == 1)), f"row {r}: no cell that only a later pair masks"


def test_majority_and_screen_on_known_reads():
    reads = np.array([[[1, 1, 0, 0, 1], [0, 0, 0, 0, 0], [0, 0, 0, 0, 0]],
                      [[0, 1, 0, 1, 0], [1, 1, 1, 1, 1], [1, 1, 1, 1, 0]]], dtype=np.int8)
    assert cases.majority(reads[:, 0, :]).tolist() == [1, 0]
    assert cases.screen(reads).tolist() == [0, 1]


def test_header_rows_match_the_data():
    reads = committed_reads().reshape(8, 8, 3, cases.READS)
    header = [line for line in COMMITTED.read_text().splitlines() if line.startswith("// Row ")]
    for r, line in enumerate(header):
        vote = "".join(map(str, cases.majority(reads[r, :, 0, :])))
        mask = "".join(map(str, cases.screen(reads[r])))
        assert f"majority {vote}, screen mask {mask}" in line


# 16 ROWS

def command_options(path):
    """Seed and row count from the generator command in a file's second line."""
    command = path.read_text().splitlines()[1].split()
    assert "--rows" in command
    return int(command[command.index("--seed") + 1]), int(command[command.index("--rows") + 1])


def test_committed_128_cell_noisy_file_is_the_generators_output(tmp_path):
    seed, rows = command_options(COMMITTED128)
    assert rows == 16
    assert COMMITTED128.read_text().splitlines()[1] == \
        f"// python3 -m dhomark.cases tests/cases/logic_noisy128.mem --seed {seed} --rows 16"
    written = tmp_path / "noisy128.mem"
    cases.write_cases(written, seed, rows)
    assert data_lines(written.read_text()) == data_lines(COMMITTED128.read_text())


def test_128_cell_noisy_file_has_every_kind_in_every_row():
    reads = committed_reads(COMMITTED128)
    assert reads.shape == (128, 3, cases.READS)
    reads = reads.reshape(16, 8, 3, cases.READS)
    vote = cases.majority(reads[..., 0, :])
    mask = cases.screen(reads)
    for r in range(16):
        normal = reads[r, :, 0, :]
        pairs = reads[r, :, 1, :] != reads[r, :, 2, :]
        assert np.any(normal[:, -1] != vote[r]), f"row {r}: no cell whose last read loses the vote"
        assert np.any(normal[:, 0] != vote[r]), f"row {r}: no cell whose first read loses the vote"
        assert np.any(~pairs[:, -1] & (mask[r] == 1)), f"row {r}: no cell that only an earlier pair masks"
        assert np.any(~pairs[:, 0] & (mask[r] == 1)), f"row {r}: no cell that only a later pair masks"
    header = [line for line in COMMITTED128.read_text().splitlines() if line.startswith("// Row ")]
    assert len(header) == 16


def test_committed_128_cell_steady_file_is_the_generators_output(tmp_path):
    seed, rows = command_options(STEADY128)
    assert rows == 16
    assert STEADY128.read_text().splitlines()[1] == \
        f"// python3 -m dhomark.model cases tests/cases/logic_array128.mem --seed {seed} --rows 16"
    written = tmp_path / "array128.mem"
    model.write_cases(written, seed, rows)
    assert data_lines(written.read_text()) == data_lines(STEADY128.read_text())


def test_128_cell_steady_file_has_marginal_cells_in_the_last_row():
    data = data_lines(STEADY128.read_text())
    assert len(data) == 128
    assert all(len(line) == 3 and set(line) <= {"0", "1"} for line in data)
    bits = np.array([[int(bit) for bit in line] for line in data])
    marginal = np.flatnonzero(bits[:, 1] != bits[:, 2])
    assert 15 in set(marginal // 8)
    assert len(set(marginal // 8)) >= 3


def test_row_count_is_refused_without_a_marginal_cell_in_the_last_row():
    steady = np.zeros((128, 3), dtype=int)
    steady[[3, 20, 40, 50, 60, 63], 2] = 1   # marginal cells in rows 0 to 7 only
    with pytest.raises(ValueError, match="row 15"):
        model.check_cases(steady)
    steady[125, 2] = 1
    assert model.check_cases(steady).size == 7


def test_eight_row_files_keep_their_commands():
    assert "--rows" not in COMMITTED.read_text().splitlines()[1]
    assert "--rows" not in (ROOT / "tests" / "cases" / "logic_array.mem").read_text().splitlines()[1]
