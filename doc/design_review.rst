Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported the faults D1 to D13, each
with its failing case. A second reading of the plan added case R1. The review of the first cut (schematic
transistors at the five corners) found R2 to R7, and the review of the layout stage's plan found L1 to L5.
The table gives the fix and the run or test that covers it, or the part that will bring it.
Figures in rows R2 to L5 come from ``.ci/run`` in a clean clone on commit 53e955b (both configurations, five
corners, two samples, extracted bit cell) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss, 1.62 V, 0 C a single 0.3 ns TRIG edge ends the race while the isolation switches are still
       turning on, so their mismatch and the edge set the bit, not the branches.
     - blocks model agreement
     - Two-phase trigger: dh_trigdrv closes the isolation switches (TRIGN) before it releases the
       precharge (TRIGP), so the race starts from DC branch currents. Latch, isolation and precharge
       devices are large.
     - ``population`` prints ``agreement``, the share of cells whose bit follows their own held branch
       difference: 0.88 to 0.95 over the five corners on the extracted cell (0.83 to 0.93 on the
       schematic cell), with 0.89 in one sample at ff, so the 0.9 target is still open and on the pending
       list. See the design failures for the runs that traced the rest to the precharge PMOS
       and the latch NMOS.
   * - D2
     - A skew channel switched onto SL while SL moves acts mostly through its charge, so the effective
       skew is many times the held skew current.
     - blocks model agreement
     - Skew switches change only while TRIG is low. SL and SR carry 50 fF MIM capacitors so that they
       hold their overlap voltage through the race (see failures).
     - ``offset`` prints ``skew_na`` beside ``skew_trip_na`` and their ratio. The ratio is 0.576 to 0.646
       at the five corners on the extracted cell, so the 20% agreement is still open and on the pending
       list; the model takes the trip shift.
   * - D3
     - The branch voltage V_S was not one voltage, so offset_ratio changed with the probe time.
     - blocks layout offset
     - V_S is the DC branch-node voltage of the nominal cell in the overlap, at the run's conditions.
     - ``offset`` fits the trip currents of 16 mismatched cells against their held difference
       (``unit_slope``).
   * - D4
     - Bridges at ngspice's default thresholds read a 1.8 V signal as unknown, and a threshold band
       clocks a register twice.
     - blocks function
     - One threshold at vlogic/2 in every adc_bridge; dac_bridge high at vlogic with 0.2 ns edges.
     - ``macro`` prints row 0 as shifted beside the latched Q levels.
   * - D5
     - Coverage was budgeted for one supply and temperature corner, not pooled over four.
     - blocks the coverage goal
     - Skew set against the drift of all four corners.
     - The coverage goal over the per-corner ``flips`` and ``missed`` counts. ``population`` fits the
       model's drift to each run's flip fraction and prints ``model_coverage_shortfall``, the chance that
       400 cells show under 90% coverage (0 in nine of ten runs, 0.045 in one sample at sf in the run of the datasheet).
   * - D6
     - A schematic-only fault stops working once the cell is drawn.
     - blocks faults
     - The branch-width fault patches the schematic and the layout script together: the left branch's
       first device becomes 0.84 um wide, drawn as a second 0.42 um finger beside it, which LVS merges
       with the first as parallel devices.
     - The fault ``tests/faults/branch_width.patch`` in the cell's configuration, aimed at
       ``spec:cell_offset`` on the extracted cell (it rebuilds the GDS).
   * - D7
     - A command bench gets none of signoff's log checks, so a run that stopped early can pass.
     - a row can pass on a broken run
     - Every batch log goes through ``dhomark.simlog``; the rawfile reader rejects a short file, a plot that
       ends before tstop and a wrong temperature or supply.
     - ``tests/test_rawfile.py`` and ``tests/test_simlog.py`` on real ngspice output.
   * - D8
     - A skew driver of the wrong polarity joins SL and SR while bits_matched still reads 64.
     - costs margin
     - The population bench drives the skew lines through dh_skewdrv; the macro reads row 0 in test mode.
     - ``test_mode`` row (``macro.mask_matched``).
   * - D9
     - A second ``.param MC_MM_SWITCH=0`` after the header defines the parameter twice.
     - a row can pass for a wrong reason
     - The nominal deck uses a copy of the header with the switch rewritten to 0.
     - ``dhomark.bench.nominal_header``; ``offset`` prints the same ``trip_na`` in both samples.
   * - D10
     - Seven 20 ns transients of 200 cells take 23 minutes a run.
     - blocks the sign-off
     - Transients of 10 ns; ``ngbehavior=hsa``, without which parsing 200 cells alone took minutes.
     - Run times in the README.
   * - D11
     - The model took its skew and sigma at the corner's own supply and temperature.
     - costs margin on model agreement
     - The population bench takes the model's block figures at 1.8 V, 27 C of its process corner, through
       the offset bench's own search functions.
     - ``model_agreement`` row (``population.model_error``): -0.020 to 0.004 (means of two samples) at the five corners in the run of
       the datasheet.
   * - D12
     - Leaving out the balancing strap may not move the extracted offset past the limit.
     - blocks faults
     - A layout slip whose extracted imbalance exceeds 0.15 sigma: two TRIGP straps drawn over the VL
       half's precharge and latch drains, 148 aF more TRIGP coupling on VL than on VR (see L3).
     - The fault ``tests/faults/trigp_strap.patch`` in the cell's configuration, aimed at
       ``spec:cell_offset``; it rebuilds the GDS, so the extraction carries it.
   * - D13
     - 64 cells in the overlap at once draw about 128 mA.
     - costs margin
     - One row at a time; VDD through 1 ohm in the macro bench.
     - ``macro`` prints ``peak_current_ma``.
   * - R1
     - The stability row took the worst single corner. Cells that flip at 1.62 V only and others at
       1.98 V only add up to more than 10% unstable bits while the worst corner shows about half.
     - a row can pass on an unstable design
     - ``flip_fraction`` counts every cell that differs from 1.8 V, 27 C at one or more of the four
       corners; the worst single corner is printed beside it for information.
     - ``tests/test_counts.py`` (two cells flipping at different corners count as two).
   * - R2
     - Before the first START the macro drew 29.9 uA at ff, 1.98 V, 70 C (0.14 uA at tt), most of its 62 pJ
       per bit there. The trigger drivers' wide output PMOS at L = 0.15 stood off the supply.
     - costs margin
     - Every PMOS that stands off the supply in idle is at L = 0.18, widened 22 to 31% for the same edges.
     - ``macro`` prints ``idle_current_ua`` and the energy at every corner: 0.135 uA at ff in the run of
       the README's results table, against the plan's 1 uA.
   * - R3
     - t_ov came from res_xhigh_po, whose temperature coefficient ngspice drops, so t_ov at 0 C and 70 C was
       simulated without it.
     - costs margin
     - Both TRIGN and TRIGP paths take their delay from matched res_high_po sections, whose coefficients
       ngspice applies, into alike detectors, so the inverters' delays cancel.
     - ``macro`` prints ``t_ov_min_ns`` and ``t_ov_max_ns`` at the far end of every row: 0.316 to 0.524 ns over the five
       corners. It leaves the plan's window of 0.3 to 0.5 ns at ss (0.513 ns) and sf (0.524 ns) on the
       five corners, and at the crossing ff, 1.98 V, 70 C with the passives high (0.524 ns). Both are on the
       pending list.
   * - R4
     - The read margins of the plan were not printed, and the amplifier's kickback drops both bitlines.
     - costs margin
     - The macro bench measures them at the far end of every bitline over every read.
     - ``macro`` prints ``bitline_split_min_v`` (at least 1.649 V), ``low_node_rise_max_v`` (at most 0.144 V) and
       ``q_high_min_v`` at every corner.
   * - R5
     - ``make id`` on a fresh machine needed numpy and spicelib, which only the CI script installed.
     - blocks a new user
     - Both user commands depend on ``make deps``, which installs the pinned ``requirements.txt``.
     - A fresh clone with an empty HOME and a virtual environment without numpy or spicelib: ``make test``
       installed them and passed.
   * - R6
     - README tables did not name the run that made them.
     - docs
     - Every table names the commit, the command, the corners and the samples.
     - README.
   * - R7
     - Skew trip shift 0.64 to 0.76 of the held skew current and branch share 0.83 to 0.93 on the schematic
       cell, against the plan's 20% and 0.9.
     - costs margin on model agreement
     - Both re-measured on the extracted cell (0.576 to 0.646 and 0.88 to 0.95). The skew device is now a
       saturated 0.42/3 PMOS from VDD, whose current holds while SL falls. The model takes the skew as the
       measured trip shift.
     - ``offset`` prints ``skew_ratio``: 1.077 to 1.181, and ``population`` ``agreement``: 0.90 to 0.945
       at tt, ss and ff (``.ci/run`` on commit 072aa5e). Both meet the plan.
   * - L1
     - Tiling by abutment put ring cells on the core's lines while the schematic tied every dummy to the
       rails.
     - blocks sign-off
     - Each ring cell is a core cell whose lines are cut at the ring edge and tied locally: gates to VSS,
       bitlines to VDD.
     - LVS of ``dh_array`` against ``levels/dh_array.spice`` in the cell's configuration.
   * - L2
     - The balance budget aimed at ground capacitance, while TRIGP coupling moves the trip about ten times
       more per aF.
     - blocks layout offset
     - Mirrored cell; the two cross-coupling wires run side by side between two VDD straps, away from every
       other line.
     - ``cell_offset`` prints ``trigp_coupling_diff_af`` (-0.2 aF) and ``ground_cap_diff_af`` (-3.1 aF)
       from the extracted netlist, against budgets of 15 and 60 aF.
   * - L3
     - A ground-capacitance slip sized for 0.15 sigma at tt gives only 0.09 at ss.
     - blocks faults
     - The layout fault is a TRIGP-coupling slip of 148 aF on VL (two straps over the VL half).
     - The fault fails ``cell_offset`` at every corner (0.151 to 0.291 of sigma in the CI run).
   * - L4
     - CI time: a cell_offset bench built like offset, the array's checks and a finely fingered cell would
       take 50 to 80 minutes on 8 cores.
     - costs time
     - ``cell_offset`` runs one DC run of 200 held cells and one trip search in one process; both cell
       faults aim at it. Wide devices are drawn in as few fingers as the cell height allows (25 devices
       after extraction).
     - Run times in the README.
   * - L5
     - After extraction the macro would count the line metal inside the array twice.
     - costs margin
     - dh_macro keeps only the wire outside the array, at the drawn pitch (``dhomark/wiring.py``): 3.68 fF
       and 129.6 ohm on a row line, 3.46 fF and 83.7 ohm on a bitline, 24.4 fF and 173.6 ohm on a skew
       line. The cell budget is 100 um2.
     - ``macro`` figures on the extracted cell; the cell is 7.3 x 13.4 um (97.8 um2 pitch).

Review of the built specification and of the next steps
-------------------------------------------------------

The built specification was reviewed on commit c6c0f97 (its clean-clone CI run, netlists, waveforms,
ngspice's rusage of the macro deck and held-out reruns with another seed), and the plan's next steps
were read by a fresh reviewer. The rows below are the findings that the drawn periphery answers. R9
and M4 (the ID in use, its noise split, vote read and repeated screen) are answered in the section "The
ID in use" below; R11 and M1 (the macro drawn whole, its LEF and its two netlist views) are answered in the section
that follows. Figures come from ``.ci/run`` in a clean clone with an empty HOME on commit
5cd6861 (three configurations, five corners, two samples, every leaf extracted) unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - CI took 35.8 minutes and 176 CPU-minutes, over the 30-minute aim. The macro deck was 58% of it,
       and the bitline fault reran two macro runs.
     - costs time
     - The bitline fault moved into the column amplifier and fails ``column_read`` (about 35 s). The
       macro and population decks factor with KLU, which ngspice did not use here without the option:
       at tt a macro run fell from 568 to 386 s (factoring from 150 to 39 s) and a population run by
       about a fifth, with the same figures. The macro's first START comes at the first clock edge, which
       cuts 5 us of idle time.
     - ``.ci/run`` timed with ``time`` in a clean clone: 21.9 minutes and 134.6 CPU-minutes
       (README).
   * - R10
     - Held out, another seed gave a ones fraction of 0.445 to 0.465 at tt, ss and sf, against 0.5125 to
       0.52 in CI.
     - note
     - None needed: the ones fraction of 400 cells spreads by about 0.025 (one sigma), so the figures
       lie within sampling. The datasheet says so.
     - The held-out seed was not rerun at this stage.
   * - R12
     - signoff labelled the macro and population rows "met on the schematic" because the periphery
       leaves were schematics.
     - note
     - Every periphery leaf is drawn, and its layout key in both configurations that simulate it makes
       every bench use its extraction.
     - report.json of ``dhomark`` in that run: the note on schematics names only
       sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__dfxtp_1, the kit's standard cells that stand for the
       sequencer's output buffers and its flip-flop loads in the decks. No ``dh_`` leaf is simulated from its
       schematic.
   * - R13
     - t_ov stayed pending at 0.316 to 0.524 ns after three attempts.
     - note
     - Stays pending. The drawn driver did not close the window: its extracted ramp nodes lengthen the
       TRIGP delay (see the design failures).
     - ``row_read`` prints t_ov at the far cell of the drawn row slice: 0.455 to 0.478 ns at tt, 0.534 to 0.587 at ss, 0.415 to 0.417 at ff, 0.545 to 0.581 at sf and 0.375 to 0.388 at fs. ``macro`` gives
       0.369 to 0.594 ns over the five corners, over 0.5 ns at every row at ss and sf at the far end of every row.
   * - R14
     - ``make id`` printed the ID as a range of two floats over the two samples.
     - blocks a new user
     - ``benches/show_id.py`` prints each sample's 64-bit ID in hex and its row-0 mask, with the bit order
       (bit 8 x row + column, bit 0 first out of SDO), on the last lines of ``make id``.
     - ``tests/test_show_id.py``; ``make id`` in a fresh clone with an empty HOME, 8.1 minutes on commit 5cd6861, ending with each sample's ID and mask in hex.
   * - M2
     - The skew lines leave the array only on the bitline edges, in tiling row 1; a column slice at that
       edge would cross their ends.
     - blocks LVS
     - The skew drivers are drawn for the right bitline edge, where nothing else abuts, with their
       output on metal1 at the left edge at the skew line's height. The column slice's array edge
       (dh_blpre) holds no metal1 within 0.2 um of the two skew heights.
     - A probe of the GDS at each leaf's abutting edge (klayout, run once on commit 5cd6861, not in
       CI). Since the assembly, DRC and LVS of dh_macro in every CI run: the skew drivers meet the
       skew lines by abutment and the column slices touch neither.
   * - M3
     - Extracted drivers add about 560 devices to the macro, and vote and screen sequences in the macro
       deck would double its points.
     - blocks CI
     - Every leaf is drawn with one device for each device of its schematic, so extraction adds
       capacitors only (45 devices and 92 capacitors in the trigger driver, from the periphery
       configuration's extraction). Vote and screen stay out of the macro deck. Each bench was timed
       with ``signoff sim`` on the drawn leaves before its cap was kept: a macro run took 5.3 to 6.5
       minutes at tt, ss and sf (cap 25), a population run 3.4 at tt (cap 15), ``column_read`` and
       ``row_read`` under a minute (cap 2). In the CI run a macro run took 6.3 to 7.0 minutes.
     - ``.ci/run`` time and CPU in the README.

The macro drawn whole
---------------------

The rows below are the findings that the assembled macro answers. Figures come from ``.ci/run`` in a
clean clone with an empty HOME on commit ae6b12b unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Only the bit cell and the array were drawn; the macro's area (about 0.027 mm2 against 0.025) and
       its pins were estimates, and the datasheet had no LEF.
     - blocks integration
     - ``layout/dh_macro.py`` places the array, the eight row and eight column slices and the two skew
       drivers by abutment and draws the straight straps between them; Magic writes the LEF from the
       GDS, and the datasheet's pin table is written from the LEF.
     - signoff's dh_macro checks in ``dhomark_macro``: DRC (KLayout and Magic) and LVS clean, the LEF
       check (size 91.6 by 201.39 um, 30 pins, no metal outside a PIN or OBS), area_um2 18,447
       (0.0184 mm2); the committed pin table equals the built one (signoff's rebuilt check).
   * - M1
     - ``dh_macro.spice`` could not be both the drawn macro's LVS reference and the decks' netlist.
     - blocks sign-off
     - ``levels/make_levels.py`` writes ``dh_macro`` (dh_array with its ring, no ideal element) and
       ``dh_macro_sim`` (dh_core, plus a pi section of stated wire on each line that leaves an
       extracted leaf: the row lines with their whole series resistance, TRIG over the word-line driver,
       WL over the trigger driver, the skew lines through the ring, the bitlines through the ring, and
       SAE and BLPRE_N from the bottom edge to the column slices) from one instance list. The assembly
       script stops if a strap it draws differs from the length that ``dhomark/wiring.py`` states.
     - LVS of dh_macro (2,210 devices, 950 nets, unique match); ``tests/test_levels.py`` (joining each
       estimated line's two ends and putting the ring back turns dh_macro_sim into dh_macro); ``make
       macro-extracted`` compares the decks' view with the flat extraction of the drawn macro
       (``extracted/record.md``).

The ID in use
-------------

The rows below are the findings that the model of the ID in use, the vote read and the repeated screen
answer. Figures come from ``.ci/run`` in a clean clone with an empty HOME on commit 7c95a54 (the
population bench at five corners, two samples) unless a row names another run; every noise figure is
an estimate.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - After masking the ID was not stable at sf: the model's masked bit error from noise was 0.73% there,
       about 0.37 wrong bits in each read of 51 kept bits, and another seed at sf had one flip of 28 that
       the test mode missed.
     - costs margin on the product's use
     - The model prints, at each corner, the masked bit's error and the ID's error per read with one read,
       with the vote read and with the repeated screen, the hub's misidentification among 26 nodes, and
       the screens' flagged fraction and coverage. The sequencer gains the vote read (each row generated
       five times, each bit the majority) and the repeated screen (five skew pairs, the mask the OR of
       their XORs), and the mask procedure uses both. At sf the ID's error per read falls from 0.46 to 0.50
       (one read, single screen) to 1.12e-3 to 1.24e-3 (vote read, repeated screen), and the coverage from
       0.81 to 0.99; misidentification stays below 2e-11 in every mode. The goal of 1e-3 with at most 25%
       flagged is missed at sf, and the flagged half at ff by 0.4 points in one sample; the datasheet
       states the trade-off, and the goal stands in the pending list.
     - The population bench's ``*_estimate`` lines at each corner in that run (datasheet, "The ID in
       use"); the logic bench (both modes on every row with noisy reads from the model, 40,964 checks, 0
       failures), the reset test (997 samples, 0 unknowns) and the vote_last fault (29 failures); the
       vote deck on the macro at tt (40 of 40, ``.ci/run`` on commit bfd6357). The held-out rerun
       with another seed was not run.
   * - M4
     - The review expected the noise to be mostly flicker, about half of it below the read spacing and
       not averaged by a vote, and flicker below 1 Hz counted nowhere; its draw put an ID error of 1e-3
       at a skew of about 6.5 uA with 35% flagged.
     - blocks Step 5's goals
     - The .noise sweep starts at 1e-9 Hz; ``dhomark/noise.py`` splits it at 1/(2 x 8 us): fast up to the
       decision band, slow from 1/(2 x ten years), the stated interval between tester and field. The
       model draws the slow part once at the tester and once in the field, and the fast part in every
       read. The split gave 7 to 10% of the power slow and the fast part 71 to 83% white (1.69 uA of 2.01
       uA fast at sf), so the vote averages most of the noise, against the review's expectation (design
       failures). The skew for 1e-3 is printed at each corner: 1.015 to 1.028 times the drawn skew at sf
       (flagged 25.2 to 28.3%), 0.22 to 0.41 times elsewhere. The goals were set from those figures
       (datasheet, "The ID in use").
     - The population bench's noise split and skew search at each corner in that run; the known-answer
       tests in ``tests/test_model.py`` (the split on a synthetic spectrum in ``tests/test_noise.py``,
       one cell value against the normal distribution, slow noise alone as drift, the vote as a binomial
       tail, misidentification against a direct sum, 400,000 seeded draws, the skew search). The poly
       resistor check stands: dh_bitcell holds none.

The 128-bit macro and the time slot
-----------------------------------

The review of the drawn macro, the ID in use and the plan's Step 6 found R15 to R18 and S1 to S4. Figures
come from ``.ci/run`` in a clean clone with an empty HOME on commit ea90d63 unless a row names another run.
S1, S2 and S4 concern the slot generator and its model; their rows name the bench cases that cover
them, from ``.ci/run`` on commit b9173fd.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - ``.ci/run`` installed Python packages with the interpreter that PATH found first; the
       distribution's python3 refuses such installs (externally managed environment).
     - blocks CI and a new user
     - ``make deps`` makes a virtual environment under ``build/venv`` with ``python3 -m venv`` and
       installs ``requirements.txt`` into it; the Makefile puts its bin first on PATH, so every Python
       step, the benches' ``python3`` included, runs in it. ``.ci/run`` installs Debian's python3-venv
       where the venv module is missing and no longer calls pip itself.
     - The clean-clone run on ea90d63 with an empty HOME and ``/usr/bin/python3`` (3.13) first on PATH:
       the venv was made by that interpreter, 464 unit tests passed, and all three configurations
       ended SIGNOFF PASS.
   * - R16
     - With another seed the population bench stopped at ss on one cell still undecided at 10 ns.
     - blocks sign-off (seed-dependent)
     - A case that leaves a cell undecided at 10 ns is rerun to 100 ns and then to the sequencer's 2 us
       window before the read; the bench prints the slowest decision and the count still undecided,
       and counts an undecided cell as a flip (and flagged, half a one) instead of stopping. The slow
       cell at ss, 0 C is the latch's ordinary metastability near the trip point with both nodes
       near 0.6 V (time constant 0.93 ns against 0.26 ns at tt); its drivers were normal, so neither
       the cell nor its drivers were changed (design failures).
     - ``population`` prints ``t_decide_max_ns`` and ``undecided`` at every corner: slowest decision
       3.685 to 3.746 ns at tt, 3.232 to 3.778 at ss, 3.208 to 5.645 at ff, 3.949 to 4.907 at sf and
       3.044 to 3.278 at fs, none undecided and no rerun needed in that run; seeds 1 and 3 to 6 at ss
       decided by 7.08 ns (scratch runs). ``tests/test_decision.py``: a synthetic cell that decides
       late, one that never decides (counted, not a crash), and the reruns' joining.
   * - R17
     - The datasheet stored the mask in the node's non-volatile memory; the node has none.
     - docs
     - The datasheet's mask procedure sends the tester's record (the vote-read ID and the mask) to the
       system's database; the node keeps no mask, sends its raw vote-read ID, and the hub compares it
       over the kept bits. The section on the ID in use says the same.
     - Reading the datasheet's "Mask procedure" and "The ID in use".
   * - R18
     - The README's run-time section was a log of seven runs.
     - docs
     - The latest clean-clone run only, with its commit, wall and CPU time and the benches' spans.
     - Reading the README's "Run times".
   * - S1
     - Loading the LFSR at each node's DONE lets nodes whose reads end in different frames share every
       slot.
     - blocks the slot's purpose
     - The seed is captured into a register at DONE; the LFSR loads only on the hub's SYNC.
     - The logic bench's slot bench (``benches/logic/dh_logic_tb.sv``) at both row counts: two nodes
       whose reads end in different frames, then one SYNC, step in lockstep, each along the
       polynomial's sequence from its own seed, checked every cycle against the bench's own sequence;
       a read while hopping changes only the seed register. The x^4 tap fault fails it.
   * - S2
     - Fixed 9-bit folds chosen by the hub: too few all-kept folds, and raw folds that change between
       reads.
     - blocks the slot's purpose
     - Folds dropped; the slot hops (s from bits 0 to 8, 1 + d steps a FRAME with d from bits 9 to 16).
     - The population bench's slot figures at every corner (``dhomark/slot.py``): collisions against
       node count, fixed and hopping, the frames lost, the longest lost run and the pairs that meet
       every 7th frame, with the known-answer tests in ``tests/test_slot.py`` (draws against the closed
       forms) and the datasheet's "Time slot".
   * - S3
     - The 128-bit deck, column_read16, the 16-row flow and the 128-bit macro's DRC and LVS push CI over
       its cap of 180 CPU-minutes.
     - blocks CI
     - The 128-bit deck runs at tt in CI, an ID read only; ``make macro128`` runs it at tt and sf with two
       samples outside CI. signoff takes no single mismatch sample, so CI runs two (pending list,
       macro128_samples). The macro deck's clock falls just before its rising edge and the population's
       operating points go straight to gmin stepping (design failures).
     - The clean-clone run: 192.2 CPU-minutes and 58.4 minutes (four decks at once), 197 and 37.0 on
       a8aef1e (eight), 193.9 and 36.8 on b9173fd with the slot generator, 178.5 and 34.5 on fe1565d
       with the same decks: within the cap by 1.5 in the latest run only and over the aim of 150 in
       every run, on the pending list (ci_cpu), with the benches' spans in the README.
   * - S4
     - FOLD[3:0] named folds that exist only at 128 bits.
     - blocks the 64-bit build
     - Folds dropped (S2); the seed takes bits 0 to 16 at both row counts.
     - The slot bench's capture cases at both row counts: the seed equals bits 0 to 16 that the bench
       collects from sdo in an ID and a vote read, and a mask read leaves it unchanged.
