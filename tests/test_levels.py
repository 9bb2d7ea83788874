"""The macro's two views, at both row counts: dh_macro (the drawn macro's LVS reference) and
dh_macro_sim (the decks' view) differ only by the dummy ring and the stated wire estimates (the
design review's M1); dh_macro128 and dh_macro128_sim likewise."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "levels"
ROWS = (8, 16)


def load_levels():
    spec = importlib.util.spec_from_file_location("make_levels", LEVELS / "make_levels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


levels = load_levels()


def subckt(path, name):
    """Ports and element lines of one subcircuit of a SPICE file."""
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line)]
    assert len(starts) == 1, f"{path}: {len(starts)} subcircuits {name}"
    ports = lines[starts[0]].split()[2:]
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            return ports, body
        if line.strip() and not line.startswith("*"):
            body.append(line.split())
    raise AssertionError(f"{path}: {name} has no .ends")


def view(rows, base):
    """Path and subcircuit name of one view of the variant with `rows` rows."""
    name = levels.names(rows)[base]
    return LEVELS / f"{name}.spice", name


def test_variant_names():
    assert levels.names(8) == {"dh_core": "dh_core", "dh_array": "dh_array", "dh_macro": "dh_macro",
                               "dh_macro_sim": "dh_macro_sim"}
    assert levels.names(16) == {"dh_core": "dh_core128", "dh_array": "dh_array128", "dh_macro": "dh_macro128",
                                "dh_macro_sim": "dh_macro128_sim"}


@pytest.mark.parametrize("rows", ROWS)
def test_committed_views_are_the_generator_output(rows):
    names = levels.names(rows)
    assert (LEVELS / f"{names['dh_array']}.spice").read_text() == "\n".join(levels.array(rows)) + "\n"
    assert (LEVELS / f"{names['dh_macro']}.spice").read_text() == "\n".join(levels.macro(rows)) + "\n"
    assert (LEVELS / f"{names['dh_macro_sim']}.spice").read_text() == "\n".join(levels.macro_sim(rows)) + "\n"


def test_the_first_variant_is_the_default():
    assert levels.array() == levels.array(8)
    assert levels.macro() == levels.macro(8)
    assert levels.macro_sim() == levels.macro_sim(8)


@pytest.mark.parametrize("rows", ROWS)
def test_reference_has_the_ring_and_no_ideal_element(rows):
    ports, body = subckt(*view(rows, "dh_macro"))
    assert all(words[0][0] == "X" for words in body)
    assert [words[-1] for words in body if words[0] == "XARRAY"] == [levels.names(rows)["dh_array"]]
    assert levels.names(rows)["dh_core"] not in {words[-1] for words in body}
    assert len([words for words in body if words[-1] == "dh_trigdrv"]) == rows
    assert len([words for words in body if words[-1] == "dh_wldrv"]) == rows


@pytest.mark.parametrize("rows", ROWS)
def test_views_differ_only_by_ring_and_estimates(rows):
    ref_ports, reference = subckt(*view(rows, "dh_macro"))
    sim_ports, simulated = subckt(*view(rows, "dh_macro_sim"))
    assert ref_ports == sim_ports

    # The estimates: a capacitor to VSS at each end of a line and one resistor between the ends.
    instances = [words for words in simulated if words[0][0] == "X"]
    others = [words for words in simulated if words[0][0] != "X"]
    joined = {}
    for words in others:
        kind = words[0][0]
        assert kind in "RC", f"unexpected element {words[0]}"
        assert words[0][1] == "W", f"{words[0]} is not a stated wire estimate"
        if kind == "C":
            assert words[2] == "VSS" and words[3].endswith("f")
        else:
            near, far = words[1], words[2]
            assert far == f"{near}_far", words
            joined[far] = near
    assert joined, "no estimated line in the simulated view"
    capacitors = [words for words in others if words[0][0] == "C"]
    assert len(capacitors) == 2 * len(joined)
    assert {words[1] for words in capacitors} == set(joined) | set(joined.values())

    # Joining each line's two ends and putting the ring back gives the reference.
    names = levels.names(rows)
    ring = {names["dh_core"]: names["dh_array"]}
    rebuilt = sorted((words[0], tuple(joined.get(node, node) for node in words[1:-1]), ring.get(words[-1], words[-1]))
                     for words in instances)
    expected = sorted((words[0], tuple(words[1:-1]), words[-1]) for words in reference)
    assert rebuilt == expected


@pytest.mark.parametrize("rows", ROWS)
def test_array_and_core_have_the_same_ports(rows):
    path, array = view(rows, "dh_array")
    core_ports, core = subckt(path, levels.names(rows)["dh_core"])
    array_ports, body = subckt(path, array)
    assert core_ports == array_ports
    assert core_ports == (["VDD", "VSS"] + [f"TRIGN{r}" for r in range(rows)] + [f"TRIGP{r}" for r in range(rows)]
                          + ["SKL", "SKR"] + [f"WL{r}" for r in range(rows)]
                          + [f"BL{c}" for c in range(8)] + [f"BLB{c}" for c in range(8)])
    assert len(core) == rows * 8
    assert len([words for words in body if words[0].startswith("XD")]) == (rows + 2) * 10 - rows * 8


def test_the_128_bit_ports_are_the_64_bit_ports_with_eight_more_rows():
    ports, _ = subckt(*view(8, "dh_macro"))
    wide, _ = subckt(*view(16, "dh_macro"))
    extra = {f"{name}{r}" for name in ("TRIG", "WL_EN") for r in range(8, 16)}
    assert [port for port in wide if port not in extra] == ports
    assert [port for port in wide if port.startswith("TRIG")] == [f"TRIG{r}" for r in range(16)]
    assert [port for port in wide if port.startswith("WL_EN")] == [f"WL_EN{r}" for r in range(16)]


def test_only_the_bitline_and_skew_resistance_grow_with_the_rows():
    """The row lines, the control straps and every wire capacitance are the same at 16 rows; the
    bitlines and skew lines run across twice the core, so only their resistance grows."""
    _, short = subckt(*view(8, "dh_macro_sim"))
    _, wide = subckt(*view(16, "dh_macro_sim"))
    short = {words[0]: words[1:] for words in short if words[0][0] in "RC"}
    wide = {words[0]: words[1:] for words in wide if words[0][0] in "RC"}

    # Rows 8 to 15 carry the same row-line estimates as row 0.
    row_line = re.compile(r"([RC]W(?:TG|TN|TP|WL))(\d+)([AB]?)")
    added = {}
    for name in set(wide) - set(short):
        kind, row, end = row_line.fullmatch(name).groups()
        assert int(row) >= 8, name
        added[name] = f"{kind}0{end}"
    assert len(added) == 8 * (4 * 3)
    for name, first in added.items():
        assert wide[name][-1] == short[first][-1], name

    changed = {name for name in short if wide[name] != short[name]}
    assert changed == {f"RW{line}" for line in [f"BL{c}" for c in range(8)] + [f"BLB{c}" for c in range(8)]
                       + ["SKL", "SKR"]}
    for name in changed:
        assert float(wide[name][-1]) > float(short[name][-1])
