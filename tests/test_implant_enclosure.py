"""The implant enclosure deck (layout/implant_enclosure.drc) on small drawn cases with known answers."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "layout" / "implant_enclosure.drc"

# Each case is boxes in um: (layer, datatype, x0, y0, x1, y1). A 1 x 1 um diffusion with its implant
# 0.2 um round it unless the case says otherwise.
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
CASES = {
    # psdm 0.08 um past the right edge of a p+ diffusion
    "short": ([(*DIFF, 0, 0, 1, 1), (*PSDM, -0.2, -0.2, 1.08, 1.2)], {"psd.5a": 1, "nsd.5a": 0, "implant": 0}),
    "exact": ([(*DIFF, 0, 0, 1, 1), (*PSDM, -0.125, -0.125, 1.125, 1.125)], {"psd.5a": 0, "nsd.5a": 0, "implant": 0}),
    # the diffusion's edge on the implant's edge, with nsdm but no n+ active beyond it
    "flush": ([(*DIFF, 0, 0, 1, 1), (*PSDM, -0.2, -0.2, 1, 1.2), (*NSDM, 1, -0.2, 1.5, 1.2)],
              {"psd.5a": 1, "nsd.5a": 0, "implant": 0}),
    "n_short": ([(*TAP, 0, 0, 1, 1), (*NSDM, -0.2, -0.1, 1.2, 1.2)], {"psd.5a": 0, "nsd.5a": 1, "implant": 0}),
    # an n+ diffusion butting a p+ tap, each implant stopping on the shared edge
    "butting": ([(*DIFF, 0, 0, 1, 1), (*TAP, 1, 0, 1.5, 1), (*NSDM, -0.2, -0.2, 1, 1.2),
                 (*PSDM, 1, -0.2, 1.7, 1.2)], {"psd.5a": 0, "nsd.5a": 0, "implant": 0}),
    # a diffusion half out of its implant
    "bare": ([(*DIFF, 0, 0, 1, 1), (*PSDM, -0.2, -0.2, 0.5, 1.2)], {"implant": 1}),
}

# One KLayout process draws every case, each into its own GDS with its top cell "case".
DRAW = """
import pya
for out, boxes in {cases}:
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, datatype, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(out)
"""


def klayout():
    path = shutil.which("klayout")
    if path is None:
        pytest.fail("klayout is not on PATH")
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("implant_cases")
    cases = [(str(folder / f"{name}.gds"), boxes) for name, (boxes, _) in sorted(CASES.items())]
    script = folder / "draw.py"
    script.write_text(DRAW.format(cases=cases))
    subprocess.run([klayout(), "-b", "-r", str(script)], check=True, capture_output=True, timeout=60)
    return folder


def run_deck(gds):
    result = subprocess.run([klayout(), "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", "top_cell=case"],
                            capture_output=True, text=True, timeout=60)
    counts = {match[0]: int(match[1]) for match in re.findall(r"^case (\S+): (\d+)", result.stdout, re.M)}
    return result.returncode, counts, result.stdout


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answers(drawn, name):
    _, expected = CASES[name]
    status, counts, stdout = run_deck(drawn / f"{name}.gds")
    assert {"psd.5a", "nsd.5a", "implant"} <= counts.keys(), stdout
    for rule, count in expected.items():
        assert counts[rule] == count, (rule, stdout)
    total = sum(counts[rule] for rule in ("psd.5a", "nsd.5a", "implant"))
    assert f"case implant enclosure: {total} markers" in stdout
    assert (status != 0) == (total > 0), stdout


def test_missing_input_fails(tmp_path):
    result = subprocess.run([klayout(), "-b", "-r", str(DECK), "-rd", f"input={tmp_path / 'none.gds'}",
                             "-rd", "top_cell=case"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "implant enclosure:" not in result.stdout
