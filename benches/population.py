import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from dhomark import counts, decision, model, noise, reliability, slot, wiring
from dhomark.bench import MONITOR, Conditions, chunk_seed, held_difference, prepare, run_batch, seeded_header
from dhomark.rawfile import read_plot
from dhomark.searches import nominal_searches

CELLS = 200
CHUNK = 40                 # cells in one ngspice process; 200 at once took 3.5 GB
ROW = 8                    # cells on one trigger driver, as in the macro
SKEW_FANOUT = 40           # cells on one skew driver (64 in the macro)
REFERENCE = (1.80, 27.0)
SUPPLY_TEMPERATURE = [(1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0)]
TSTOP = 10e-9
# A run that leaves a cell undecided is rerun to the next stop, up to the sequencer's window.
# To 100 ns ngspice's largest step stays the 50 ps tstep, so the rerun repeats the first run's
# points. Over the window the cap is 1 ns and the truncation error is held tighter instead,
# because a 100 ps cap at the default tolerances turned cells over in the race.
FINE_STOP = 100e-9
STAGES = (TSTOP, FINE_STOP, decision.WINDOW)
LONG_STEP = 1e-9
LONG_TOLERANCES = "trtol=1 reltol=1e-4"
TRIG_WIRE = f"{wiring.row_line().capacitance_ff:.2f}f"    # outside the cells, as in the macro
SKEW_WIRE = f"{wiring.skew_line().capacitance_ff * SKEW_FANOUT / (wiring.ROWS * wiring.COLUMNS):.2f}f"
HOLD = "0.1"
SLOT_TABLE = "slot_collisions.csv"
SLOT_SUMMARY = (2, 4, 8, 16, 26, 32, 48, 64)   # node counts of the table in the log


def cases(conditions):
    runs = [("reference", *REFERENCE, 0, 0)]
    runs += [(f"v{supply:.2f}_t{temp:.0f}", supply, temp, 0, 0) for supply, temp in SUPPLY_TEMPERATURE]
    own = (conditions.vdd, conditions.temp)
    if own != REFERENCE and own not in SUPPLY_TEMPERATURE:
        runs.append(("own", *own, 0, 0))
    runs += [("skew_left", *REFERENCE, 1, 0), ("skew_right", *REFERENCE, 0, 1)]
    return runs


def transient(stop):
    if stop <= FINE_STOP:
        return [f"tran 50p {stop:g}"]
    return [f"option {LONG_TOLERANCES}", f"tran 50p {stop:g} 0 {LONG_STEP:g}"]


def deck(conditions, header, prefix, branch_voltage, runs, stop=TSTOP):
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
    latches = decision.saved(CHUNK, ROW)
    # With KLU a run takes about a fifth less time than with the solver ngspice uses here without the
    # option, for the same figures (population at tt, two samples, run with each). Each transient's
    # operating point goes straight to gmin stepping (noopiter): the direct Newton iteration on the
    # held cells often ran its 100 iterations and failed first. On one chunk at tt that took 5% fewer
    # iterations for the same held currents and the same latch voltages at every point of every run.
    lines += ["", ".options klu noopiter"]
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
            *transient(stop),
            f"write {prefix}{name}.raw v(tmon) v(vmon) {latches}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def chunk(conditions, number, branch_voltage, runs):
    """Held branch difference and the generation of every run for one chunk of cells.

    A run that leaves a cell undecided is rerun in a second ngspice process to the next stop.
    The rerun holds the same netlist and seed, so its held currents must equal the first.
    """
    header = seeded_header(conditions.header, conditions.folder, chunk_seed(conditions.seed, number), f"chunk{number}")
    prefix = f"chunk{number}_"
    run_batch(deck(conditions, header, prefix, branch_voltage, runs), conditions.folder, f"{prefix}population")
    held = read_plot(conditions.folder / f"{prefix}held.raw", temperature=REFERENCE[1], supply=REFERENCE[0])
    difference = held_difference(held.__getitem__, CHUNK)

    generations = {}
    for name, supply, temp, _, _ in runs:
        generations[name] = decision.read(conditions.folder / f"{prefix}{name}.raw", CHUNK, ROW, supply, temp, TSTOP)

    reruns = []
    for stop in STAGES[1:]:
        slow = [run for run in runs if generations[run[0]].undecided.any()]
        if not slow:
            break
        stage = f"{prefix}{stop * 1e9:.0f}ns_"
        run_batch(deck(conditions, header, stage, branch_voltage, slow, stop), conditions.folder, f"{stage}population")
        again = read_plot(conditions.folder / f"{stage}held.raw", temperature=REFERENCE[1], supply=REFERENCE[0])
        if not np.allclose(held_difference(again.__getitem__, CHUNK), difference, rtol=1e-6, atol=1e-12):
            raise SystemExit(f"chunk {number}: the rerun to {stop * 1e9:.0f} ns holds other mismatch draws")
        for name, supply, temp, _, _ in slow:
            rerun = decision.read(conditions.folder / f"{stage}{name}.raw", CHUNK, ROW, supply, temp, stop)
            generations[name] = decision.extend(generations[name], rerun)
            reruns.append(f"chunk {number} {name} to {stop * 1e9:.0f} ns")
    return difference, generations, reruns


def noise_current(conditions, decision_time):
    """RMS noise of the nominal cell, referred to a current fed into SL (an estimate).

    The latch integrates the branch difference from the precharge release until it
    has decided, so the noise bandwidth is 1/(2 t_d) of that integration time, with
    t_d the median over the reference run's cells. noise_na counts flicker down to 1 Hz;
    the split at the read spacing counts it down to 1/(2 x ten years), the slow part.
    The cell holds no kit poly resistor, whose noise ngspice may leave out; a netlist
    that does would make this estimate suspect, so it stops the run.
    """
    resistors = noise.poly_resistors(conditions.netlist, "dh_bitcell")
    if resistors:
        raise SystemExit(f"dh_bitcell holds {resistors} poly resistors; check that they make noise before using .noise")
    frequency, density = noise.simulate(conditions, *REFERENCE)
    top = 1 / (2 * decision_time)
    return noise.integrate(frequency, density, noise.BAND_LOW, top), noise.split(frequency, density, top)


def print_model(nominal, parameters, flagged, flips, missed, flip_fraction, decision):
    started = time.perf_counter()
    quiet_flagged = model.flagged_fraction(parameters.quiet())
    draw_time = time.perf_counter() - started
    ber, masked_ber = model.bit_error_rates(parameters)
    drift = model.fit_drift(parameters.quiet(), flip_fraction)

    print(f"model_flagged_fraction = {quiet_flagged:.4f}")
    print(f"model_error = {quiet_flagged - flagged:.4f}")
    print(f"model_ones_fraction = {model.ones_fraction(parameters):.4f}")
    print(f"model_offset_sigma = {parameters.offset / parameters.sigma:.4f}")
    print(f"uniqueness = {model.uniqueness(parameters):.4f}")
    print(f"skew_left_na = {parameters.skew_left * 1e9:.1f}")
    print(f"skew_right_na = {parameters.skew_right * 1e9:.1f}")
    print(f"skew_held_na = {nominal.skew_held * 1e9:.1f}")
    print(f"skew_trip_ratio = {nominal.skew_trip / nominal.skew_held:.3f}")
    print("# model currents count toward 1; the two skews have opposite signs")
    print(f"model_drift = {drift:.4f}")
    print(f"model_coverage_shortfall = {model.coverage_shortfall(parameters.quiet(), drift):.4f}")
    print(f"# chance that {model.RUN_CELLS} cells at this drift and skew show a coverage under "
          f"{model.COVERAGE_FLOOR:.2f}")
    if flips:
        low, high = model.coverage_interval(flips, missed)
        print(f"coverage_low = {low:.4f}")
        print(f"coverage_high = {high:.4f}")
        print("# Wilson 95% interval of this run's coverage")
    else:
        print("# no flips in this run, so no coverage interval")

    # ngspice's transient devices are silent, so every noise figure is an estimate from .noise.
    print(f"noise_na = {parameters.noise * 1e9:.2f}")
    print("# estimate from .noise at V_S, 1.8 V, 27 C; dh_bitcell holds no kit poly resistor")
    print(f"decision_ns = {decision * 1e9:.3f}")
    print(f"model_flagged_noisy_estimate = {model.flagged_fraction(parameters, noisy=True):.4f}")
    print(f"ber_estimate = {ber:.5f}")
    print(f"masked_ber_estimate = {masked_ber:.5f}")
    print(f"# model: {model.DRAWS} draws of the flagged fraction in {draw_time * 1e3:.0f} ms")


def print_use(parameters, parts):
    """Figures of the ID in use, from the noise split at the read spacing; every one is an estimate.

    Returns the Population on which they were integrated, for the slot's figures.
    """
    started = time.perf_counter()
    vote = reliability.VOTE
    slow_share = parts.slow ** 2 / parts.total ** 2
    white_share = parts.white ** 2 / parts.fast ** 2
    print(f"noise_fast_na_estimate = {parts.fast * 1e9:.1f}")
    print(f"noise_slow_na_estimate = {parts.slow * 1e9:.1f}")
    print(f"noise_white_na_estimate = {parts.white * 1e9:.1f}")
    print(f"noise_slow_share_estimate = {slow_share:.3f}")
    print(f"noise_white_share_estimate = {white_share:.3f}")
    print(f"# estimates from .noise at V_S, 1.8 V, 27 C: fast from {noise.SPLIT / 1e3:.1f} kHz (1/(2 x 8 us)) to "
          f"1/(2 t_d), slow from {noise.FIELD_LOW:.3g} Hz (1/(2 x ten years)) to {noise.SPLIT / 1e3:.1f} kHz; "
          f"white part {parts.white_density * 1e12:.1f} pA/sqrt(Hz) (median over the decade below 1/(2 t_d), "
          f"capped by the density) over the fast band; shares are of the power")
    print(f"# dominant part: {'slow' if slow_share > 0.5 else 'fast'} noise; the fast part is mostly "
          f"{'white' if white_share > 0.5 else 'flicker'}")

    population = reliability.Population(parameters, parts.fast, parts.slow)
    one = population.figures(reads=1, screens=1)
    voted = population.figures(reads=vote, screens=1)
    repeated = population.figures(reads=vote, screens=vote)
    repeated_one = population.figures(reads=1, screens=vote)
    print(f"flagged_screen_estimate = {one.flagged:.4f}")
    print(f"coverage_screen_estimate = {one.coverage:.5f}")
    print(f"flagged_repeated_estimate = {repeated.flagged:.4f}")
    print(f"coverage_repeated_estimate = {repeated_one.coverage:.5f}")
    print(f"# screens with noise at the tester: one test mode, and {vote} with the mask the OR of their XORs; "
          f"coverage is the share of one-read field errors against the tester's reference on flagged cells")
    for name, figures, reads in (("one", one, 1), ("vote", voted, vote), ("vote_repeated", repeated, vote)):
        bits = round(figures.kept_bits)
        print(f"masked_error_{name}_estimate = {figures.error:.3e}")
        print(f"id_error_{name}_estimate = {reliability.id_error(figures.error, figures.kept_bits):.3e}")
        print(f"misidentified_{name}_estimate = "
              f"{reliability.misidentification(bits, figures.error, figures.ones):.3e}")
    print(f"kept_bits_estimate = {one.kept_bits:.2f}")
    print(f"kept_bits_repeated_estimate = {repeated.kept_bits:.2f}")
    print(f"# one: one read, one screen; vote: majority of {vote} reads (tester's reference alike), one screen; "
          f"vote_repeated: the vote with the repeated screen. masked_error is p of a kept bit, id_error "
          f"1 - (1 - p)^kept, misidentified the union bound over {reliability.NODES - 1} other nodes by the "
          f"nearest Hamming distance over the {round(one.kept_bits)} or {round(repeated.kept_bits)} kept bits, "
          f"ties counted as errors")

    found = reliability.skew_for_id_error(population)
    if found is None:
        print(f"# no skew up to {reliability.SCALE_LIMIT} times this run's reaches an ID error of "
              f"{reliability.TARGET_ID_ERROR:g} with the vote read and the repeated screen")
    else:
        scale, figures = found
        print(f"skew_needed_scale_estimate = {scale:.3f}")
        skew = 0.5 * (abs(parameters.skew_left) + abs(parameters.skew_right))
        print(f"skew_needed_na_estimate = {scale * skew * 1e9:.0f}")
        print(f"flagged_at_skew_needed_estimate = {figures.flagged:.4f}")
        print(f"# skew (mean of left and right) at which the vote read with the repeated screen errs "
              f"{reliability.TARGET_ID_ERROR:g} per ID read, and the repeated screen's flagged fraction there")
    print(f"# figures of the ID in use: numerical integration, no draws, in "
          f"{(time.perf_counter() - started) * 1e3:.0f} ms")
    return population


def print_slot(population, folder):
    """Figures of the 128-bit ID and its time slot, on the ID in use's Population; a figure of the model's
    chips or noise is an estimate."""
    started = time.perf_counter()
    vote = reliability.VOTE
    parameters = population.parameters
    uniqueness, voted, missed = slot.id128(population)
    print(f"id128_uniqueness_estimate = {uniqueness:.4f}")
    print(f"id128_kept_bits_estimate = {voted.kept_bits:.2f}")
    print(f"id128_error_vote_estimate = {reliability.id_error(voted.error, voted.kept_bits):.3e}")
    print(f"id128_misidentified_vote_estimate = {missed:.3e}")
    print(f"# 128-bit ID: uniqueness over {model.CHIPS} noiseless model chips; vote read of {vote} with one screen, "
          f"misidentified the union bound over {slot.NODES - 1} other nodes by the nearest Hamming distance over "
          f"the {round(voted.kept_bits)} kept bits, ties counted as errors")

    print(f"seed_bit_change_one_estimate = {population.change(1):.4f}")
    print(f"seed_bit_change_vote_estimate = {population.change(vote):.4f}")
    print(f"seed_change_one_estimate = {slot.seed_change(population, 1):.4f}")
    print(f"seed_change_vote_estimate = {slot.seed_change(population, vote):.4f}")
    print(f"# chance that one raw bit and that the {slot.SEED_BITS} raw seed bits (no mask) differ between two "
          f"power-ups in the field, with one read and with the vote of {vote}; fast and slow noise fresh at each "
          f"power-up (an upper bound), no supply or temperature drift")

    rows = slot.table(parameters)
    slot.write_table(Path(folder) / SLOT_TABLE, rows)
    at = next(row for row in rows if row["nodes"] == slot.NODES)
    print(f"fixed_collision_26 = {at['fixed_weighted']:.4f}")
    print(f"fixed_collision_26_uniform = {at['fixed_uniform']:.4f}")
    print(f"fixed_collision_26_estimate = {at['fixed_draw']:.4f}")
    print(f"# fixed 9-bit slots, two of 26 nodes in one slot: Eq. 1 of the RO-PUF based PRBS paper (Section II-C) "
          f"with 0x1FF at 2/512 (s = 0 loads it), the same on 511 equal states, and the share of the 26-chip "
          f"systems of {slot.FIXED_CHIPS} model chips")
    print(f"hop_loss_26 = {at['hop_loss']:.4f}")
    print(f"hop_loss_26_estimate = {at['hop_loss_draw']:.4f}")
    print(f"hop_longest_lost_run_26_estimate = {at['hop_longest_max_draw']}")
    print(f"hop_longest_lost_run_26_mean_estimate = {at['hop_longest_mean_draw']:.2f}")
    print(f"hop_lasting_26 = {at['hop_lasting']:.3e}")
    print(f"hop_lasting_26_estimate = {at['hop_lasting_draw']:.3e}")
    print(f"hop_every7_26 = {at['hop_seventh']:.4f}")
    print(f"hop_every7_26_estimate = {at['hop_seventh_draw']:.4f}")
    print(f"# hopping among 26 nodes, closed form beside the model chips: share of a node's frames lost; longest "
          f"run of lost frames of any node, the longest and the mean over the {at['systems_followed']} systems "
          f"followed over 511 frames (systems with a lasting collision left out); share of systems with a lasting "
          f"collision (equal s and d; every 26-chip system of {slot.HOP_CHIPS} chips) and with a pair that meets "
          f"every 7th frame ({at['systems_drawn']} systems)")
    print(f"# collisions against node count, 2 to 64, in {SLOT_TABLE}; a few of them:")
    print("# nodes  fixed  fixed_draw  hop_loss_draw  longest  lasting_draw  every7_draw")
    for row in rows:
        if row["nodes"] in SLOT_SUMMARY:
            print(f"# {row['nodes']:5d}  {row['fixed_weighted']:.4f}  {row['fixed_draw']:.4f}  "
                  f"{row['hop_loss_draw']:.4f}  {row['hop_longest_max_draw']:3d}  {row['hop_lasting_draw']:.3e}  "
                  f"{row['hop_seventh_draw']:.4f}")
    print(f"# slot figures: seeded draws of model chips, in {(time.perf_counter() - started) * 1e3:.0f} ms")


def main():
    conditions = Conditions.from_environment()
    prepare(conditions.folder)
    os.chdir(conditions.folder)
    runs = cases(conditions)

    # The model takes every block figure at 1.8 V, 27 C of the run's process corner.
    nominal = nominal_searches(conditions, *REFERENCE, "* population, nominal cell at 1.8 V, 27 C")
    branch_voltage = nominal.branch_voltage

    parts = [chunk(conditions, number, branch_voltage, runs) for number in range(CELLS // CHUNK)]
    difference = np.concatenate([part[0] for part in parts])
    generations = {name: [part[1][name] for part in parts] for name, *_ in runs}
    results = {name: np.concatenate([item.bits for item in generations[name]]) for name in generations}
    reruns = [line for part in parts for line in part[2]]
    parted = sum(item.parted for items in generations.values() for item in items)

    own = (conditions.vdd, conditions.temp)
    own_name = next(name for name, supply, temp, left, right in runs
                    if (supply, temp) == own and not left and not right)
    corners = {name: results[name] for name, supply, temp, left, right in runs
               if (supply, temp) in SUPPLY_TEMPERATURE and not left and not right}
    figures = counts.population(results["reference"], corners, results[own_name], results["skew_left"],
                                results["skew_right"])
    slowest = decision.slowest([item for items in generations.values() for item in items])
    decision_time = decision.median(np.concatenate([item.times for item in generations["reference"]]))

    # Sigma from this run's own held cells, held at V_S as the offset bench holds its
    # population; offset and skew from the offset bench's trip searches on the nominal cell,
    # the skew as the trip shift.
    noise_rms, noise_parts = noise_current(conditions, decision_time)
    parameters = model.Parameters.from_trips(difference.std(ddof=1), nominal.trips["none"], nominal.trips["left"],
                                             nominal.trips["right"], noise_rms)

    print(f"branch_voltage = {branch_voltage:.4f}")
    print(f"sigma_na = {difference.std(ddof=1) * 1e9:.1f}")
    print(f"ones_fraction = {figures.ones_fraction:.4f}")
    print(f"ones_fraction_reference = {figures.ones_fraction_reference:.4f}")
    print(f"flip_fraction = {figures.flip_fraction:.4f}")
    print(f"worst_corner_flip_fraction = {figures.worst_corner_fraction:.4f}")
    print(f"flips = {figures.flips}")
    print(f"missed = {figures.missed}")
    print(f"flagged_fraction = {figures.flagged_fraction:.4f}")
    print(f"agreement = {counts.agreement(results['reference'], difference, -1):.4f}")
    print(f"# worst single corner: {figures.worst_corner}")
    print(f"t_decide_max_ns = {slowest * 1e9:.3f}")
    print(f"undecided = {figures.undecided}")
    print(f"# slowest decision over every cell and generation, from its row's precharge release; undecided "
          f"counts the cells still split under VDD/2 at {decision.WINDOW * 1e6:g} us in one or more "
          f"generations, each a flip at its corner and half a one")
    print(f"# reruns: {', '.join(reruns) if reruns else f'none, every cell decided by {TSTOP * 1e9:.0f} ns'}")
    if parted:
        print(f"# {parted} slow cells decided otherwise in a rerun with other steps; each keeps its bit from "
              f"the earlier record")
    print_model(nominal, parameters, figures.flagged_fraction, figures.flips, figures.missed, figures.flip_fraction,
                decision_time)
    population = print_use(parameters, noise_parts)
    print_slot(population, conditions.folder)


if __name__ == "__main__":
    main()
