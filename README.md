# Dhomark

Dhomark is a 64-bit chip-identity macro on SKY130 (sky130A) for the wireless nodes of a multi-node neural
implant. It is an 8 by 8 array of sense-amplifier PUF cells. Each cell is a cross-coupled latch whose two
feet discharge through four minimum-size nfet_01v8 devices gated at VDD, so the sign of the threshold
mismatch between the two branches sets the bit. A two-phase trigger first closes the isolation switches
while the precharge PMOS still hold both latch nodes, so the branch currents settle, and then releases the
precharge, so the race starts from DC branch currents. A long-channel skew device can be switched into
either branch. A second generation with the skew on the other side exposes the cells whose mismatch is
smaller than the skew, and the production tester masks those. The macro runs from 1.62 to 1.98 V and 0 to
70 C with a 1 MHz clock, and a SystemVerilog sequencer reads the array row by row onto one serial output.
A 128-bit variant, dh_macro128, is drawn from the same leaves with 16 rows, and its ID seeds a hopping
PRBS9 time-slot generator beside the sequencer (see "The 128-bit macro" and "The time slot" below).

The macro as drawn (`layout/dh_macro.py`, plot `doc/dh_macro_layout.png`), with the sequencer, a block of
its own that the stock flow routes, beside it:

```
 y, um                        dh_macro: 91.6 x 201.39 um
 201.4 +------------+------------------------------------------+
       |            | dummy ring                               |
       | column     |  +------------------------------------+  |
       | slices x8, |  | dh_array core: 8 x 8 dh_bitcell,   |  |
       | one a      |  | 7.3 x 13.4 um each; row lines      |  |
 Q[7:0]| tiling row:|  | (TRIGN, TRIGP, WL) run down to the |  |
 <-----| dh_outlatch|<-| row slices, bitlines (BL, BLB) run |  |
       | dh_colsa   |  | left to the column slices          |  |
       | dh_blpre   |  +------------------------------------+  +----------+
       |            |      SKL, SKR live ends, tiling row 1 <--|dh_skewdrv|<- SKL_EN
       |            |                                          |  x2      |<- SKR_EN
  67.0 +------------+------------------------------------------+----------+
       | straps:    | row slices x8, one a tiling column:      |
       | VSS, SAE,  |   dh_trigdrv (61.67 um) under the array  |
       | BLPRE_N    |   dh_wldrv (4.95 um) under it            |
     0 +------------+------------------------------------------+
   x:  0   VSS SAE BLPRE_N  10.7    TRIG[7:0], WL_EN[7:0], VDD     83.7       91.6
             ^   ^    ^               ^                                ^
   +---------+---+----+---------------+--------------------------------+-----+
   | dh_sequencer (SystemVerilog, sky130_fd_sc_hd), reads Q[7:0]              |
   +--------------------------------------------------------------------------+
      CLK RST_N START TEST VOTE in; SDO SDO_VALID BUSY DONE out
```

## Results

The figures below come from `.ci/run` in a clean clone with an empty HOME on commit ae6b12b, which runs
`signoff run` whole on the three configurations (`signoff/dhomark.toml`, `signoff/dhomark_cell.toml` and
`signoff/dhomark_macro.toml`). All three end SIGNOFF PASS. The corners are tt 1.8 V 27 C, ss 1.62 V 0 C,
ff 1.98 V 70 C, sf 1.62 V 70 C and fs 1.98 V 0 C, with the passives following the process, and every row
runs two fixed-seed mismatch samples. A population run holds 200 cells, so a mean of two is taken over
400. In every bench every dh_ leaf is its extracted layout (Magic, capacitance only): the bit cell and
the six periphery leaves, with the stated wire that no leaf holds. The report's only note on schematics
names sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__dfxtp_1, the kit's standard cells that stand in the
decks for the sequencer's output buffers and its flip-flop loads, and signoff labels the macro's rows
"met on the schematic" for them. The slice rows and the cell's own configuration simulate extracted
leaves alone. `doc/datasheet.rst` gives every figure with the mask procedure for the tester.

| Row | Limit | tt | ss | ff | sf | fs | Netlist | Bench |
|---|---|---|---|---|---|---|---|---|
| Fraction of ones (mean of 2) | 0.42 to 0.58 | 0.5175 | 0.5125 | 0.515 | 0.5225 | 0.5125 | extracted | population |
| Stability: share that flips at any V/T corner (mean of 2) | at most 0.10 | 0.025 | 0.0075 | 0.0225 | 0.070 | 0.0125 | extracted | population |
| Layout offset, cell with its drivers (worse of 2) | at most 0.10 | 0.0014 | 0.0016 | 0.0013 | 0.0019 | 0.0011 | extracted | offset |
| Layout offset, extracted cell alone (worse of 2) | at most 0.10 | 0.0014 | 0.0008 | 0.0021 | 0.0012 | 0.0015 | extracted | cell_offset |
| Flips, mean of 2 samples of 200 | | 5 | 1.5 | 4.5 | 14 | 2.5 | extracted | population |
| Flips missed by the test mode, mean of 2 | | 0 | 0 | 0 | 0 | 0 | extracted | population |
| Test-mode coverage, pooled over the five corners | at least 0.90 | 1.000 (55 flips, 0 missed) | | | | | extracted | goal |
| Bits shifted out equal to the cells | 64 | 64 | 64 | 64 | 64 | 64 | extracted | macro |
| Test-mode mask of row 0 equal to the XOR of its reads | 8 | 8 | 8 | 8 | 8 | 8 | extracted | macro |
| Energy per bit, generation and readout, pJ | at most 10 at tt | 1.60 | 1.19 | 3.22 | 1.29 | 1.92 | extracted | macro |
| Flagged fraction (stretch, mean of 2) | at most 0.25 | 0.1825 | 0.1875 | 0.195 | 0.1825 | 0.2075 | extracted | population |
| Column slice alone: reads whose Q equals the cell | 8 | 8 | 8 | 8 | 8 | 8 | extracted | column_read |
| Row slice alone: bitline signs equal to the cells, skew left and right | 16 | 16 | 16 | 16 | 16 | 16 | extracted | row_read |

The specification states energy at typical only; the other corners are given for information. With the
periphery extracted, the energy at tt rose from 1.44 to 1.60 pJ against the schematic periphery with
its estimated wire (commit 072aa5e). The plan's budgets for the periphery, from the same runs (range
over the two samples; none is a row of the specification):

| Figure | Budget | tt | ss | ff | sf | fs | Bench |
|---|---|---|---|---|---|---|---|
| Idle current between the two reads, uA | at most 1 at ff | 0.0036 | 0.0028 | 0.135 | 0.013 | 0.0041 | macro |
| t_ov at the far end of every row, ns | 0.3 to 0.5 | 0.441 to 0.492 | 0.510 to 0.581 | 0.390 to 0.461 | 0.519 to 0.594 | 0.369 to 0.409 | macro |
| t_ov at the far cell of the drawn row slice, ns | 0.3 to 0.5 | 0.455 to 0.478 | 0.534 to 0.587 | 0.415 to 0.417 | 0.545 to 0.581 | 0.375 to 0.388 | row_read |
| TRIGP falls after TRIGN, least lead, ns | at least 0 | 0.278 | 0.264 | 0.292 | 0.342 | 0.229 | macro |
| Smallest bitline split at SAE, V | at least 0.2 | 1.867 | 1.687 | 1.971 | 1.676 | 2.054 | macro |
| Smallest bitline split, column slice alone, V | at least 0.2 | 1.719 | 1.568 | 1.873 | 1.562 | 1.881 | column_read |
| Largest rise of a low latch node in a read, V | at most 0.3 | 0.117 | 0.096 | 0.145 | 0.107 | 0.129 | macro |
| Lowest high level on Q, V | | 1.800 | 1.620 | 1.980 | 1.620 | 1.980 | macro |
| Peak supply current, mA | at most 20 | 10.4 | 7.0 | 13.5 | 7.7 | 13.2 | macro |

t_ov leaves its window at ss and sf, there at every row, and at one crossing; it is on the pending
list. The clean-clone run on commit ea90d63, after the 128-bit rows were added and the co-simulated
clock's falling edge moved to just before its rising one, gave every row of these two tables as above
within one unit of its last printed digit, except t_ov's ends, which moved by at most 0.006 ns (sf,
0.525 to 0.594 ns), and the idle current at fs (0.0042 uA). The extracted trigger driver lengthened it by about 0.05 to 0.10 ns against the schematic driver
(see the design failures). The idle current at ff was 29.9 uA before the drivers' standing-off PMOS were
lengthened (first cut, commit 0265227).

Figures of the block benches that the plan asks for but signoff does not judge (same run):

| Figure | tt | ss | ff | sf | fs | Plan |
|---|---|---|---|---|---|---|
| Mismatch sigma of the branch difference, uA (offset, 200 held cells) | 17.9 to 19.1 | 15.8 to 16.8 | 19.1 to 20.4 | 13.3 to 14.2 | 22.5 to 24.0 | |
| Skew trip shift over held skew current | 1.091 | 1.122 | 1.077 | 1.096 | 1.084 | within 20% of 1 |
| Unit slope of trip current against held difference (16 cells) | 1.03 to 1.07 | 1.04 to 1.07 | 1.03 to 1.06 | 1.07 to 1.11 | 1.01 to 1.03 | 0.9 to 1.1 |
| Agreement of bit and held branch sign | 0.92 to 0.93 | 0.93 to 0.935 | 0.895 to 0.91 | 0.89 to 0.90 | 0.935 to 0.945 | at least 0.9 at tt, ss, ff |
| Extracted TRIGP coupling, VL less VR, aF (cell_offset) | -0.2 | -0.2 | -0.2 | -0.2 | -0.2 | within 15 |
| Extracted capacitance to the quiet nets, VL less VR, aF (cell_offset) | -3.7 | -3.7 | -3.7 | -3.7 | -3.7 | within 60 |

The skew ratio meets the plan at the five corners, but not at one crossing (see Crossings). The branch share meets it over the 400 cells of each corner (0.9025 at
ff), while one sample of 200 at ff gives 0.895, one cell short. The unit slope of the second sample at
sf, 1.113, is over the plan's 1.1 and stands on the pending list. A calibration on 48 cells gave 0.967
and 1.017 there (`doc/failures.rst`).

### Layout

The bit cell is drawn by `layout/dh_bitcell.py` and tiled 8 by 8 inside a ring of dummy cells by
`layout/dh_array.py`. Each of the six periphery leaves is drawn by its own script in `layout/` at the
array's pitch: the row slice (dh_trigdrv over dh_wldrv, 7.3 x 66.62 um) meets one tiling column of the
array's row-line edge, the column slice (dh_outlatch, dh_colsa and dh_blpre, 10.7 x 13.4 um) one tiling
row of its bitline edge, and the skew driver (7.9 x 6.7 um) the live end of a skew line on the other
bitline edge. All are klayout.db scripts, run by `make layout` into `build/gds/`. The cell is mirrored
about its vertical axis, with the two cross-coupling wires side by side between two VDD straps, and its
skew source, a 0.42/3 um PMOS, lies along the axis in its own n-well. The column amplifier's input pair
and latch are mirrored about the slice's axis. Every leaf is drawn with one device for each device of
its schematic, so extraction adds capacitors only.

The cell's pitch is 7.3 x 13.4 um (97.8 um2, against the plan's 100 um2); signoff reports 106.13 um2 for
its drawn extent, which counts the half rails and the ground-plane island that reach past the pitch.
The array with its ring is 73 x 134 um, 9838 um2. In the same run every drawn leaf, the cell and the array have zero DRC errors and match their schematics in LVS (`dh_array` against `levels/dh_array.spice`), and signoff reports drawn extents of 455.4 um2 for dh_trigdrv, 41.4 for dh_wldrv, 58.6 for dh_skewdrv, 34.7 for dh_blpre, 77.9 for dh_colsa and 39.0 for dh_outlatch, each counting the half rails that reach past its pitch. The plots `doc/dh_bitcell_layout.png`,
`doc/dh_column_slice.png` and `doc/dh_row_slice.png` are drawn from the GDS by `make plots`, the slices
placed by abutment by `layout/slices.py`.

`layout/dh_macro.py` assembles the macro from the GDS of the array and the leaves, with no router: the
eight row slices under the array's bottom edge (each mirrored where its tiling column is), the eight
column slices on its left edge, and the two skew drivers on the right edge of tiling row 1 (the SKR
copy mirrored), all by abutment; then the straight straps that abutment leaves (WL over the trigger
driver, TRIG over the word-line driver, SAE and BLPRE_N from the lowest column slice to the bottom edge,
VSS from the column slices' rails and the row slices' rail to the array's ground, the word-line
drivers' VDD rail to the array's), and the 30 ports labelled on metal at the outer edges. Magic writes
its LEF (`layout/dh_macro_lef.tcl`), and `layout/lef_pins.py` turns the LEF's pins into the datasheet's
pin table, both in `make layout`. The macro is 91.6 x 201.39 um, 18,447 um2 in signoff's dh_macro
area_um2 (that run), against the plan's budget of 0.025 mm2 (sequencer not included). `levels/make_levels.py`
writes its two netlists from one instance list: `dh_macro`, the LVS reference (dh_array with its ring,
no ideal element), and `dh_macro_sim`, which the macro deck includes (dh_core without the ring, plus the
stated wire of every line outside the extracted leaves, the strap lengths checked against the drawing by
the assembly script). `tests/test_levels.py` shows that the two differ only by the ring and those
elements. `make macro-extracted`, outside CI, runs the macro deck on the flat extraction of the drawn
macro (see below).

The two planted cell faults fail `cell_offset` at every corner in that run: the branch-width fault gives 3.64 to 6.02 of sigma, and the TRIGP strap slip (148 aF more coupling on VL) 0.155 to 0.287. Both faulted
layouts pass DRC and LVS. The bitline swap, BL and BLB crossed inside the column amplifier in its
schematic and its layout alike, fails `column_read` with 0 of 8 reads right at every corner and sample; applied
to a copy of commit cfc8aed it passes DRC and LVS (`signoff run signoff/dhomark_macro.toml --only lvs,drc`).

### The 128-bit macro

The specification's later work needs 128 bits. `dh_macro128` is drawn from the same leaves at the same
pitches by the same scripts with `--rows 16`: 16 logical rows of eight cells in 16 tiling columns, so
each row line still carries eight cells (the trigger driver, the word-line driver and t_ov are
unchanged) and each bitline carries 16; 16 row slices, the same eight column slices, and the two skew
drivers on lines twice as long. `levels/make_levels.py --rows 16` writes its LVS reference and the decks'
view (`dh_macro128_sim`, the line resistances at the new lengths) from one instance list, and the unit
test of the two views covers both row counts. The sequencer takes the row count as a parameter (`ROWS`
= 8 or 16). Figures from `.ci/run` in a clean clone with an empty HOME on commit ea90d63 unless named:

| Figure | Value | Source |
|---|---|---|
| dh_array128 with its dummy ring | 17,709 um2 (131.4 x 134 um at the pitch) | signoff area_um2, DRC and LVS clean |
| dh_macro128 | 30,208 um2 (150 x 201.39 um), budget 0.032 mm2 | drawn; DRC, LVS, extraction and LEF clean, 46 pins; `doc/dh_macro128_layout.png` |
| ID read, bits shifted out equal to the cells (function128) | 128 of 128 in both samples at tt | macro128 deck, CI |
| Energy per bit of the ID read (energy128) | 1.679 to 1.680 pJ at tt (limit 10) | macro128 deck, CI |
| Sequencer at 16 rows: ID, mask, vote read, repeated screen | 133, 231, 408 and 1127 cycles | logic bench |
| Logic bench at 16 rows | 85,348 checks, 0 failures; reset test 1,933 samples, 0 unknown bits | logic |
| Flow at 16 rows, the sequencer alone | 553 cells, 11,614 um2 core, 0 route violations; setup slack 795.05 / 798.15 ns, hold slack 0.739 / 0.095 ns (slow / fast) | flow; with the slot generator see below |

The array is 16 + 2 tiling columns of 7.3 um by 8 + 2 tiling rows of 13.4 um; signoff's area counts the
half rails past that frame. column_read16 (a project row of `signoff/dhomark_macro.toml`) reads the drawn
column slice with 16 extracted cells on its bitlines, where column_read has eight (two samples each):

| column_read16 | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Reads whose Q equals the cell | 16 of 16 | 16 of 16 | 16 of 16 | 16 of 16 | 16 of 16 |
| Smallest bitline split at SAE, V | 1.756 | 1.595 | 1.917 | 1.591 | 1.924 |
| Largest rise of a low latch node, V | 0.131 | 0.108 | 0.163 | 0.123 | 0.142 |

Against column_read's eight cells in the same run (smallest split 1.719 / 1.568 / 1.873 / 1.562 / 1.881
V, largest low-node rise 0.129 / 0.105 / 0.160 / 0.120 / 0.140 V), the sixteen cells leave the split 0.03
to 0.04 V larger and the low node's rise within 0.003 V, far inside the plan's budgets of at least 0.2 V
and at most 0.3 V; why the split grows with the bitline load was not traced.

`make macro128` runs the 128-bit deck at tt and sf with two samples each, outside CI (commit 655686e, the
same deck as ea90d63; 15.2 minutes on eight cores with four runs at once):

| Corner, sample | Bits equal | Energy, pJ/bit | Peak, mA | t_ov, ns | Smallest split, V | Low node, V | ID (bit 0 last) |
|---|---|---|---|---|---|---|---|
| tt 1 | 128 | 1.680 | 10.15 | 0.408 to 0.477 | 1.838 | 0.124 | 0xe3d833b20d7066582d3663aedb780717 |
| tt 2 | 128 | 1.679 | 10.16 | 0.428 to 0.487 | 1.840 | 0.124 | 0x4acfb265b9da6bb2a21e1fa520f0ffce |
| sf 1 | 128 | 1.379 | 7.56 | 0.482 to 0.575 | 1.652 | 0.115 | 0xf19833b20d7066582d3e63aedbf80717 |
| sf 2 | 128 | 1.378 | 7.56 | 0.508 to 0.590 | 1.653 | 0.116 | 0x4acf92e5b8da63b2a21e1fa420f0ffcc |

No run failed. At sf t_ov leaves the plan's 0.3 to 0.5 ns window as in the 64-bit macro (pending list,
t_ov_window). `make macro128` again on commit 6635163, whose deck sends the slot generator one SYNC after
the read, gave the same figures and IDs in all four runs and SLOT equal to bits 0 to 8 of the shifted ID
in each (slot_matched 1 at tt and sf; 15.2 minutes). The sf IDs differ from the tt IDs of the same samples in the cells whose bit follows the
corner, which the stability row counts. CI's two runs at tt print the same figures and IDs as the
`make macro128` runs at tt.

### Crossings

`make crossings` runs each block's shortest bench at the crossings that the specification's ranges allow
(ss 1.62 V 0 C; ff 1.62 V 70 C; ss with res and cap low; ff 1.98 V 70 C with res and cap high) through
`crossings/dhomark_crossings.toml`, outside CI, and writes `crossings/record.md` with its commit. Its
run on commit cfc8aed, with every leaf extracted and the slices' own benches added, took 9.9 minutes on
eight cores. Every row holds there except t_ov: at ff 1.98 V 70 C with the passives high the macro gives
up to 0.623 ns and the drawn row slice 0.562 ns, and at ss 1.62 V 0 C with typical passives 0.506 and
0.514 ns. The offset bench there prints a unit slope of 1.033 to 1.092, within the plan, and a skew
ratio of 1.065 to 1.156 except at ss with the passives low, where 1.207 is over the plan's 20%; it
stands on the pending list.

### Model, sequencer and flow

The Python model (`dhomark/model.py`) treats each bit as the sign of the branch difference plus the
nominal cell's offset, the skew's trip shift and the branches' noise, all in amperes. Each population run
takes its parameters at 1.8 V, 27 C of its process corner from its own held cells and trip searches, and
draws 100,000 cells for each figure (16 to 49 ms inside the bench in that run, against about 3.5 minutes
for one population run). Same run:

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Transistors' flagged fraction (mean of 2) | 0.1825 | 0.1875 | 0.195 | 0.1825 | 0.2075 | at most 0.25 (stretch) |
| Model's flagged fraction, noise set to zero (mean of 2) | 0.173 | 0.158 | 0.188 | 0.164 | 0.182 | |
| Model less transistors (mean of 2) | -0.010 | -0.030 | -0.007 | -0.018 | -0.026 | within 0.06 |
| Uniqueness over 1000 model chips (mean of 2) | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.48 to 0.52 (stretch) |
| Branches' noise, uA rms (estimate) | 1.02 | 0.84 | 1.22 | 2.09 | 0.74 | |
| Bit-error rate of the unmasked bits (estimate, 100,000 draws) | 0.000005 | 0.000005 | 0.00004 | 0.0076 | none drawn | |

The branch-width fault also moves the model: in a population run at tt with the fault applied to a copy
of commit 072aa5e (`signoff sim`, two samples, outside CI) the model's ones fraction fell from 0.4999 and
0.5000 to 0 and its offset from -0.0014 and -0.0012 to -5.49 and -5.34 sigma.

The sequencer has four modes, chosen by test and vote at the start edge: the ID read (69 cycles), the
mask read (119), the vote read (208: each row generated five times, each bit the majority of its five
reads, counted in eight 3-bit counters) and the repeated screen (567: five skew pairs a row, the mask the
OR of their XORs). In `.ci/run` on commit 7c95a54 its self-checking testbench (`benches/logic/`, 40,964
checks of all four modes on every row around a behavioural array, with marginal cells from
`tests/cases/logic_array.mem` and noisy ones, which read differently from one generation to the next,
from `tests/cases/logic_noisy.mem`, both written by `dhomark/cases.py`) reports 0 failures, and the
Icarus reset test, which drives vote too, 0 unknown output bits in 997 samples. The stock OpenROAD flow
(`flow/`, sky130_fd_sc_hd) routes the sequencer with 0 violations in 512 cells and 10,463 um2 of core,
with a worst slack of 0.734 ns at the slow Liberty and 0.095 ns at the fast one, both hold, with a 5%
derate and 0.2 ns of clock uncertainty (setup slack 795.0 and 798.1 ns). The same-skew fault and the
vote_last fault (the majority taken as the last read) fail the testbench, the latter with 29 failures.
Since the slot generator the flow's top is `dh_logic` (the sequencer and `dh_slotgen`), at both row counts
(time slot below).

### The time slot

The specification's later work seeds a PRBS9 (x^9 + x^5 + 1) time-slot generator with the 128-bit ID.
`rtl/dh_slotgen.sv` captures bits 0 to 16 of an ID or vote read (s = bits 0 to 8, d = bits 9 to 16) into a
seed register at DONE; the hub's SYNC loads the LFSR with s (0x1FF for s = 0) and each FRAME steps it 1 + d
times, so two nodes meet in about one frame in 511 and lastingly only when all 17 bits are equal, where the
reference's fixed 9-bit slots ("Modified Ring-Oscillator Physical Unclonable Function (RO-PUF) based PRBS
Generation as a Device Signature in Distributed Brain Implants", Eq. 1) let two of 26 nodes share a slot
for good in 47.6% of systems. `rtl/dh_logic.sv` puts it beside the sequencer. Figures from `.ci/run` in a
clean clone with an empty HOME on commit b9173fd (all three configurations SIGNOFF PASS):

| Figure | Value | Source |
|---|---|---|
| Logic bench, both row counts (sequencer bench and slot bench) | 287,116 checks, 0 failures (118,854 at 8 rows, 168,262 at 16) | RTL, logic |
| Reset test, both row counts | 3,468 samples, 0 unknown output bits | RTL, logic |
| Fault: the LFSR's tap at x^4 | fails the logic bench with 58,454 failures | RTL, signoff faults |
| Flow, dh_logic at 8 rows | 794 cells, 18,831 um2 core, 0 route violations; setup slack 794.77 / 798.07 ns, hold 0.683 / 0.097 ns (slow / fast) | flow |
| Flow, dh_logic at 16 rows | 900 cells, 20,430 um2 core, 0 route violations; setup slack 794.66 / 798.00 ns, hold 0.716 / 0.095 ns | flow |
| 128-bit deck: SLOT after one SYNC equals bits 0 to 8 of the shifted ID (slot128) | 1 in both samples at tt (0x117 and 0x1ce) | extracted leaves, co-simulated logic |
| Two of 26 nodes share a slot for good, fixed slots | 0.4769 (Eq. 1 with 0x1FF at 2/512), 0.4688 from 1000 model chips | model |
| The same, hopping | 2.49e-3 (closed form 2.486e-3) | model |
| Share of a node's frames lost among 26, hopping | 4.74% (closed form 4.78%), spread over every node; longest lost run 4 frames | model |
| 26-node systems with a pair that meets every 7th frame | 4.40% (closed form 4.39%) | model |
| Seed changes between two power-ups, vote read (raw 17 bits) | 0.20 to 0.22 at tt, 0.14 to 0.44 over the five corners (0.41 to 0.44 at sf) | model, an upper bound |
| 128-bit ID: uniqueness; misidentified among 26 nodes (vote read) | 0.4999; below 3.2e-26 at every corner | model |

The bench cases: the LFSR against the polynomial's sequence from known seeds (all 511 states once round the
cycle), the capture from the shifted ID in the normal and vote reads and its absence in the mask read, the
zero rule, hops for d = 0, 1 and 255, SYNC and FRAME in every bad order (each raises SLOT_ERR and changes
nothing), and two nodes whose reads end in different frames stepping in lockstep after one SYNC (the
review's S1). The flow's count grows from 512 cells (the sequencer alone, commit ea90d63) to 794 at 8
rows, and the core with it, since the flow sizes the core from the synthesised area at 40% utilisation. The model figures are printed by the population bench at every corner
(`dhomark/slot.py`, known-answer tests in `tests/test_slot.py`); the collision table against node count, 2
to 64, and its plot `doc/slot_collisions.png` are in the datasheet's "Time slot". The 128-bit deck sends no
FRAME, since a hop of up to 256 cycles would double its cost; the hops are the logic bench's.

### The ID in use

The specification's rows are taken before masking. The population bench also prints, as model
estimates at each corner, what the implant system sees after masking (`dhomark/reliability.py`): the
branches' noise split at the read spacing, 1/(2 x 8 us), into a fast part drawn afresh in every read and
a slow part, from 1/(2 x ten years), drawn once at the tester and once in the field; the flagged
fraction and coverage of the single and the repeated screen; the error of a kept bit and of the whole
masked ID per read with one read and with the vote read; the hub's misidentification among 26 nodes;
and the skew that an ID error of 1e-3 would need. Every figure is an estimate from .noise, with
known-answer tests in `tests/test_model.py`. From `.ci/run` on commit 7c95a54 (range over two samples):

| Estimate | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Fast / slow noise, uA rms | 0.98 / 0.27 | 0.81 / 0.23 | 1.18 / 0.33 | 2.01 / 0.65 | 0.72 / 0.20 |
| Repeated screen: flagged fraction | 0.205 to 0.229 | 0.186 to 0.208 | 0.227 to 0.254 | 0.250 to 0.279 | 0.200 to 0.223 |
| Coverage, single / repeated screen | 0.998 / 1.000 | 0.999 / 1.000 | 0.996 / 1.000 | 0.810 / 0.990 | 1.000 / 1.000 |
| ID's error per read, one read, single screen | 3.3e-3 to 3.6e-3 | 1.4e-3 to 1.6e-3 | 7.4e-3 to 8.3e-3 | 0.46 to 0.50 | 2.6e-6 to 2.8e-6 |
| ID's error per read, vote read, repeated screen | 1.9e-10 to 2.0e-10 | 2.0e-11 to 2.1e-11 | 1.7e-9 to 2.0e-9 | 1.12e-3 to 1.24e-3 | below 1e-14 |
| Misidentification among 26 nodes, worst mode | 4.4e-14 | 1.1e-14 | 8.9e-14 | 1.9e-11 | 2.2e-14 |
| Skew for an ID error of 1e-3, times the drawn skew | 0.37 | 0.34 | 0.41 | 1.015 to 1.028 | 0.22 |

The project's goals for the ID in use, set from these figures: misidentification among 26 nodes below
1e-9 at every corner (met); the ID's error per read with the vote read at most 1e-3 with at most the
specification's 25% flagged (met at tt, ss and fs; at ff the error is met but the repeated screen flags
25.4% in one sample; at sf 1.12e-3 to 1.24e-3 with 25.0 to 27.9% flagged); coverage at least 98% at every
corner (met with the repeated screen, 0.990 at sf). The last two conflict at sf, where a larger skew lowers
the error and raises the flagged fraction; `doc/datasheet.rst` states the trade-off for the tester and
the system designer, and the goal stands on the pending list. The noise split went against the design
review's expectation: the slow part is 7 to 10% of the power, so the vote averages most of the noise.

The vote deck (`benches/vote.sp`, a project row of `signoff/dhomark.toml`) runs the vote read of row 0
on the macro at tt with two samples: five back-to-back generations, each of the eight cells latches the
same state in all five, and the shifted majority equals it (40 of 40 in each sample, `.ci/run` on commit
bfd6357). Its energy per bit, row 0's 26 cycles over its 8 bits, is 7.70 to 8.05 pJ against 1.60 pJ
for the ID read, about five times as much for five generations.

### The whole macro extracted

`make macro-extracted`, outside CI, extracts the drawn dh_macro flat (Magic, capacitance only: 2,852
transistors with the ring and 11,241 capacitors), writes the macro deck for that netlist from
`benches/macro.sp` (`benches/macro_flat.py`), runs it at tt and sf with two samples through
`extracted/dhomark_extracted.toml`, runs the decks' view beside it, and writes `extracted/record.md`.
Its run on commit 07fc717 took 13.9 minutes on four cores. Every figure agrees with the decks' view
within its margin:

| Figure | tt, flat | tt, decks' view | sf, flat | sf, decks' view |
|---|---|---|---|---|
| Bits matched, mask matched | 64, 8 | 64, 8 | 64, 8 | 64, 8 |
| Energy per bit, pJ | 1.628 to 1.640 | 1.594 to 1.596 | 1.326 to 1.341 | 1.289 to 1.295 |
| Idle current, uA | 0.0044 | 0.0036 | 0.0186 to 0.0188 | 0.0129 to 0.0133 |
| t_ov at the far end of every row, ns | 0.426 to 0.491 | 0.441 to 0.492 | 0.506 to 0.601 | 0.519 to 0.594 |
| Smallest bitline split at SAE, V | 1.860 to 1.861 | 1.867 to 1.870 | 1.671 to 1.672 | 1.676 to 1.677 |
| Largest rise of a low latch node, V | 0.115 to 0.117 | 0.115 to 0.117 | 0.107 to 0.108 | 0.107 |

The flat netlist holds the ring's leakage and the capacitance between leaves that the decks' view
estimates, but no wire resistance: a run with Magic's resistance extraction did not finish within 30
minutes (`doc/failures.rst`), so its t_ov is taken on whole lines. t_ov misses its window at sf in both
views, as on the pending list. The two views draw mismatch in another order, so their IDs differ and
they compare as two samples each.

### Run times

The latest clean-clone `.ci/run` with an empty HOME and the distribution's python3 first on PATH, on
commit fe1565d, took 34.5 minutes of wall time and 178.5 CPU-minutes on eight cores (user 173.4, sys 5.1,
from GNU time), all three configurations SIGNOFF PASS. That is within the cap of 180 CPU-minutes by 1.5,
but over the aim of 150 and the aim of 30 minutes, and the same decks took 193.9 CPU-minutes on commit
b9173fd, whose work is the same but for the population bench's shared integration; both stand on the
pending list (ci_cpu). The spans of the run folders' file times, summed over each bench's runs:

| Bench | Runs | CPU-minutes | Each run, minutes |
|---|---|---|---|
| macro | 10 | 63.1 | 6.0 to 7.0 |
| population | 10 | 36.3 | 2.9 to 4.6 |
| macro128 | 2 | 32.8 | 16.3 to 16.6 |
| offset | 10 | 9.3 | 0.8 to 1.0 |
| vote | 2 | 7.3 | 3.7 |
| column_read16 | 10 | 6.9 | 0.6 to 1.2 |
| flow (both builds) | 1 | 3.8 | 3.8 |
| column_read | 10 | 3.4 | 0.2 to 0.5 |
| cell_offset | 10 | 2.9 | 0.2 to 0.4 |
| row_read | 10 | 1.2 | about 0.1 |
| logic (both builds) | 1 | 0.1 | 0.1 |

The spec group of `dhomark` took 29.1 minutes of wall time and its three faults 7 s; the periphery's
configuration took 118 s of spec. Every figure that the macro deck printed equals the run on b9173fd.
Earlier runs are in git.

## Use

Two commands, from the repository root:

| Command | What it does |
|---|---|
| `make id` | installs the pinned Python packages, builds the sequencer for co-simulation and the layout, simulates the whole macro at typical (tt, 1.8 V, 27 C) with two mismatch samples, and prints each sample's 64-bit ID in hex with its row-0 mask on its last lines |
| `make check` | installs the pinned Python packages, builds everything, runs the implant enclosure deck on every drawn cell, the unit tests and `signoff run` whole on the three configurations, and prints the pending list |

Both depend on `make deps`, which makes a virtual environment under `build/venv` with the
distribution's `python3 -m venv` and installs `requirements.txt` into it; every Python step of the
Makefile and the benches runs in it. `make id`
gives bit i of the ID as cell 8 x row + column, and bit 0 is the first bit out of SDO; the mask's bit c
is column c of row 0. In a fresh clone with an empty HOME and the distribution's python3 first on PATH, on commit f7406fa, it took 6.3 minutes and ended, as on commit fadb547, with `tt_sample_1: ID 0x3aedb780717f8c53, row-0 mask 0x21` and `tt_sample_2: ID 0xfa520f0ffce4efe4, row-0 mask 0xa0`. `make check` is the test command that CI runs through `.ci/run`. Other
targets: `make layout` (GDS into `build/gds/`), `make implants` (the kit's rules psd.5a and nsd.5a on every drawn cell, see Tools), `make flow` (the sequencer through the stock OpenROAD
flow into `build/flow/`), `make plots` (the datasheet's plots, from the last `make check`), `make macro128` (outside CI, the 128-bit deck at tt and sf, about 15 minutes on eight cores), `make
crossings` (outside CI, about 10 minutes on eight cores) and `make macro-extracted` (outside CI, about
14 minutes on four cores).

## Tools

The project needs `signoff`, the sign-off command of this machine. It judges every figure against the
specification's limits in `signoff/dhomark.limits.toml`, `signoff/dhomark_cell.limits.toml` and
`signoff/dhomark_macro.limits.toml`; only a
last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. It also needs ngspice 45, Icarus Verilog 13, Magic and Netgen (through signoff's DRC,
LVS and extraction), KLayout with its Python module (`$PYTHON_EXE`, for the layout scripts), the sky130A
PDK under `$PDK_ROOT`, OpenROAD and Yosys with the stock OpenROAD flow scripts under `$FLOW_HOME`, GNU
make and GNU time, and the distribution's Python 3 with its venv module (the Makefile installs the
packages of `requirements.txt` into `build/venv`).

The kit's KLayout deck (`libs.tech/klayout/drc`), which signoff's DRC runs, has no rule for the implants'
enclosure of diffusion and tap (the kit's psd.5a and nsd.5a, 0.125 um except at a butting edge).
`layout/implant_enclosure.drc` checks them, and the unit tests hold its known answers on small drawn
cases. `make implants`, and so `make check`, runs it on the bit cell, the six periphery leaves, both
arrays and both macros, and fails on any marker; each cell's line in the log gives its count. In `.ci/run` in a clean clone with an
empty HOME on commit 8c30e73 it gave 0 markers in all eleven cells, and all three configurations ended
SIGNOFF PASS (30.3 minutes wall, 153.5 CPU-minutes of user and sys time on eight cores). `make id` in a
fresh clone with an empty HOME on the same commit took 5.0 minutes and printed the IDs and masks above.

## Files

| Path | Holds |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the reason for each size |
| `levels/` | dh_array, dh_macro (the drawn macro's LVS reference) and dh_macro_sim (the decks' view, with the wire that no drawn leaf holds), and the same three at 16 rows (dh_array128, dh_macro128, dh_macro128_sim), generated by `make_levels.py` |
| `layout/` | the klayout.db scripts that draw the bit cell, tile the array, draw the six periphery leaves and assemble the macro; the LEF script and its pin table; the layout plots; the implant enclosure deck |
| `rtl/` | the sequencer, with its row count a parameter (8 or 16) |
| `flow/` | the sequencer's configuration, constraints and run script for the stock OpenROAD flow |
| `benches/` | the macro, macro128, vote, column_read, column_read16 and row_read decks, the offset, population, cell_offset, logic and flow benches, the co-simulation harness, the ID printer of `make id`, and a hand-run driver bench (`trigdrv_overlap`) |
| `dhomark/` | rawfile reading, log checks, trip searches, population counts, the model, its noise estimate and split, the ID in use (`reliability.py`), capacitance and wire figures |
| `signoff/` | the three configurations, the locked limits and the pending list |
| `crossings/` | the crossings configuration, its record and the script that writes it |
| `extracted/` | the configuration of the macro deck on the flat extraction of the drawn macro, its record and the script that writes it |
| `tests/` | unit tests, `cases/` (inputs written here) and `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design failures, and the plots with their script |
