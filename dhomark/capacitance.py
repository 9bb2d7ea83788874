import re
from collections import namedtuple
from pathlib import Path

PIECE = "__"           # VL__2 is a piece of VL in a resistance extraction
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;].*|//.*")

Capacitor = namedtuple("Capacitor", "name first second farads")


class CapacitanceError(Exception):
    pass


def parse_value(text):
    """A SPICE number with its scale and unit letters (0.52fF, 1.2e-15, 3a)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise CapacitanceError(f"not a SPICE number: {text!r}")
    number, scale, _unit = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def subcircuit_lines(text, cell):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CapacitanceError("continuation line before any line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    starts = [index for index, line in enumerate(joined)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise CapacitanceError(f"{len(starts)} definitions of subcircuit {cell}, expected one")

    body = []
    for line in joined[starts[0] + 1:]:
        word = line.split()[0].lower()
        if word == ".ends":
            return body
        if word == ".subckt":
            raise CapacitanceError(f"subcircuit inside {cell}, expected a flat netlist")
        body.append(line)
    raise CapacitanceError(f"subcircuit {cell} has no .ends")


def read_capacitors(path, cell):
    """Every C element of subcircuit `cell` in a SPICE netlist, on nets named in capitals."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapacitanceError(f"cannot read {path}: {error}") from error

    capacitors = []
    for line in subcircuit_lines(text, cell):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise CapacitanceError(f"{path}: capacitor line {line!r} is not NAME NET NET VALUE")
        farads = parse_value(fields[3])
        if farads < 0:
            raise CapacitanceError(f"{path}: negative capacitor {line!r}")
        capacitors.append(Capacitor(fields[0], net_name(fields[1]), net_name(fields[2]), farads))
    return capacitors


def net_name(node):
    return node.upper().partition(PIECE)[0] or node.upper()


def between(capacitors, net, others):
    """Total capacitance from `net` to any net of `others`."""
    net = net.upper()
    others = {other.upper() for other in others}
    total = 0.0
    for capacitor in capacitors:
        if (capacitor.first == net and capacitor.second in others
                or capacitor.second == net and capacitor.first in others):
            total += capacitor.farads
    return total


def layout_figures(capacitors):
    """(TRIGP-to-VL less TRIGP-to-VR, VL-to-ground less VR-to-ground), in farads.

    Ground is every net that holds still while the latch races: all but TRIGP,
    which releases the race, and the other latch node, whose coupling is shared.
    Every one of VL, VR and TRIGP must carry a capacitor, because a net that
    has lost its name in the extraction would otherwise read as zero.
    """
    for net in ("VL", "VR", "TRIGP"):
        if not any(net in (capacitor.first, capacitor.second) for capacitor in capacitors):
            raise CapacitanceError(f"no capacitor on {net} in the extracted netlist")
    nets = {capacitor.first for capacitor in capacitors} | {capacitor.second for capacitor in capacitors}
    coupling = between(capacitors, "TRIGP", ["VL"]) - between(capacitors, "TRIGP", ["VR"])
    grounded = (between(capacitors, "VL", nets - {"VL", "VR", "TRIGP"})
                - between(capacitors, "VR", nets - {"VL", "VR", "TRIGP"}))
    return coupling, grounded


def same_capacitors(first, second, tolerance=1e-21):
    """True when both lists hold the same capacitors, whatever their names and order."""
    def key(capacitors):
        return sorted((tuple(sorted((capacitor.first, capacitor.second))), capacitor.farads)
                      for capacitor in capacitors)
    first, second = key(first), key(second)
    return len(first) == len(second) and all(
        nets_a == nets_b and abs(value_a - value_b) <= tolerance
        for (nets_a, value_a), (nets_b, value_b) in zip(first, second))


def extracted_figures(netlist, schematic, cell):
    """layout_figures of `cell` in `netlist`, or None when that holds the schematic's own capacitors.

    The schematic holds no capacitor or only its estimated wire loads, and an
    extraction never reproduces them exactly.
    """
    capacitors = read_capacitors(netlist, cell)
    if same_capacitors(capacitors, read_capacitors(schematic, cell)):
        return None
    return layout_figures(capacitors)
