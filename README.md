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

```
        CLK RST_N START TEST                                          SDO BUSY
              |                                                        ^
   +----------v--------------------------------------------------------+------+
   | dh_sequencer (SystemVerilog, sky130_fd_sc_hd)                            |
   +---+-----------+------------+-----------+----------+-------------^--------+
       | TRIG[7:0] | SKL_EN,    | WL_EN[7:0]| BLPRE_N  | SAE         | Q[7:0]
       |           | SKR_EN     |           |          |             |
   +---v-------+ +-v--------+ +-v--------+  |          |             |
   |dh_trigdrv | |dh_skewdrv| |dh_wldrv  |  |          |             |
   | x8        | | x2       | | x8       |  |          |             |
   +---+-------+ +--+----+--+ +---+------+  |          |             |
  TRIGN,TRIGP | SKL |    | SKR    | WL[7:0] |          |             |
   +---v-----------v----v--------v---------v----------v-------------+--+
   | dh_array: 8 x 8 dh_bitcell in a ring of dummy cells               |
   |  per column: BL, BLB -> dh_blpre -> dh_colsa -> dh_outlatch -> Q   |
   +-------------------------------------------------------------------+
                                                      dh_macro (VDD, VSS)
```

## Results

The figures below come from `.ci/run` in a clean clone with an empty HOME on commit 072aa5e, which runs
`signoff run` whole on both configurations (`signoff/dhomark.toml` and `signoff/dhomark_cell.toml`). That
commit brought the PMOS skew source, which changed the cell's device list and with it every mismatch draw
of the fixed seeds, so runs before it differ cell by cell. The corners are tt 1.8 V 27 C, ss
1.62 V 0 C, ff 1.98 V 70 C, sf 1.62 V 70 C and fs 1.98 V 0 C, with the passives following the process,
and every row runs two fixed-seed mismatch samples. A population run holds 200 cells, so a mean of two
is taken over 400. In every bench the bit cell is the extracted layout (Magic, capacitance only) and the
periphery is schematic with its estimated wire outside the array, so signoff labels these rows
"schematic"; the cell's own configuration simulates the extracted cell alone. `doc/datasheet.rst` gives
every figure with the mask procedure for the tester.

| Row | Limit | tt | ss | ff | sf | fs | Netlist | Bench |
|---|---|---|---|---|---|---|---|---|
| Fraction of ones (mean of 2) | 0.42 to 0.58 | 0.5175 | 0.5125 | 0.5175 | 0.520 | 0.515 | extracted cell | population |
| Stability: share that flips at any V/T corner (mean of 2) | at most 0.10 | 0.0225 | 0.010 | 0.0225 | 0.065 | 0.0125 | extracted cell | population |
| Layout offset, cell with its drivers (worse of 2) | at most 0.10 | 0.0014 | 0.0016 | 0.0013 | 0.0019 | 0.0011 | extracted cell | offset |
| Layout offset, extracted cell alone (worse of 2) | at most 0.10 | 0.0014 | 0.0008 | 0.0021 | 0.0012 | 0.0015 | extracted cell | cell_offset |
| Flips, mean of 2 samples of 200 | | 4.5 | 2 | 4.5 | 13 | 2.5 | extracted cell | population |
| Flips missed by the test mode, mean of 2 | | 0 | 0 | 0 | 0 | 0 | extracted cell | population |
| Test-mode coverage, pooled over the five corners | at least 0.90 | 1.000 (53 flips, 0 missed) | | | | | extracted cell | goal |
| Bits shifted out equal to the cells | 64 | 64 | 64 | 64 | 64 | 64 | extracted cell | macro |
| Test-mode mask of row 0 equal to the XOR of its reads | 8 | 8 | 8 | 8 | 8 | 8 | extracted cell | macro |
| Energy per bit, generation and readout, pJ | at most 10 at tt | 1.44 | 1.06 | 3.00 | 1.16 | 1.75 | extracted cell | macro |
| Flagged fraction (stretch, mean of 2) | at most 0.25 | 0.180 | 0.190 | 0.195 | 0.185 | 0.205 | extracted cell | population |

The specification states energy at typical only; the other corners are given for information. The plan's
budgets for the periphery, from the same macro runs (range over the two samples; none is a row of the
specification):

| Figure | Budget | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Idle current before the first START, uA | at most 1 at ff | 0.0036 | 0.0028 | 0.137 | 0.013 | 0.0041 |
| t_ov at the far end of every row, ns | 0.3 to 0.5 | 0.369 to 0.436 | 0.413 to 0.513 | 0.327 to 0.393 | 0.427 to 0.524 | 0.316 to 0.363 |
| TRIGP falls after TRIGN, least lead, ns | at least 0 | 0.254 | 0.246 | 0.258 | 0.316 | 0.206 |
| Smallest bitline split at SAE, V | at least 0.2 | 1.840 | 1.657 | 1.959 | 1.648 | 2.025 |
| Largest rise of a low latch node in a read, V | at most 0.3 | 0.116 | 0.096 | 0.144 | 0.107 | 0.129 |
| Lowest high level on Q, V | | 1.800 | 1.620 | 1.980 | 1.620 | 1.980 |
| Peak supply current, mA | at most 20 | 10.5 | 7.0 | 13.6 | 7.8 | 13.3 |

t_ov leaves its window at ss and sf, and at one crossing; it is on the pending list. The idle current at
ff was 29.9 uA before the drivers' standing-off PMOS were lengthened (first cut, commit 0265227).

Figures of the block benches that the plan asks for but signoff does not judge (same run):

| Figure | tt | ss | ff | sf | fs | Plan |
|---|---|---|---|---|---|---|
| Mismatch sigma of the branch difference, uA (offset, 200 held cells) | 17.9 to 19.1 | 15.7 to 16.8 | 19.1 to 20.4 | 13.3 to 14.2 | 22.5 to 24.0 | |
| Skew trip shift over held skew current | 1.110 | 1.181 | 1.077 | 1.104 | 1.090 | within 20% of 1 |
| Unit slope of trip current against held difference (16 cells) | 1.03 to 1.07 | 1.08 to 1.09 | 1.02 to 1.06 | 1.08 to 1.13 | 1.01 to 1.04 | 0.9 to 1.1 |
| Agreement of bit and held branch sign | 0.92 to 0.93 | 0.93 to 0.94 | 0.90 to 0.915 | 0.89 to 0.90 | 0.935 to 0.945 | at least 0.9 at tt, ss, ff |
| Extracted TRIGP coupling, VL less VR, aF (cell_offset) | -0.2 | -0.2 | -0.2 | -0.2 | -0.2 | within 15 |
| Extracted capacitance to the quiet nets, VL less VR, aF (cell_offset) | -3.7 | -3.7 | -3.7 | -3.7 | -3.7 | within 60 |

The skew ratio and the branch share meet the plan in this run; the branch share does so by one cell in
200 at ff. The unit slope of the second sample at sf, 1.129, is over the plan's 1.1 and stands on the
pending list. A calibration on 48 cells gave 0.967 and 1.017 there (`doc/failures.rst`).

### Layout

The bit cell is drawn by `layout/dh_bitcell.py` and tiled 8 by 8 inside a ring of dummy cells by
`layout/dh_array.py` (both klayout.db scripts, run by `make layout` into `build/gds/`). The cell is
mirrored about its vertical axis, with the two cross-coupling wires side by side between two VDD straps.
The skew source, a 0.42/3 um PMOS, lies along the axis in its own n-well.
Its pitch is 7.3 x 13.4 um (97.8 um2, against the plan's 100 um2); signoff reports 106.13 um2 for the
cell's drawn extent, which counts the half rails and the ground-plane island that reach past the pitch.
The array with its ring is 73 x 134 um, 9838 um2 (0.0098 mm2, budget 0.012 mm2). In the same run both
have zero DRC errors and match their schematics in LVS (`dh_array` against `levels/dh_array.spice`).
The plot `doc/dh_bitcell_layout.png` is drawn from the GDS by `make plots`.

The two planted cell faults fail `cell_offset` at every corner in that run: the branch-width fault gives
3.64 to 6.02 of sigma, and the TRIGP strap slip (148 aF more coupling on VL) 0.155 to 0.287. Both faulted
layouts pass DRC and LVS.

### Crossings

`make crossings` runs each block's shortest bench at the crossings that the specification's ranges allow
(ss 1.62 V 0 C; ff 1.62 V 70 C; ss with res and cap low; ff 1.98 V 70 C with res and cap high) through
`crossings/dhomark_crossings.toml`, outside CI, and writes `crossings/record.md` with its commit. In its
run on commit 072aa5e every row holds there except t_ov at ff with the passives high (0.524 ns). The
offset bench there prints a skew ratio of 1.068 to 1.190, within the plan's 20%, and a unit slope of 1.038
to 1.105, over 1.1 in one sample at ss with the passives low.

### Model, sequencer and flow

The Python model (`dhomark/model.py`) treats each bit as the sign of the branch difference plus the
nominal cell's offset, the skew's trip shift and the branches' noise, all in amperes. Each population run
takes its parameters at 1.8 V, 27 C of its process corner from its own held cells and trip searches, and
draws 100,000 cells for each figure (13 to 18 ms inside the bench in that run, about a twenty-thousandth
of the 4.6 to 5.9 minutes of one population run). Same run:

| Figure | tt | ss | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Transistors' flagged fraction (mean of 2) | 0.180 | 0.190 | 0.195 | 0.185 | 0.205 | at most 0.25 (stretch) |
| Model's flagged fraction, noise set to zero (mean of 2) | 0.176 | 0.162 | 0.190 | 0.166 | 0.184 | |
| Model less transistors (mean of 2) | -0.005 | -0.028 | -0.005 | -0.019 | -0.022 | within 0.06 |
| Uniqueness over 1000 model chips (mean of 2) | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.48 to 0.52 (stretch) |
| Branches' noise, uA rms (estimate) | 1.01 | 0.84 | 1.22 | 2.09 | 0.74 | |
| Bit-error rate of the unmasked bits (estimate, 100,000 draws) | 0.000005 | none drawn | 0.00003 | 0.0074 | none drawn | |

The branch-width fault also moves the model: in a population run at tt with the fault applied to a copy
of commit 072aa5e (`signoff sim`, two samples, outside CI) the model's ones fraction fell from 0.4999 and
0.5000 to 0 and its offset from -0.0014 and -0.0012 to -5.49 and -5.34 sigma.

The sequencer's self-checking testbench (`benches/logic/`, 12040 checks around a behavioural array whose
bits the model wrote into `tests/cases/logic_array.mem`) reports 0 failures, and the Icarus reset test 0
unknown output bits. The stock OpenROAD flow (`flow/`, sky130_fd_sc_hd) routes the sequencer with 0
violations in 302 cells and 6026 um2 of core, with a worst slack of 0.772 ns at the slow Liberty and
0.094 ns at the fast one, both hold, with a 5% derate and 0.2 ns of clock uncertainty. The same-skew
fault fails the testbench.

### Run times

In that run, on eight cores with a short two-process scratch run beside it: macro 7.9 to 11.2 minutes a
run (cap 25), population 4.6 to 5.9 (cap 15), offset 0.8 to 1.1 (cap 10), flow 1.5 (cap 10), logic under
a second (cap 5), cell_offset 13 to 21 s (cap 2). The spec group of `dhomark` took 25.5 minutes, its two
faults 9.3 minutes, and the cell's configuration with its two faults 1.6 minutes. The whole `.ci/run`
took 36.2 minutes.

## Use

Two commands, from the repository root:

| Command | What it does |
|---|---|
| `make id` | installs the pinned Python packages, builds the sequencer for co-simulation and the layout, and simulates the whole macro at typical (tt, 1.8 V, 27 C), printing the 64-bit ID (`id_low`, `id_high`) and the macro's figures |
| `make check` | installs the pinned Python packages, builds everything, runs the unit tests and `signoff run` whole on both configurations, and prints the pending list |

Both depend on `make deps`, which installs `requirements.txt` into the Python on the PATH. They were run in
a fresh clone with an empty HOME from a virtual environment that had neither numpy nor spicelib:
`make test` installed them and passed. `make id` runs two mismatch samples, so its summary line gives each
figure as the range over the two; the exact `id_low` and `id_high` of each sample are in
`build/signoff/dhomark.sim.macro/spec/macro/tt_sample_N/post.log`. `make check` is the test command that
CI runs through `.ci/run`. Other targets: `make layout` (GDS into `build/gds/`), `make flow` (the sequencer
through the stock OpenROAD flow into `build/flow/`), `make plots` (the datasheet's plots, from the last
`make check`) and `make crossings` (outside CI, about 13 minutes on eight cores).

## Tools

The project needs `signoff`, the sign-off command of this machine. It judges every figure against the
specification's limits in `signoff/dhomark.limits.toml` and `signoff/dhomark_cell.limits.toml`; only a
last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. It also needs ngspice 45, Icarus Verilog 13, Magic and Netgen (through signoff's DRC,
LVS and extraction), KLayout with its Python module (`$PYTHON_EXE`, for the layout scripts), the sky130A
PDK under `$PDK_ROOT`, OpenROAD and Yosys with the stock OpenROAD flow scripts under `$FLOW_HOME`, GNU
make and GNU time, and Python 3.11 with the packages of `requirements.txt`.

## Files

| Path | Holds |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the reason for each size |
| `levels/` | dh_array and dh_macro with the wire outside the array, generated by `make_levels.py` |
| `layout/` | the klayout.db scripts that draw the bit cell and tile the array, and the layout plot |
| `rtl/` | the sequencer |
| `flow/` | the sequencer's configuration, constraints and run script for the stock OpenROAD flow |
| `benches/` | the macro deck, the offset, population, cell_offset, logic and flow benches, the co-simulation harness, and a hand-run driver bench (`trigdrv_overlap`) |
| `dhomark/` | rawfile reading, log checks, trip searches, population counts, the model and its noise estimate, capacitance and wire figures |
| `signoff/` | both configurations, the locked limits and the pending list |
| `crossings/` | the crossings configuration, its record and the script that writes it |
| `tests/` | unit tests, `cases/` (inputs written here) and `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design failures, and the plots with their script |
