import os
from pathlib import Path

import numpy as np
from spicelib import RawRead

TEMPERATURE_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 1e-3
TSTOP_TOLERANCE = 1e-9
REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawfileError(Exception):
    pass


class Plot(dict):
    """Vectors of one plot by lower-case name, with the plot's title in `name`."""

    def __init__(self, name, vectors):
        super().__init__(vectors)
        self.name = name

    @property
    def transient(self):
        return self.name.lower().startswith("transient")


def read_plots(path, *, temperature, supply, tstop=None,
               temperature_vector="v(tmon)", supply_vector="v(vmon)"):
    """Read and check every plot of a binary ngspice rawfile.

    The temperature (C) and supply (V) are checked at every point of the
    monitor vectors, which benches record as v(tmon) from
    "Btmon tmon 0 V=temper" and v(vmon) on the supply. Pass None only for a
    deck that has no monitor. Every transient plot must reach tstop, given as
    one value or one per plot.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawfileError(f"cannot read {path}: {error}") from error
    if not data:
        raise RawfileError(f"{path} is empty")

    layouts = scan_layout(data, path)
    plots = load_vectors(path, layouts)
    stops = stop_times(tstop, plots, path)
    if tstop is not None and not any(plot.transient for plot in plots):
        raise RawfileError(f"{path}: a tstop was given but there is no transient plot")

    for number, (plot, stop) in enumerate(zip(plots, stops), start=1):
        where = f"{path} plot {number} ({plot.name})"
        if plot.transient:
            check_stop(plot, stop, where)
        if temperature is not None:
            check_monitor(plot, temperature_vector, temperature, TEMPERATURE_TOLERANCE, "temperature", where)
        if supply is not None:
            check_monitor(plot, supply_vector, supply, SUPPLY_TOLERANCE, "supply", where)
    return plots


def read_plot(path, **checks):
    """Read a rawfile that must hold exactly one plot; see read_plots."""
    plots = read_plots(path, **checks)
    if len(plots) != 1:
        raise RawfileError(f"{path} holds {len(plots)} plots, expected one")
    return plots[0]


def scan_layout(data, path):
    """Parse every header ourselves and check that each data block is complete."""
    layouts = []
    position = 0
    while position < len(data):
        marker = data.find(b"\nBinary:\n", position)
        if marker < 0:
            if b"\nValues:\n" in data[position:]:
                raise RawfileError(f"{path} is an ASCII rawfile, only binary is read")
            raise RawfileError(f"{path}: no 'Binary:' line after byte {position}")
        try:
            header = data[position:marker].decode("ascii")
        except UnicodeDecodeError as error:
            raise RawfileError(f"{path}: garbled header at byte {position}") from error
        layout = parse_header(header, path)

        width = 16 if "complex" in layout["flags"] else 8
        start = marker + len(b"\nBinary:\n")
        size = layout["points"] * len(layout["names"]) * width
        if start + size > len(data):
            raise RawfileError(
                f"{path} is truncated: plot {len(layouts) + 1} needs {size} data bytes, "
                f"{len(data) - start} are left")
        layouts.append(layout)
        position = start + size
    return layouts


def parse_header(header, path):
    lines = header.split("\n")
    if "Variables:" not in lines:
        raise RawfileError(f"{path}: garbled header, no 'Variables:' line")
    split = lines.index("Variables:")

    fields = {}
    for line in lines[:split]:
        key, colon, value = line.partition(":")
        if not colon:
            raise RawfileError(f"{path}: garbled header line {line!r}")
        fields[key.strip()] = value.strip()
    missing = [key for key in REQUIRED_KEYS if key not in fields]
    if missing:
        raise RawfileError(f"{path}: garbled header, missing {', '.join(missing)}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as error:
        raise RawfileError(f"{path}: garbled header, {error}") from error
    if count < 1 or points < 1:
        raise RawfileError(f"{path}: header gives {count} variables and {points} points")

    names = []
    for index, line in enumerate(lines[split + 1:]):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawfileError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1].lower())
    if len(names) != count:
        raise RawfileError(f"{path}: header lists {len(names)} variables, says {count}")
    if len(set(names)) != count:
        raise RawfileError(f"{path}: repeated variable names")
    return {"plotname": fields["Plotname"], "flags": fields["Flags"].lower(),
            "points": points, "names": names}


def load_vectors(path, layouts):
    try:
        raw = RawRead(path, verbose=False)
        for plot in raw.plots:
            plot.read_trace_data(plot.get_trace_names())
    except Exception as error:
        raise RawfileError(f"spicelib cannot read {path}: {error}") from error
    if len(raw.plots) != len(layouts):
        raise RawfileError(f"{path}: spicelib found {len(raw.plots)} plots, the headers {len(layouts)}")

    plots = []
    for plot, layout in zip(raw.plots, layouts):
        vectors = {}
        for name in plot.get_trace_names():
            wave = np.array(plot.get_wave(name))
            if len(wave) != layout["points"] or not np.all(np.isfinite(wave)):
                raise RawfileError(f"{path}: vector {name} is short or not finite")
            vectors[name.lower()] = wave
        if sorted(vectors) != sorted(layout["names"]):
            raise RawfileError(f"{path}: spicelib and header disagree on the vectors")
        plots.append(Plot(layout["plotname"], vectors))
    return plots


def stop_times(tstop, plots, path):
    if tstop is None or np.isscalar(tstop):
        return [tstop] * len(plots)
    stops = list(tstop)
    if len(stops) != len(plots):
        raise RawfileError(f"{path} holds {len(plots)} plots, {len(stops)} stop times were given")
    return stops


def check_stop(plot, tstop, where):
    if tstop is None:
        raise RawfileError(f"{where}: a transient plot needs the tstop it must reach")
    if "time" not in plot:
        raise RawfileError(f"{where}: transient plot without a time vector")
    last = plot["time"][-1]
    if last < tstop * (1 - TSTOP_TOLERANCE):
        raise RawfileError(f"{where}: ends at {last:.6g} s, before tstop {tstop:.6g} s")


def check_monitor(plot, name, expected, tolerance, label, where):
    name = name.lower()
    if name not in plot:
        raise RawfileError(f"{where}: no {label} monitor {name}")
    if np.iscomplexobj(plot[name]):
        raise RawfileError(f"{where}: the {label} monitor holds small-signal values, check it in a real plot")
    error = np.abs(plot[name] - expected)
    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        raise RawfileError(
            f"{where}: {label} {plot[name][worst]:.6g} at point {worst}, expected {expected:.6g}")


def run_plot(raw_name, tstop, missing=ValueError):
    """The one plot of a signoff run's rawfile, checked against the run it belongs to.

    The file `raw_name` is read from $SIGNOFF_DIR and checked against $SIGNOFF_TEMP,
    $SIGNOFF_VDD and the deck's `tstop` (see read_plots). Returns the plot, the supply
    and a lookup of vectors by name that raises `missing` for a vector the file lacks.
    """
    supply = float(os.environ["SIGNOFF_VDD"])
    plot = read_plot(Path(os.environ["SIGNOFF_DIR"]) / raw_name, temperature=float(os.environ["SIGNOFF_TEMP"]),
                     supply=supply, tstop=tstop)

    def vector(name):
        if name not in plot:
            raise missing(f"{raw_name} holds no vector {name}")
        return plot[name]

    return plot, supply, vector
