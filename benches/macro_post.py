"""Figures of one run of a macro deck.

Usage: python3 benches/macro_post.py [--rows 16 --id-only --slot --raw macro128.raw --tstop 137u] [--probes FILE]

The 64-bit deck (benches/macro.sp, the default) reads the ID and then the test mode on row 0; the 128-bit
deck (benches/macro128.sp) reads the ID alone and then sends the slot generator one SYNC (--slot), after
which SLOT must hold bits 0 to 8 of the shifted ID, 0x1FF in place of zero. The deck's probes are named as in dh_macro_sim
(xm.trign0_far, xm.xarray.xr0c0.vl, ...). A deck that simulates another view of the macro names them
otherwise: --probes gives a JSON file whose "vectors" maps each such name to the vector that stands for it
in that deck's rawfile (benches/macro_flat.py writes one for the flat extraction). Every other vector is the
deck's own and keeps its name.
"""
import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark.rawfile import run_plot
from dhomark.slot import S_BITS, load, seed_fields
from dhomark.readout import (charge, crossings, edge_delays, idle_current, last_crossing, latched_bits, level,
                             lowest_high, low_node_peak, pulse, shifted_bits, single_crossing, split_at, word)

COLUMNS = 8
BEFORE_READ = 50e-9        # cell state is taken this long before the word line rises
READ_GUARD = 250e-9        # a quarter cycle around WL_EN, far beyond the word-line driver's delay

# The idle window keeps this far from the control edges on either side. The nodes settle within tens of
# nanoseconds of an edge, but the simulated supply current rings by a few uA about its mean until the
# clock's next breakpoint, up to half a cycle later, so the margin is a whole cycle.
IDLE_MARGIN = 1e-6

SLOT_SETTLE = 500e-9       # SLOT is read half a cycle after the edge that takes SYNC


def seconds(text):
    """A time with an optional SPICE suffix (93u, 136e-6)."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--probes", type=Path, help="JSON file that renames the macro's probes")
    parser.add_argument("--rows", type=int, choices=(8, 16), default=8, help="the macro's rows")
    parser.add_argument("--id-only", action="store_true", help="the deck reads the ID alone, no test mode")
    parser.add_argument("--slot", action="store_true", help="the deck sends SYNC after the read; check SLOT")
    parser.add_argument("--raw", default="macro.raw", help="the deck's rawfile in its run folder")
    parser.add_argument("--tstop", type=seconds, default=93e-6, help="the deck's stop time")
    arguments = parser.parse_args()
    rows = arguments.rows
    renamed = json.loads(arguments.probes.read_text())["vectors"] if arguments.probes else {}
    plot, vdd, lookup = run_plot(arguments.raw, arguments.tstop, missing=SystemExit)
    time = plot["time"]
    threshold = float(os.environ["SIGNOFF_VLOGIC"]) / 2

    def vector(name):
        return lookup(renamed.get(name, name))

    # SERIAL OUTPUT
    _, bits = shifted_bits(time, vector("v(clk)"), vector("v(sdo)"), vector("v(sdo_valid)"), threshold)
    # The 64-bit deck stops inside the mask read, after its first row.
    expected_bits = rows * COLUMNS + (0 if arguments.id_only else COLUMNS)
    if bits.size < expected_bits or (arguments.id_only and bits.size != expected_bits):
        raise SystemExit(f"{bits.size} bits shifted out, expected {expected_bits}")
    identity, mask = bits[:rows * COLUMNS], bits[rows * COLUMNS:expected_bits]

    # CELL STATES BEFORE EACH READ
    def row_states(row, read_time):
        return np.array([latched_bits(time, vector(f"v(xm.xarray.xr{row}c{column}.vl)"),
                                      vector(f"v(xm.xarray.xr{row}c{column}.vr)"), read_time - BEFORE_READ)
                         for column in range(COLUMNS)])

    test_start = crossings(time, vector("v(test)"), threshold)
    if test_start.size != (0 if arguments.id_only else 1):
        raise SystemExit(f"test input rose {test_start.size} times")
    normal_end = test_start[0] if test_start.size else time[-1]
    expected = []
    for row in range(rows):
        reads = crossings(time, vector(f"v(wl_en{row})"), threshold)
        normal = reads[reads < normal_end]
        if normal.size != 1:
            raise SystemExit(f"row {row}: {normal.size} word-line pulses in the normal read")
        expected.append(row_states(row, normal[0]))
    expected = np.concatenate(expected)
    if not arguments.id_only:
        test_reads = crossings(time, vector("v(wl_en0)"), threshold)
        test_reads = test_reads[test_reads > test_start[0]]
        if test_reads.size != 2:
            raise SystemExit(f"row 0: {test_reads.size} word-line pulses in the test mode, expected 2")
        expected_mask = row_states(0, test_reads[0]) ^ row_states(0, test_reads[1])

    # ENERGY OVER GENERATION AND NORMAL READOUT
    busy_rise = crossings(time, vector("v(busy)"), threshold)
    busy_fall = crossings(time, vector("v(busy)"), threshold, rising=False)
    if busy_rise.size < 1 or busy_fall.size < 1:
        raise SystemExit("busy did not rise and fall")
    supply_current = -vector("i(vdd)")
    window = (time >= busy_rise[0]) & (time <= busy_fall[0])
    energy = charge(time, supply_current, busy_rise[0], busy_fall[0]) * vdd

    # IDLE CURRENT BETWEEN THE ID READ AND THE TEST MODE
    if not arguments.id_only:
        controls = [(vector(f"v(trig{row})"), False) for row in range(rows)]
        controls += [(vector(f"v(wl_en{row})"), False) for row in range(rows)]
        controls += [(vector("v(sae)"), False), (vector("v(skl_en)"), False), (vector("v(skr_en)"), False),
                     (vector("v(blpre_n)"), True)]
        try:
            idle, _ = idle_current(time, supply_current, controls, threshold, test_start[0], IDLE_MARGIN)
        except ValueError as error:
            raise SystemExit(f"idle current: {error}")

    # TRIGGER ORDER AT THE FAR END OF EACH ROW
    overlaps, fall_leads, generations = [], [], {}
    for row in range(rows):
        trign, trigp = vector(f"v(xm.trign{row}_far)"), vector(f"v(xm.trigp{row}_far)")
        try:
            overlaps.append(edge_delays(time, trign, trigp, vdd / 2))
            fall_leads.append(edge_delays(time, trign, trigp, vdd / 2, rising=False))
        except ValueError as error:
            raise SystemExit(f"row {row}, TRIGN and TRIGP: {error}")
        generations[row] = overlaps[-1].size
    overlaps, fall_leads = np.concatenate(overlaps), np.concatenate(fall_leads)

    # READ MARGINS OVER EVERY WORD-LINE PULSE
    strobe = vector("v(sae)")
    splits, low_nodes, q_levels = [], [], []
    for row in range(rows):
        rises = crossings(time, vector(f"v(wl_en{row})"), threshold)
        falls = crossings(time, vector(f"v(wl_en{row})"), threshold, rising=False)
        if rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
            raise SystemExit(f"row {row}: word-line enable edges do not pair up")
        if rises.size != generations[row]:
            raise SystemExit(f"row {row}: {rises.size} reads but {generations[row]} generations")
        for enable_rise, enable_fall in zip(rises, falls):
            try:
                word_rise, word_fall = pulse(time, vector(f"v(xm.wl{row}_far)"), vdd / 2,
                                             enable_rise - READ_GUARD, enable_fall + READ_GUARD)
                sense = single_crossing(time, strobe, threshold, word_rise, word_fall)
                sense_end = single_crossing(time, vector("v(sae)"), threshold, sense, enable_fall + READ_GUARD,
                                            rising=False)
                sample = last_crossing(time, vector("v(clk)"), threshold, sense_end)
                states = row_states(row, enable_rise)
                for column in range(COLUMNS):
                    split = split_at(time, vector(f"v(xm.bl{column}_far)"), vector(f"v(xm.blb{column}_far)"),
                                     sense)
                    splits.append(split if states[column] else -split)
                    low_nodes.append(low_node_peak(time, vector(f"v(xm.xarray.xr{row}c{column}.vl)"),
                                                   vector(f"v(xm.xarray.xr{row}c{column}.vr)"), word_rise, word_fall))
                    q_levels.append(level(time, vector(f"v(q{column})"), sample))
            except ValueError as error:
                raise SystemExit(f"row {row}, read at {enable_rise * 1e6:.3f} us: {error}")
    try:
        q_high_min = lowest_high(q_levels, threshold)
    except ValueError as error:
        raise SystemExit(f"Q: {error}")

    # ROW 0 AS THE SEQUENCER SAW IT
    capture = crossings(time, vector("v(trig0)"), threshold, rising=False)[0]
    latched_row0 = [int(level(time, vector(f"v(q{column})"), capture) > threshold) for column in range(COLUMNS)]

    # SLOT AFTER ONE SYNC
    # SLOT must hold the seed's s, bits 0 to 8 of the ID as shifted out (bit 0 its lowest), with the zero
    # rule, SLOT_VALID high and SLOT_ERR low, half a cycle after the clock edge that took SYNC.
    if arguments.slot:
        sync_rise = crossings(time, vector("v(sync)"), threshold)
        if sync_rise.size != 1 or sync_rise[0] <= busy_fall[0]:
            raise SystemExit(f"SYNC rose {sync_rise.size} times, or before the read's end")
        taken = crossings(time, vector("v(clk)"), threshold)
        taken = taken[taken > sync_rise[0]]
        if taken.size == 0 or taken[0] + SLOT_SETTLE > time[-1]:
            raise SystemExit("no clock edge takes SYNC with time to read SLOT before the stop")
        at = taken[0] + SLOT_SETTLE
        slot = sum(int(level(time, vector(f"v(slot{b})"), at) > threshold) << b for b in range(S_BITS))
        seed = int(load(seed_fields(identity)[0]))
        valid = level(time, vector("v(slot_valid)"), at) > threshold
        error = level(time, vector("v(slot_err)"), at) > threshold
        print(f"slot_matched = {int(slot == seed and valid and not error)}")
        print(f"# SLOT 0x{slot:03x} against 0x{seed:03x} from the ID, SLOT_VALID {int(valid)}, SLOT_ERR {int(error)}, "
              f"{at * 1e6:.3f} us")

    print(f"bits_matched = {int(np.sum(identity == expected))}")
    if not arguments.id_only:
        print(f"mask_matched = {int(np.sum(mask == expected_mask))}")
    print(f"energy_pj_per_bit = {energy / (rows * COLUMNS) * 1e12:.3f}")
    print(f"peak_current_ma = {supply_current[window].max() * 1e3:.2f}")
    if not arguments.id_only:
        print(f"idle_current_ua = {idle * 1e6:.4g}")
    print(f"t_ov_min_ns = {overlaps.min() * 1e9:.3f}")
    print(f"t_ov_max_ns = {overlaps.max() * 1e9:.3f}")
    print(f"trig_fall_lead_min_ns = {fall_leads.min() * 1e9:.3f}")
    print(f"bitline_split_min_v = {min(splits):.3f}")
    print(f"low_node_rise_max_v = {max(low_nodes):.3f}")
    print(f"q_high_min_v = {q_high_min:.3f}")
    print(f"reads = {len(splits) // COLUMNS}")
    if rows == 8:
        print(f"id_low = {word(identity[:32])}")
        print(f"id_high = {word(identity[32:])}")
    else:
        for index in range(0, identity.size, 32):
            print(f"id_word{index // 32} = {word(identity[index:index + 32])}")
    print(f"ones = {int(identity.sum())}")
    if not arguments.id_only:
        print(f"mask_ones = {int(mask.sum())}")
        print(f"mask_row0 = {word(mask)}")
    print(f"row0_shifted = {word(identity[:COLUMNS])}")
    print(f"row0_q_latched = {word(latched_row0)}")
    print(f"# ID 0x{word(identity):0{identity.size // 4}x} (bit i = 8 x row + column is the i-th bit out of SDO)")


if __name__ == "__main__":
    main()
