import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("show_id", ROOT / "benches" / "show_id.py")
show_id = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(show_id)


def post_log(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    return path


def test_id_puts_id_high_above_id_low(tmp_path):
    log = post_log(tmp_path, "bits_matched = 64\nid_low = 1\nid_high = 2147483648\nmask_row0 = 5\n")
    assert show_id.read_id(log) == (0x8000000000000001, 5)


def test_id_keeps_the_halves_apart_in_either_order(tmp_path):
    log = post_log(tmp_path, "id_high = 1\nid_low = 4294967295\nmask_row0 = 128\n")
    assert show_id.read_id(log) == (0x1FFFFFFFF, 128)


def test_id_rejects_a_missing_or_wide_figure(tmp_path):
    with pytest.raises(ValueError):
        show_id.read_id(post_log(tmp_path, "id_low = 1\nid_high = 2\n"))
    with pytest.raises(ValueError):
        show_id.read_id(post_log(tmp_path, "id_low = 4294967296\nid_high = 2\nmask_row0 = 0\n"))
    with pytest.raises(ValueError):
        show_id.read_id(post_log(tmp_path, "id_low = 1.5e9\nid_high = 2\nmask_row0 = 0\n"))
