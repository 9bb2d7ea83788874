"""Write the macro deck for the flat extraction of the drawn macro, from the decks' own macro deck.

Usage: python3 benches/macro_flat.py EXTRACTED DECK PROBES

EXTRACTED is the flat netlist of dh_macro that `signoff extract` writes (ring, every leaf and every
wire of the drawn macro in one subcircuit, with the LVS reference's port order). DECK is the deck
written from benches/macro.sp, PROBES a JSON file for benches/macro_post.py --probes.

benches/macro.sp simulates dh_macro_sim, whose hierarchy names the probes: xm.xarray.xrRcC.vl for a
cell's latch node, and xm.trignR_far, xm.trigpR_far, xm.wlR_far, xm.blC_far, xm.blbC_far for the far
end of a line behind its stated series resistance. The deck written here is that deck with three
changes and no other: the two .include lines of the levels go (signoff supplies the extraction), the
instance takes dh_macro in place of dh_macro_sim, and each probe is renamed to its net in the flat
netlist. A flat net is the schematic's path joined by underscores (xarray/xcore/xr0c0/vl is
xarray_xcore_xr0c0_vl). With resistance extracted a net is split into pieces, NET__*, and a line's
far end is the piece at the gate of the row's cell farthest, in series resistance, from the row's
driver (for a bitline: the piece at the column amplifier's input farthest from the column's cells).
With capacitance only each net is one node, and every probe of a line is that node.

Any line of benches/macro.sp that this script does not expect stops it, so the two decks cannot drift
apart silently.
"""
import heapq
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "benches" / "macro.sp"
LEVELS = {".include $ROOT/levels/dh_array.spice", ".include $ROOT/levels/dh_macro_sim.spice"}
ROWS = COLUMNS = 8
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
# Device terminals that belong to core cell (row, column): its own inner nets and its branch nodes.
CELL_NET = re.compile(r"^xarray_xcore_(?:xr|s[lr]_r)(\d)c(\d)_?")
PROBE = re.compile(r"v\(xm\.([^)]+)\)")
LATCH = re.compile(r"^xarray\.xr(\d)c(\d)\.(vl|vr)$")
LINE = re.compile(r"^(trign|trigp|wl|blb|bl)(\d)_far$")


def net_of(node):
    """The net that a node belongs to: a piece NET__* of a resistance extraction is NET."""
    return node.split("__")[0]


class Netlist:
    """The devices and wire resistors of one flat extracted subcircuit, node names lowercased."""

    def __init__(self, text):
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        self.nodes = set()
        self.devices = []                  # (drain, gate, source) of each MOSFET
        self.others = 0                    # other devices: capacitors, resistors of the kit
        self.capacitors = 0                # extracted wire capacitances
        self.wires = defaultdict(list)     # node -> [(node, ohms)]
        subcircuits = 0
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                subcircuits += 1
                self.nodes.update(word.lower() for word in words[2:])
            elif head.startswith(".ends"):
                continue
            elif head[0] == "x":
                model = next((word for word in words if MOS.match(word)), None)
                if model is not None:
                    drain, gate, source = (word.lower() for word in words[1:4])
                    self.devices.append((drain, gate, source))
                    self.nodes.update((drain, gate, source))
                else:
                    self.others += 1
                    self.nodes.update(word.lower() for word in words[1:] if "=" not in word
                                      and not word.startswith("sky130"))
            elif head[0] == "r":
                first, second, ohms = words[1].lower(), words[2].lower(), parse_value(words[3])
                self.wires[first].append((second, ohms))
                self.wires[second].append((first, ohms))
                self.nodes.update((first, second))
            elif head[0] == "c":
                self.capacitors += 1
                self.nodes.update((words[1].lower(), words[2].lower()))
            else:
                raise SystemExit(f"unexpected line in the extracted netlist: {line[:80]}")
        self.terminals = {node for device in self.devices for node in device}
        if subcircuits != 1:
            raise SystemExit(f"the extracted netlist holds {subcircuits} subcircuits, expected one (dh_macro)")

    def farthest(self, net, targets, sources):
        """The far end of net as seen from the source pieces: for each target piece (a device's gate),
        the piece of the line where it attaches, that is the last piece on the least-resistance path
        to it that is no device terminal (a gate's own piece lumps that gate's poly); the attachment
        farthest from the sources is the far end. Returns that piece and its series resistance."""
        if not targets or not sources:
            raise SystemExit(f"net {net}: {len(targets)} target and {len(sources)} source terminals")
        distance = {piece: 0.0 for piece in sources}
        previous = {}
        queue = [(0.0, piece) for piece in sorted(set(sources))]
        heapq.heapify(queue)
        while queue:
            ohms, node = heapq.heappop(queue)
            if ohms > distance.get(node, float("inf")):
                continue
            for other, step in self.wires.get(node, []):
                if net_of(other) != net:
                    raise SystemExit(f"a wire resistor joins {node} to {other}, another net")
                if ohms + step < distance.get(other, float("inf")):
                    distance[other] = ohms + step
                    previous[other] = node
                    heapq.heappush(queue, (ohms + step, other))
        ends = set()
        for piece in targets:
            if piece not in distance:
                raise SystemExit(f"net {net}: {piece} is not joined to its driver")
            while piece in self.terminals and piece in previous:
                piece = previous[piece]
            ends.add(piece)
        end = max(sorted(ends), key=lambda piece: distance[piece])
        return end, distance[end]

    def line_end(self, net, target, source):
        """Far end of net: where the gates of the devices that target(drain net, source net) picks
        attach, seen from the drain or source pieces of the devices that source(gate net) picks."""
        targets = [gate for drain, gate, src in self.devices
                   if net_of(gate) == net and target(net_of(drain), net_of(src))]
        sources = [piece for drain, gate, src in self.devices if source(net_of(gate))
                   for piece in (drain, src) if net_of(piece) == net]
        return self.farthest(net, targets, sources)


def parse_value(word):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise SystemExit(f"cannot read the value {word}")
    suffix = match.group(2).lower()
    factor = next((scale[key] for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f")
                   if suffix.startswith(key)), 1.0) if suffix else 1.0
    return float(match.group(1)) * factor


def in_row(row):
    """Picks the devices of core cells in one row, by their drain or source net."""
    def target(drain, source):
        return any((match := CELL_NET.match(net)) and int(match.group(1)) == row for net in (drain, source))
    return target


def in_column(column):
    """Picks the devices of core cells in one column, by their drain or source net."""
    def target(drain, src):
        return any((match := CELL_NET.match(net)) and int(match.group(2)) == column for net in (drain, src))
    return target


def probe_map(netlist):
    """Each probe of benches/macro.sp's dh_macro_sim view, with its node in the flat netlist and, for a
    line's far end, the series resistance to it."""
    probes, ohms = {}, {}
    for row in range(ROWS):
        for line, prefix in (("trign", f"xtd{row}_"), ("trigp", f"xtd{row}_"), ("wl", f"xwd{row}_")):
            probes[f"{line}{row}_far"], ohms[f"{line}{row}"] = netlist.line_end(
                f"{line}{row}", in_row(row), lambda gate, prefix=prefix: gate.startswith(prefix))
        for column in range(COLUMNS):
            for node in ("vl", "vr"):
                probes[f"xarray.xr{row}c{column}.{node}"] = f"xarray_xcore_xr{row}c{column}_{node}"
    for column in range(COLUMNS):
        for line in ("bl", "blb"):
            net = f"{line}{column}"
            # The amplifier's input gates, and their distance from the column's cells.
            targets = [gate for drain, gate, src in netlist.devices
                       if net_of(gate) == net and net_of(drain).startswith(f"xsa{column}_")]
            sources = [piece for drain, gate, src in netlist.devices if in_column(column)(net_of(drain), net_of(src))
                       for piece in (drain, src) if net_of(piece) == net]
            probes[f"{net}_far"], ohms[net] = netlist.farthest(net, targets, sources)
    missing = [node for node in probes.values() if node not in netlist.nodes]
    if missing:
        raise SystemExit(f"the extracted netlist has no node {missing[0]}")
    return probes, ohms


def flat_deck(source, probes):
    """benches/macro.sp with the levels' includes dropped, dh_macro instanced and the probes renamed."""
    lines, dropped, instanced, renamed = [], set(), 0, set()

    def rename(match):
        name = match.group(1)
        if name not in probes:
            raise SystemExit(f"benches/macro.sp probes v(xm.{name}), which has no flat name here")
        renamed.add(name)
        return f"v(xm.{probes[name]})"

    text = source.splitlines()
    if not text or not text[0].startswith("* dh_macro_sim"):
        raise SystemExit("benches/macro.sp's title line no longer names dh_macro_sim")
    lines.append("* dh_macro, the flat extraction of the drawn macro with its ring; written by benches/macro_flat.py"
                 " from benches/macro.sp, do not edit")
    for line in text[1:]:
        if line.strip() in LEVELS:
            dropped.add(line.strip())
            continue
        if re.search(r"\bdh_macro_sim\b", line):
            if not line.startswith("+") or not line.rstrip().endswith(" dh_macro_sim"):
                raise SystemExit(f"unexpected use of dh_macro_sim in benches/macro.sp: {line[:80]}")
            line = line.rstrip()[:-len("dh_macro_sim")] + "dh_macro"
            instanced += 1
        if "xm." in line.lower():
            if not line.lower().startswith("save "):
                raise SystemExit(f"benches/macro.sp reaches into the macro outside a save line: {line[:80]}")
            line = PROBE.sub(rename, line)
        lines.append(line)
    if dropped != LEVELS:
        raise SystemExit(f"benches/macro.sp no longer includes {sorted(LEVELS - dropped)}")
    if instanced != 1:
        raise SystemExit(f"benches/macro.sp instances dh_macro_sim {instanced} times, expected once")
    unused = set(probes) - renamed
    if unused:
        raise SystemExit(f"benches/macro.sp no longer probes {sorted(unused)[0]}")
    return "\n".join(lines) + "\n"


def check_names(probes):
    for name in probes:
        if not (LATCH.match(name) or LINE.match(name)):
            raise SystemExit(f"unknown probe {name}")


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    extracted, deck, probe_file = (Path(arg) for arg in sys.argv[1:])
    netlist = Netlist(extracted.read_text())
    probes, ohms = probe_map(netlist)
    check_names(probes)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(flat_deck(SOURCE.read_text(), probes))
    vectors = {f"v(xm.{name})": f"v(xm.{node})" for name, node in probes.items()}
    resistors = sum(len(wires) for wires in netlist.wires.values()) // 2
    counts = {"mosfets": len(netlist.devices), "other_devices": netlist.others, "capacitors": netlist.capacitors,
              "wire_resistors": resistors, "nodes": len(netlist.nodes)}
    probe_file.write_text(json.dumps({"vectors": vectors, "line_ohms": ohms, "netlist": counts},
                                     indent=1, sort_keys=True) + "\n")
    print(f"wrote {deck} and {probe_file}: {len(vectors)} probes; " + ", ".join(f"{v} {k}" for k, v in counts.items()))
    for line in ("trign", "trigp", "wl", "bl", "blb"):
        values = [ohms[key] for key in ohms if re.fullmatch(f"{line}\\d", key)]
        print(f"{line}: {min(values):.1f} to {max(values):.1f} ohm to the far end")


if __name__ == "__main__":
    main()
