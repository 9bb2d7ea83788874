import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark import counts, wiring
from dhomark.bench import MONITOR, Conditions, chunk_seed, held_difference, nominal_header, run_batch, seeded_header
from dhomark.rawfile import read_plot

CELLS = 200
CHUNK = 40                 # cells in one ngspice process; 200 at once took 3.5 GB
ROW = 8                    # cells on one trigger driver, as in the macro
SKEW_FANOUT = 40           # cells on one skew driver (64 in the macro)
REFERENCE = (1.80, 27.0)
SUPPLY_TEMPERATURE = [(1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0)]
TSTOP = 10e-9
TRIG_WIRE = f"{wiring.row_line().capacitance_ff:.2f}f"    # outside the cells, as in the macro
SKEW_WIRE = f"{wiring.skew_line().capacitance_ff * SKEW_FANOUT / (wiring.ROWS * wiring.COLUMNS):.2f}f"
HOLD = "0.1"


def bias_point(conditions):
    """Branch-node voltage of the nominal cell in the overlap at 1.8 V, 27 C."""
    header = nominal_header(conditions.header, conditions.folder)
    lines = [
        "* population bias point",
        f".include {header}",
        f".include {conditions.netlist}",
        f".temp {REFERENCE[1]}",
        f"Vdd vdd 0 {REFERENCE[0]}",
        "X1 vdd vdd 0 vdd 0 0 0 sl sr vdd 0 dh_bitcell",
        ".control",
        "op",
        "print v(sl) v(sr)",
        ".endc",
        ".end",
    ]
    log = run_batch(lines, conditions.folder, "bias")
    values = {}
    for line in log.read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("v(sl)", "v(sr)"):
            values[parts[0].strip()] = float(parts[1])
    if len(values) != 2:
        raise SystemExit("bias point not printed")
    return 0.5 * (values["v(sl)"] + values["v(sr)"])


def cases(conditions):
    runs = [("reference", *REFERENCE, 0, 0)]
    runs += [(f"v{supply:.2f}_t{temp:.0f}", supply, temp, 0, 0) for supply, temp in SUPPLY_TEMPERATURE]
    own = (conditions.vdd, conditions.temp)
    if own != REFERENCE and own not in SUPPLY_TEMPERATURE:
        runs.append(("own", *own, 0, 0))
    runs += [("skew_left", *REFERENCE, 1, 0), ("skew_right", *REFERENCE, 0, 1)]
    return runs


def deck(conditions, header, prefix, branch_voltage, runs):
    lines = [
        "* population of free bit cells",
        f".include {header}",
        f".include {conditions.netlist}",
        "",
        "* SUPPLY AND STIMULUS",
        f"Vdd vdd 0 {REFERENCE[0]}",
        *MONITOR,
        f"Vtrig trigsource 0 pwl(0 0 0.3n 0 0.4n {REFERENCE[0]})",
        "Rtrig trigsource trig 500",
        "Vskl sklsource 0 0",
        "Rskl sklsource skl 500",
        "Vskr skrsource 0 0",
        "Rskr skrsource skr 500",
        "",
        "* DRIVERS",
    ]
    for group in range(CHUNK // ROW):
        lines.append(f"XT{group} trig trign{group} trigp{group} vdd 0 dh_trigdrv")
        lines.append(f"CWN{group} trign{group} 0 {TRIG_WIRE}")
        lines.append(f"CWP{group} trigp{group} 0 {TRIG_WIRE}")
    for group in range(CHUNK // SKEW_FANOUT):
        lines.append(f"XSL{group} skl skl{group} vdd 0 dh_skewdrv")
        lines.append(f"XSR{group} skr skr{group} vdd 0 dh_skewdrv")
        lines.append(f"CWL{group} skl{group} 0 {SKEW_WIRE}")
        lines.append(f"CWR{group} skr{group} 0 {SKEW_WIRE}")
    lines += ["", "* CELLS, HELD THROUGH BENCH RESISTORS"]
    for cell in range(CHUNK):
        row = cell // ROW
        skew = cell // SKEW_FANOUT
        lines.append(f"X{cell} vdd vdd 0 trign{row} trigp{row} skl{skew} skr{skew} sl{cell} sr{cell} vdd 0 dh_bitcell")
        lines.append(f"Vhl{cell} hl{cell} 0 {branch_voltage:.6f}")
        lines.append(f"Rhl{cell} hl{cell} sl{cell} {HOLD}")
        lines.append(f"Vhr{cell} hr{cell} 0 {branch_voltage:.6f}")
        lines.append(f"Rhr{cell} hr{cell} sr{cell} {HOLD}")

    held = " ".join(f"i(vhl{cell}) i(vhr{cell})" for cell in range(CHUNK))
    latches = " ".join(f"v(x{cell}.vl) v(x{cell}.vr)" for cell in range(CHUNK))
    lines += ["", ".control", f"option temp={REFERENCE[1]}", "op", f"write {prefix}held.raw v(tmon) v(vmon) {held}",
              "destroy all"]
    for cell in range(CHUNK):
        lines.append(f"alter rhl{cell} 1e12")
        lines.append(f"alter rhr{cell} 1e12")
    for name, supply, temp, left, right in runs:
        lines += [
            f"alter vdd dc={supply}",
            f"alter @vtrig[pwl] = [ 0 0 0.3e-9 0 0.4e-9 {supply} ]",
            f"option temp={temp}",
            f"alter vskl dc={supply if left else 0}",
            f"alter vskr dc={supply if right else 0}",
            f"save v(tmon) v(vmon) {latches}",
            f"tran 50p {TSTOP}",
            f"write {prefix}{name}.raw v(tmon) v(vmon) {latches}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def bits(plot, supply):
    left = np.array([plot[f"v(x{cell}.vl)"][-1] for cell in range(CHUNK)])
    right = np.array([plot[f"v(x{cell}.vr)"][-1] for cell in range(CHUNK)])
    split = np.abs(left - right)
    if np.any(split < 0.5 * supply):
        undecided = np.flatnonzero(split < 0.5 * supply)
        raise SystemExit(f"{undecided.size} cells undecided at {TSTOP * 1e9:.0f} ns, first {undecided[:5]}")
    return (left > right).astype(int)


def chunk(conditions, number, branch_voltage, runs):
    """Held branch difference and the bits of every run for one chunk of cells."""
    header = seeded_header(conditions.header, conditions.folder, chunk_seed(conditions.seed, number), f"chunk{number}")
    prefix = f"chunk{number}_"
    run_batch(deck(conditions, header, prefix, branch_voltage, runs), conditions.folder, f"{prefix}population")

    held = read_plot(conditions.folder / f"{prefix}held.raw", temperature=REFERENCE[1], supply=REFERENCE[0])

    results = {}
    for name, supply, temp, _, _ in runs:
        plot = read_plot(conditions.folder / f"{prefix}{name}.raw", temperature=temp, supply=supply, tstop=TSTOP)
        results[name] = bits(plot, supply)
    return held_difference(held.__getitem__, CHUNK), results


def main():
    conditions = Conditions.from_environment()
    branch_voltage = bias_point(conditions)
    runs = cases(conditions)

    parts = [chunk(conditions, number, branch_voltage, runs) for number in range(CELLS // CHUNK)]
    difference = np.concatenate([part[0] for part in parts])
    results = {name: np.concatenate([part[1][name] for part in parts]) for name, *_ in runs}

    own = (conditions.vdd, conditions.temp)
    own_name = next(name for name, supply, temp, left, right in runs
                    if (supply, temp) == own and not left and not right)
    corners = {name: results[name] for name, supply, temp, left, right in runs
               if (supply, temp) in SUPPLY_TEMPERATURE and not left and not right}
    flipped = counts.flips(results["reference"], corners)
    flags = counts.flagged(results["skew_left"], results["skew_right"])
    worst_name, worst = counts.worst_corner_fraction(results["reference"], corners)

    print(f"branch_voltage = {branch_voltage:.4f}")
    print(f"sigma_na = {difference.std(ddof=1) * 1e9:.1f}")
    print(f"ones_fraction = {counts.ones_fraction(results[own_name]):.4f}")
    print(f"ones_fraction_reference = {counts.ones_fraction(results['reference']):.4f}")
    print(f"flip_fraction = {flipped.mean():.4f}")
    print(f"worst_corner_flip_fraction = {worst:.4f}")
    print(f"flips = {int(flipped.sum())}")
    print(f"missed = {counts.missed_count(flipped, flags)}")
    print(f"flagged_fraction = {flags.mean():.4f}")
    print(f"agreement = {counts.agreement(results['reference'], difference, -1):.4f}")
    print(f"# worst single corner: {worst_name}")


if __name__ == "__main__":
    main()
