"""The macro's two views: dh_macro (the drawn macro's LVS reference) and dh_macro_sim (the decks'
view) differ only by the dummy ring and the stated wire estimates (the design review's M1)."""
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_levels():
    spec = importlib.util.spec_from_file_location("make_levels", ROOT / "levels" / "make_levels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


def test_committed_views_are_the_generator_output():
    levels = load_levels()
    assert (ROOT / "levels" / "dh_macro.spice").read_text() == "\n".join(levels.macro()) + "\n"
    assert (ROOT / "levels" / "dh_macro_sim.spice").read_text() == "\n".join(levels.macro_sim()) + "\n"


def test_reference_has_the_ring_and_no_ideal_element():
    ports, body = subckt(ROOT / "levels" / "dh_macro.spice", "dh_macro")
    assert all(words[0][0] == "X" for words in body)
    assert [words[-1] for words in body if words[0] == "XARRAY"] == ["dh_array"]
    assert "dh_core" not in {words[-1] for words in body}


def test_views_differ_only_by_ring_and_estimates():
    ref_ports, reference = subckt(ROOT / "levels" / "dh_macro.spice", "dh_macro")
    sim_ports, simulated = subckt(ROOT / "levels" / "dh_macro_sim.spice", "dh_macro_sim")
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
    ring = {"dh_core": "dh_array"}
    rebuilt = sorted((words[0], tuple(joined.get(node, node) for node in words[1:-1]), ring.get(words[-1], words[-1]))
                     for words in instances)
    expected = sorted((words[0], tuple(words[1:-1]), words[-1]) for words in reference)
    assert rebuilt == expected


def test_array_and_core_have_the_same_ports():
    core_ports, core = subckt(ROOT / "levels" / "dh_array.spice", "dh_core")
    array_ports, array = subckt(ROOT / "levels" / "dh_array.spice", "dh_array")
    assert core_ports == array_ports
    assert len(core) == 64
    assert len([words for words in array if words[0].startswith("XD")]) == 10 * 10 - 64
