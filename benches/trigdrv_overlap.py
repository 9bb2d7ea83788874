import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark.rawfile import run_plot
from dhomark.readout import charge, crossings, edge_delays, single_crossing

ROWS = 1
TSTOP = 30e-9
HIGH_WINDOW = (11e-9, 13.5e-9)     # TRIG high, every ramp settled
LOW_WINDOW = (24e-9, 30e-9)        # TRIG low

# Row 0's stages, in the order of each path, timed at half the supply from TRIG's rise.
STAGES = ["early1", "eramp", "early2", "early5", "late1", "ramp1", "ramp", "late2", "late5"]


def main():
    plot, vdd, vector = run_plot("overlap.raw", TSTOP, missing=SystemExit)
    time = plot["time"]
    half = vdd / 2

    # OVERLAP AND FALL ORDER AT THE FAR END
    overlaps, leads, rises = [], [], []
    for row in range(ROWS):
        trign, trigp = vector(f"v(trign{row})"), vector(f"v(trigp{row})")
        try:
            overlap = edge_delays(time, trign, trigp, half)
            lead = edge_delays(time, trign, trigp, half, rising=False)
        except ValueError as error:
            raise SystemExit(f"row {row}: {error}")
        if overlap.size != 1:
            raise SystemExit(f"row {row}: {overlap.size} rising edges, expected one")
        overlaps.append(overlap[0])
        leads.append(lead[0])
        for name, line in (("trign", trign), ("trigp", trigp)):
            low = single_crossing(time, line, 0.1 * vdd, 1e-9, 14e-9)
            high = single_crossing(time, line, 0.9 * vdd, low, 14e-9)
            rises.append((name, high - low))
    overlaps, leads = np.array(overlaps), np.array(leads)
    print(f"t_ov_min_ns = {overlaps.min() * 1e9:.3f}")
    print(f"t_ov_max_ns = {overlaps.max() * 1e9:.3f}")
    print(f"t_ov_mean_ns = {overlaps.mean() * 1e9:.3f}")
    print(f"fall_lead_min_ns = {leads.min() * 1e9:.3f}")
    for name in ("trign", "trigp"):
        values = np.array([value for line, value in rises if line == name])
        print(f"{name}_rise_max_ps = {values.max() * 1e12:.1f}")

    # STAGE DELAYS OF ROW 0
    start = crossings(time, vector("v(xrow0.trig)"), half)
    if start.size != 1:
        raise SystemExit(f"TRIG of row 0 rose {start.size} times")
    for stage in STAGES:
        edges = np.concatenate([crossings(time, vector(f"v(xrow0.xdriver.{stage})"), half, rising)
                                for rising in (True, False)])
        edges = edges[(edges > start[0]) & (edges < 14e-9)]
        if edges.size != 1:
            raise SystemExit(f"{stage}: {edges.size} edges after TRIG rose")
        print(f"delay_{stage}_ps = {(edges[0] - start[0]) * 1e12:.1f}")

    # DRIVER SUPPLY CURRENT AT REST, ONE DRIVER
    current = vector("i(vdriver)")
    for name, (begin, end) in (("high", HIGH_WINDOW), ("low", LOW_WINDOW)):
        mean = charge(time, current, begin, end) / (end - begin) / ROWS
        print(f"idle_{name}_na = {mean * 1e9:.3f}")


if __name__ == "__main__":
    main()
