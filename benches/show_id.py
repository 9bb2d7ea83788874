import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(id_low|id_high|mask_row0)\s*=\s*(\d+)\s*$", re.MULTILINE)


def read_id(post_log):
    """64-bit ID and row-0 test-mode mask from one macro run's post.log."""
    figures = dict(FIGURE.findall(Path(post_log).read_text()))
    missing = {"id_low", "id_high", "mask_row0"} - figures.keys()
    if missing:
        raise ValueError(f"{post_log} has no {', '.join(sorted(missing))}")
    low, high, mask = (int(figures[name]) for name in ("id_low", "id_high", "mask_row0"))
    if low >= 1 << 32 or high >= 1 << 32 or mask >= 1 << 8:
        raise ValueError(f"{post_log}: a figure is wider than its field")
    return high << 32 | low, mask


def main(folder):
    logs = sorted(Path(folder).glob("*_sample_*/post.log"))
    if not logs:
        raise SystemExit(f"no macro run under {folder}")
    print("Bit i = 8 x row + column is bit i of the ID, and the first bit out of SDO is bit 0.")
    for log in logs:
        identity, mask = read_id(log)
        print(f"{log.parent.name}: ID 0x{identity:016x}, row-0 mask 0x{mask:02x} (bit c = column c)")


if __name__ == "__main__":
    main(sys.argv[1])
