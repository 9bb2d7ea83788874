import numpy as np

from dhomark import cases
from tests.test_logic_bench import ROOT

COMMITTED = ROOT / "tests" / "cases" / "logic_noisy.mem"


def data_lines(text):
    return [line for line in text.splitlines() if not line.startswith("//")]


def committed_reads():
    rows = []
    for line in data_lines(COMMITTED.read_text()):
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
