Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

Latch devices too small
-----------------------

With a first cut of 1.5/0.3 um latch NMOS, 2/0.15 um isolation switches and 4/0.15 um precharge PMOS, only
70% of 40 mismatched cells at tt, 1.8 V, 27 C took the sign of their own held branch difference (a scratch
population run, 3 ns transients). The latch NMOS carried the branch current almost undegenerated, because the
branch node sat at 0.13 V, so their threshold mismatch rivalled the branches'. The isolation switches and
latch NMOS were made 6 um wide and the latch NMOS 0.5 um long, which raised the branch node to 0.28 V and the
agreement to 0.84 to 0.86 in the 200-cell population bench at tt.

Skew acting through charge
--------------------------

The nominal cell's trip current moved by 1.32 uA with the skew switched in, against a held skew current of
4.72 uA (offset bench at tt, 1.8 V, 27 C, schematic, stand-in trigger driver), and the fit of 16 mismatched
cells gave a unit slope of 0.80. SL fell during the race, so the charge of the 5 um skew channel flowed back
into SL and the branch currents shrank while an injected test current did not. A 50 fF MIM capacitor on each
of SL and SR holds the branch nodes through the race. The same bench then gave a trip shift of 4.30 uA (ratio
0.91) and a slope of 0.90. 200 fF was worse (ratio 0.59), because SL no longer settled within the overlap.

Slow decision at 1.62 V, 0 C
----------------------------

In the population bench at tt with 4 ns transients, two of 200 cells had not resolved at 1.62 V, 0 C: one
was still within 4 mV of balance and had changed sign twice. After the precharge release both latch nodes fall
to about 0.6 V, where the degenerated latch has little gain. The transients now run for 10 ns, the settling
budget's limit, and a cell whose split is under half the supply at the end fails the run.

Parsing time of large decks
---------------------------

ngspice took 46 s to expand 80 bit cells and would have taken about 5 minutes for 200, growing with the
square of the number of kit devices. With ``set ngbehavior=hsa`` in the run folder's .spiceinit, 200 cells
parse in 17 s. Every command bench writes that .spiceinit.

Duplicate vector in an operating-point rawfile
----------------------------------------------

Writing ``v(vdd)`` from an operating point put the plot's scale vector, also ``v(vdd)``, into the file
twice, and the reader refused it. The benches now record the supply through a separate monitor node
(``vmon``).

Population runs killed for memory
---------------------------------

In the first whole sign-off run every population run was killed by the kernel for lack of memory. Each ngspice
process held 200 mismatched cells in about 3.5 GB, because every kit device instance with its own mismatch
draw carries its own model, and eight of them ran at once on a 24 GB machine. The population and the held
cells of the offset bench now run in chunks of 40 cells, one ngspice process after another. Each chunk takes
its own seed, fixed by the sample's seed and the chunk number, so the two samples still hold 400 different
cells and every corner sees the same cells.

Macro run over its time cap
---------------------------

Under the load of a whole sign-off run on eight cores, the macro deck took more than 10 minutes at every
corner and was stopped at its cap. Alone it takes about 8 minutes for the 98 us of the ID read and the test
mode on row 0, most of it in the short steps around each clock edge. Its cap is now 20 minutes.

Branch share below 0.9
----------------------

The share of cells whose bit follows the sign of their own held branch difference is 0.83 to 0.93 over the
five corners in the whole sign-off run, against the plan's 0.9. Scratch population runs at tt (one sample of
200 cells, a stand-in trigger driver) with the mismatch of one device group switched off at a time gave 0.84
with every device mismatched, 1.00 with only the branches mismatched, 0.925 without precharge PMOS mismatch
and 0.895 without latch NMOS mismatch. Latch PMOS, MIM capacitors and isolation switches changed nothing
measurable. Longer latch NMOS (1 um) lowered the branch voltage to 0.21 V, gave 7% flips and, at 8 um
wide, left a cell undecided at 10 ns, so they were not kept. This is still open.

Calibration bracket under the branch-width fault
------------------------------------------------

With the planted 0.84 um branch device, the offset bench stopped at fs in one sample: one of the 16
mismatched calibration cells read the same bit at both ends of its bracket, the held difference plus and
minus 25 uA. At a held difference of about 120 uA the trip current lies up to a third away from it (unit
slopes of 1.14 to 1.32 in that run), so the fault gave a crash instead of a failing figure. The bracket is
now 25 uA plus half the held difference either side.

Overlap that followed the transistors
-------------------------------------

The first driver reached a t_ov of 0.56 ns at ss, 1.62 V, 0 C on a loaded row (bench of one driver, eight
schematic cells and the estimated line, outside CI), against the budget of 0.3 to 0.5 ns. About half of t_ov
was the delay of the inverter that detected the RC ramp, 220 ps at tt, 360 ps at ss and 139 ps at ff, and
that delay follows the transistor corner and the supply. Its resistor, res_xhigh_po, also kept one value at
0, 27 and 70 C in ngspice. A capacitor on the TRIGN path balanced ss against ff but left sf at 0.498 ns and
fs at 0.290 ns, so it was dropped. The TRIGN path now has its own RC section that reaches the same kind of
detector with about the slope of the TRIGP ramp, so the slow-input delays cancel, and both use res_high_po,
whose temperature coefficients ngspice applies. The same bench gives 0.329 to 0.467 ns over the five corners,
the supply and temperature crossings and the four corners with the passives against the transistors.

Longer output PMOS slower than planned
--------------------------------------

Moving the drivers' standing-off PMOS from L = 0.15 to 0.18 and widening them by 15%, as planned, left the
edges 5 to 10% slower at ss (word-line rise 121 to 133 ps, skew-line rise 426 to 459 ps, Q rise 293 to
322 ps). The loss of drive from the longer channel is larger at low supply. The devices are now 22 to 31%
wider, which matches the old edges within about 5% at tt, ss and ff.

No room for a metal3 island beside each capacitor
-------------------------------------------------

The first floorplan kept the capacitors' metal3 plate on VSS and took SL from the top plate through metal4.
That needs a metal3 island for the via down to SL at least 1.34 um from every capacitor (Magic's capm.11),
and two 5 um capacitors left no such place in a cell of 100 um2. The metal3 plate is now the branch node, so
SL reaches it through a via2 beside its own capacitor, and every top plate goes to a metal4 ground plane.
Only the ground plane needs an island, one for each pair of cells on their shared edge.

Cross-coupling wires with different neighbours
----------------------------------------------

On the first extraction the cell's layout offset was 0.119 of sigma at tt, 0.182 at ff and 0.105 at sf
(cell_offset, sample 1, outside CI). The two wires that cross the axis ran on neighbouring tracks at x =
0.9 and 1.45 um, and the skew-line jumpers at 1.9 um ran beside the VR wire in both halves: SKR coupled
677 aF to VR and SKL 384 aF to VL. The sum over every net that holds still during the race gave VL 345 aF
less than VR, which at 0.64 uA per 100 aF matches the 2.17 uA trip measured at tt. The bench's ground
figure counted VSS alone and showed +230 aF, the wrong sign. The two wires now run side by side between
two VDD straps, away from every other line, and the ground figure counts every net but TRIGP and the other
latch node. The extraction now gives -3.1 aF of ground and -0.2 aF of TRIGP imbalance.

Layout fault too small at ss
----------------------------

A single TRIGP strap over the VL half's precharge drains added 75 aF of coupling to VL and gave 0.072 to
0.080 of sigma at ss (cell_offset, two samples, outside CI), inside the limit. The planted fault now draws a
second strap over the latch drains, 148 aF in all, which gives 0.151 to 0.168 at ss.

Supply monitor lost in a libngspice deck
----------------------------------------

The monitor lines were one string with an embedded newline, and libngspice dropped the second line of it,
so the supply monitor was missing from every deck that the benches load through a session. The monitor is
now a list of lines.

Nominal trip current that depended on the sample
------------------------------------------------

With its first bracket set as a fraction of the sample's sigma, cell_offset found the nominal trip at 4.77 nA
in one sample and 4.79 nA in the other, although the nominal cell is the same in both. The search now starts
from a fixed bracket and stops at a fixed 2 nA, so both samples give the same nominal trip.

Macro run over its cap with the extracted cell
----------------------------------------------

With the extracted bit cell in the array and the 36 ring cells simulated beside the 64 core cells, the macro
deck was stopped at its 20-minute cap at every corner when four runs shared the cores (``signoff sim``, tt and
ff, two samples each, outside CI). Alone, the array with its ring took 722 s and the core cells alone 454 s.
The ring cells have their lines tied to the rails and draw only leakage (0.08 nA a cell), so the macro now
simulates ``dh_core``, the 64 core cells, and ``dh_array`` with its ring is kept for the array's LVS. The cap
is now 25 minutes: four runs on eight cores then took 878 to 891 s each.

Overlap over the window at a crossing
-------------------------------------

At the crossing of ff, 1.98 V, 70 C with res and cap high, t_ov reached 0.519 and 0.524 ns at the far end
of a row (macro, two samples, ``make crossings``), over the plan's 0.5 ns; at ss, 1.62 V, 0 C with res and cap
low it came down to 0.305 ns, 5 ps inside the window. Both sections of the driver's delay are res_high_po
with MOS capacitors, so t_ov scales with the passives, and the specification's corners pair slow passives
with slow transistors, so they never show the passives' spread alone. The rows of one run also spread by
70 to 90 ps. The cost of the miss is overlap energy at a corner where energy is not specified; every
function and margin row holds there. It is on the pending list, not mended yet.

Overlap over the window at ss and sf
------------------------------------

With the extracted cell in the array, t_ov at the far end of a row reached 0.513 ns at ss and 0.524 ns at
sf (``.ci/run`` on commit 53e955b, two samples), over the plan's 0.5 ns, while fs gave 0.316 ns. Both corners
are at 1.62 V with res and cap high, so the slow detectors and the slow passives add. The spread over the
five corners, 0.21 ns, is about the width of the window, so shifting the delay alone cannot bring both ends
inside. Every function and margin row holds at both corners. It is on the pending list.

Routing of the sequencer that never converged
---------------------------------------------

With the flow's default core margin of 1 um, the power grid's edge stripe and its via stacks reached past
the core, beside the skl_en pin on metal3 at the die edge. Two metal3 spacing violations stayed open through
more than 50 detailed-routing iterations (``flow`` bench, outside CI). A core margin of 4 um leaves room
between the grid and the pins, and routing finishes clean.

Half adders with unread outputs
-------------------------------

The kit's adder map built the sequencer's small counters from half adders whose SUM outputs were left
unread, and the resizer warned about eight of them. The flow now runs with an empty adder map, so the
counters are built from plain gates.

Overlap spread from the resistor corner and the detectors
---------------------------------------------------------

On a bench of one driver and one row of eight extracted cells (``signoff sim benches/trigdrv_overlap.toml
overlap``, outside CI; nominal figures within about 11 ps of the middle of the CI ranges), the nominal t_ov
is 0.334 ns at fs and 0.465 ns at sf, and 0.339 and 0.472 ns at the two passive crossings. Mismatch adds a
sigma of 24 ps at ss (eight samples), mostly from the half-width TRIGN detector, which is the 40 to 90 ps
spread between the rows of one macro run. The MOS capacitors offset the resistor corner at ss and ff, but
the difference of the two slow-input detector delays follows the transistors (47 to 138 ps), and the
resistor corner alone moves t_ov by about 56 ps either way at the crossings. Two changes were tried on
that bench. With the TRIGN detector and its chain at full width, mismatch fell to 20 ps and the nominal
spread stayed at 0.327 to 0.474 ns. With two plain inverter stages ahead of the TRIGP ramp and shorter
resistors, the spread was 0.290 to 0.416 ns, or 0.347 to 0.507 ns once recentred by length. Together with
the matched res_high_po sections before them, these are three attempts. Nominal spread plus mismatch stays
wider than the 0.2 ns window with this structure, so the miss stands; neither change was kept.

Skew acting through the skew device's charge
--------------------------------------------

On the schematic cell at tt (offset bench, two samples, outside CI, scratch copies of commit 2fd20ba)
the skew trip shift is 0.674 of the
held skew current. SL falls from 0.29 V to about 0.02 V within 0.25 ns of the precharge release, and about
2.8 fC from the channel of the 0.42/5 skew device flows back into SL against the skew; its DC current also
follows SL down like a conductance. The same path with a 56 kohm resistor in place of the device gives
0.910. Attempts on the schematic: SL and SR capacitors of about 100 fF gave 0.727 (cell about 148 um2);
30 and 70 fF gave no change the search could resolve; a saturated 0.42/2.4 PMOS from VDD with its gate at
VSS gave 1.055 at tt, 1.104 at ss and 1.044 at ff, with the flagged fraction up from 0.14 to 0.20 and 0.21
at tt and ff, because the effective skew grows from 3.18 to 5.05 uA.

The PMOS source has since landed, drawn along the cell's axis in its own n-well with a butted well tap.
Its length was chosen on scratch copies of commit a35fc68. On the schematic cell at tt (offset bench, two
samples) 0.42/3, 0.42/4 and 0.42/5 gave held currents of 3.82, 2.85 and 2.27 uA and ratios of 1.068, 1.088
and 1.118. On the extracted cell the trip shift exceeds the held current by 0.23 to 0.57 uA at the five
corners for both 3 and 4 um, about what the charge of the node SK would add as it follows SL down. That
excess matters most where the held current is smallest, so 0.42/4 gave 1.245 at ss, 1.62 V, 0 C, outside
the plan's 20%, while 0.42/3 gave 1.077 to 1.181 at the five corners (offset, two samples each). The
shorter device was kept. Its flagged fraction is 0.17 to 0.20 at tt and ss (population, extracted cell,
two samples), against 0.11 to 0.15 with 0.42/4 on the schematic, and no flip was missed in either.

Supply pads beside one cross-coupling wire
------------------------------------------

The first drawing of the skew source reached its supply through pads on the strap to the right of the VR
wire only. The extracted cell then had 13.8 aF more capacitance to the quiet nets on VR than on VL, and
``cell_offset`` rose to 0.0027 to 0.0073 at the five corners (two samples, scratch copy of commit a35fc68
with the 0.42/4 source), from at most 0.0018 before. The pads now sit on both straps that flank the two
wires, with the source's li bar under both. The difference was then -1.5 aF with the 0.42/4 source (0.0006
at tt) and is -3.7 aF with the 0.42/3 source that landed (at most 0.0021 over the five corners, ``.ci/run``
on commit 072aa5e).

Branch share below 0.9, attempts
--------------------------------

On 40 mismatched schematic cells at tt the trip current less the held difference is 3.95 uA rms, 0.224 of
sigma, which predicts a share of about 0.935, as measured (0.91 and 0.945). Doubling the precharge PMOS area
lowered it to 0.150 of sigma, so the precharge PMOS carry most of the rest. Attempts (population, two
samples, schematic cell, outside CI, scratch copies of commit 2fd20ba): precharge PMOS 24/0.3 gave 0.93 and 0.95 at tt, 0.925 and 0.95 at ff
and 0.94 and 0.955 at ss, with every row held, but the cell grows to about 115 um2 against the 100 um2
budget and the TRIGP load doubles, which moves t_ov; latch NMOS 12/0.5 gave 0.935 and 0.95 at tt with four
times the noise estimate and a skew ratio of 0.44; precharge PMOS 12/0.6 gave 0.885 and 0.91 with a
flagged fraction of 0.36 to 0.41, over its limit. Within the area budget the target stays open.

A TRIGP driver of twice the width, for a sharper release, gave 0.895 and 0.91 at ff (population, two
samples, extracted cell with the PMOS skew source, scratch copy of commit a35fc68), no better, and was
not kept. With the PMOS skew source the cell's device list changed, and with it every mismatch draw of the
fixed seeds. In the new draw each sample at tt, ss and ff is at 0.90 or above (0.900 and 0.915 at ff),
while the means over the two samples stay where they were (about 0.925 at tt, 0.935 at ss and 0.9075 at
ff). The target is met in that run by a margin of one cell in 200 at ff, and no change aimed at it was kept. With every
periphery leaf extracted (``.ci/run`` on commit 5cd6861) ff gives 0.895 and 0.91, a mean of 0.9025 over
its 400 cells, so one sample of 200 is one cell short while the corner's figure holds.

Unit slope over 1.1 in one sample
---------------------------------

In the run on commit 072aa5e the offset bench's calibration gave a slope of 1.129 in the second sample at
sf and 1.01 to 1.09 elsewhere, against the plan's 0.9 to 1.1 (before, with the NMOS skew device and other
mismatch draws, 0.94 to 1.06). The second sample is the higher of the two at every corner, by 0.02 to 0.05,
so the 16 cells of that draw carry it. On a scratch copy of that commit the same calibration on 48 cells
gave 0.967 and 1.017 at sf and 0.955 and 0.990 at tt (offset, two samples), so the method's slope sits near 1
and the miss is the spread of a 16-cell fit, about 0.06. At the four crossings (``make crossings`` on the
same commit) the slope was 1.038 to 1.105, again highest in the second sample. The bench was left at 16
cells, and the figure is on the pending list. With every periphery leaf extracted (``.ci/run`` on commit
5cd6861) the second sample at sf gives 1.113.

Column slice: rules met only after the first drawings
-----------------------------------------------------

Each leaf of the column slice failed DRC in its first drawing (Magic through ``signoff run`` on the
periphery's configuration, scratch runs before the leaves landed). In dh_blpre the gate pad of the
precharge PMOS sat 0.21 um from its p-diffusion (licon.9, psdm.5a); the pad moved out of the diffusion's
reach and the cell grew to 2.45 um. In dh_colsa a tap stood 0.29 um from a gate (poly.6); the tail
device's source was widened by 0.03 um. In dh_outlatch and dh_skewdrv local-interconnect contacts on the
rails came too close to the edge (li.5); the contacts now stop 0.4 um from it. Abutting the three leaves
gave a p-implant gap of 0.375 um against 0.38 (psdm.1), which no leaf alone shows; the implant now runs to
each leaf's edge.

Row slice: rules met only after the first drawings
--------------------------------------------------

The 45-device trigger driver, drawn into the 7.3 um column, failed on n-well and tap spacing (nwell.1,
difftap.3, psdm.1), on off-grid metal1 contacts (ct.1_b), on gate pads beside p-diffusion (licon.9,
psdm.5a), on metal1 spacing (m1.2), on notches in metal2 and metal3 and a via2 enclosure (via.2, via2.2),
on an n-tap too far from an output PMOS (LU.3), on npc spacing (npc.2) and on a tap that split a rail.
Each was mended in the script: contacts on the 5 nm grid, notches filled and an n-tap beside the
output PMOS. One metal3 spacing error (m3.2) showed only in a test assembly of mirrored drivers, across
the mirror edge, which no leaf's own DRC sees; it was mended in the script too. The assembled macro's
DRC in the next step is the check that holds this.

t_ov grows on the extracted trigger driver
------------------------------------------

With the drawn trigger driver extracted, t_ov at the far cell rose against the schematic driver with its
estimated wire: in a hand-run overlap bench without mismatch from 0.395 to 0.465 ns at tt, 0.452 to 0.548
at ss and 0.356 to 0.422 at ff. The extracted capacitance on RAMP, RAMP1 and ERAMP, the nodes of the
TRIGP delay, is larger than the schematic's estimate. Magic also extracts the res_high_po sections as
sky130_fd_pr__res_high_po_0p35, the kit's fixed-width model, where the schematic names
sky130_fd_pr__res_high_po with w = 0.35; the two models' temperature terms were not compared. t_ov
was already past three attempts and stays on the pending list with the figures of ``row_read`` and
``macro``.

row_read stepped across the trigger's edges
-------------------------------------------

The first ``row_read`` gave t_ov at the far cell of 0.516 and 0.680 ns at ss and 0.560 and 0.743 ns at sf
over its two samples, against 0.51 to 0.59 ns for the sixteen drivers of the macro deck at those corners,
and six of its eight cells at sf changed their bit between the skew left and the skew right
(periphery configuration, scratch runs). Its solver had taken steps of 0.3 to 0.4 ns across the
trigger's edges, with the default tolerance, so t_ov was interpolated between two or three points and
the race was decided within a single step. The macro deck does not show this, because its many edges
hold its steps to 10 to 20 ps there. A run whose steps were held to 25 ps by breakpoints gave 0.545 to
0.582 ns at sf and one changed bit. ``row_read`` and ``column_read`` now run at reltol 1e-4, which
agrees with it within 10 ps (sf 0.545 to 0.581 ns, ss 0.534 to 0.587 ns) for about twice the run time.

Skew ratio over the plan at one crossing
----------------------------------------

With every leaf extracted, the offset bench gives a skew trip shift of 1.207 times the held skew current
at the crossing ss, 1.62 V, 0 C with res and cap low, against the plan's 20% (``make crossings`` on commit
cfc8aed). It was 1.190 there with the schematic drivers (commit 072aa5e), and it is 1.077 to 1.122 at the
five corners. t_ov is at its shortest at that crossing (0.374 to 0.427 ns in the macro), so a longer
overlap does not explain it; the cause has not been traced. No change has been tried yet, and the figure
is on the pending list.


The first macro assembly: TRIG's strap too close to the trigger driver's ground pad
-------------------------------------------------------------------------------------

The first ``layout/dh_macro.py`` drew TRIG over the word-line driver as wide as the trigger driver's own
TRIG pad (0.28 um). Where the row slice is mirrored, that strap came 0.13 um from the trigger driver's
VSS via pad, which reaches 0.16 um below the driver's frame: 8 m2.2 errors in KLayout and 48 in Magic,
none of which either leaf's own DRC could see. The strap is now the array's line width (0.14 um),
0.2 um clear of the pad, and DRC of dh_macro is clean.

The macro's pins stopped short of its edge
------------------------------------------

With the boundary drawn around everything, the word-line drivers' n-well and rails reach 0.385 um
below their frames, so the first LEF had the bottom-edge pins (TRIG, WL_EN, SAE, BLPRE_N, VSS) and the
VDD rail 0.385 um inside the macro's edge, behind metal that the LEF obstructs. Each of those straps,
and the VDD rail, now runs to the edge; the stub's length is in the stated wire of SAE and BLPRE_N.

The macro's flat extraction with wire resistance would not simulate
--------------------------------------------------------------------

``make macro-extracted`` was first written for Magic's resistance extraction of the whole macro
(``parasitics = "rc"``), so that the row lines would carry their drawn series resistance. The extraction
took under a minute (53,600 wire resistors beside 41,500 capacitors), but none of the four runs of the
macro deck on it (tt and sf, two samples) finished within 30 minutes, and a single run to 10 us of the
93 us had not finished after 15 minutes, against 5 to 6 minutes for the decks' view. The target now
extracts capacitance only, and its record says that its lines have no series resistance.

That extraction still gave the drawn resistance from each line's driver to the node where its farthest
cell joins it (read once from the netlist, not in CI): TRIGN 115 ohm, TRIGP 155, WL 224 and a bitline 259
to 265, against the decks' stated 120.6, 120.6, 176.1 and 65.7 ohm. The stated figures count the metal
alone; the drawn ones add the vias and contacts on the way, and on the bitline the jumpers through every
cell. The stated estimates were not changed. The capacitance-only run, with no line resistance at all,
gives t_ov within 0.03 ns of the decks' view (the record of ``make macro-extracted``), which suggests that
the row lines' resistance moves t_ov by a few hundredths of a nanosecond; this was not run with the drawn
figures. The bitline split at SAE, 1.67 V at sf, is far from its 0.2 V budget.

Icarus refused the logic bench's table of expected counts
---------------------------------------------------------

The first logic bench for the vote read held its expected per-read counts in an unpacked-array
localparam, which Icarus 13 refuses ("sorry: unpacked array parameters are not supported yet"). The
bench now computes them with small functions.

The noise split went against the review's expectation
-----------------------------------------------------

The design review (M4) expected the branches' noise to be mostly flicker, with thermal noise about
0.2 uA of 2.09 uA at sf and about half of the power below the read spacing. With the .noise sweep taken
down to 1/(2 x ten years), the population bench gives at sf 2.0 uA fast (62.5 kHz up to the decision
band) and 0.65 uA slow, a slow power share of 7 to 10% at tt and sf, and a white part of about 1.7 uA
at sf, 71 to 82% of the fast power. The 0.2 uA figure does not hold for this cell's decision band. The
vote read and the repeated screen therefore average most of the noise, and the model's figures, not
the review's draw, set the goals.

The model printed a negative error at fs
----------------------------------------

In ``.ci/run`` on commit 7c95a54 the population bench at fs printed a kept bit's error of -5.5e-17 to
3.8e-17 with the vote read and the repeated screen, and an ID error of -2.8e-15 to 1.9e-15. The slow-noise
smoothing is an FFT convolution, which rounds at about 1e-17 of a chance of one, so a chance that should
be near zero came out a little below it. The smoothing now clips at zero, the model states its floor
(a kept bit's error below about 1e-15), and a known-answer test holds a population far below the floor
to non-negative figures.

One slow cell stopped the population bench
------------------------------------------

The design review (R16) found that with another fixed seed the population bench at ss stopped with "1
cells undecided at 10 ns": every transient ended at 10 ns and any cell still split under VDD/2 there
aborted the run. At ss, 1.62 V, 0 C the latch of a cell near its trip point settles, after the precharge
release, with both nodes near 0.6 V, where the cross-coupled NMOS sit in subthreshold (Vgs 0.61 V against
a threshold of 0.667 V) and the PMOS near theirs, so the regeneration time constant of the extracted cell is
0.93 ns there against 0.26 ns at tt, 1.8 V, 27 C. The slowest cell found (seed 3, sample 30001, chunk 0,
cell 22) split by 0.4 mV at the release and decided at 7.08 ns; its neighbour on the same trigger driver
decided in 1.3 ns, and the drivers' edges and the skew lines were normal, so the cause is the latch's
ordinary metastability at low supply and cold, not a fault of the cell or its drivers. The bench now
reruns only a case that leaves a cell undecided, to 100 ns and then to the sequencer's 2 us before the
read, and counts a cell still undecided as a flip. Seeds 1 and 3 to 6 at ss (2,400 cells) decided by
7.08 ns at most, so the reruns did not run in them; a scratch copy with the stops pulled in to 5 and 6 ns
gave the same counts as the normal run. A pfet_01v8_lvt latch pair would cut the time constant at ss cold
to 0.175 ns (scratch netlist); it is not taken, since nothing misses.

A longer step over the 2 us window moved decisions
--------------------------------------------------

The first window rerun capped the step at 1 ns with the default tolerances and moved decision times by
up to 5.2 ns (the slowest cell from 7.08 to 2.59 ns); caps of 100 and 200 ps turned bits over in the race.
The window stage now runs with ``trtol=1 reltol=1e-4`` under its 1 ns cap (same bits, decision times
within 0.35 ns of a 10 ps reference), and the 100 ns stage keeps the first run's 50 ps step. A strict
check that every earlier-decided cell decides alike in a rerun then failed on a cell decided at 3.5 ns,
which a near-trip cell may do under another integration: only cells decided within twice the median must
agree, and a slower one keeps its earlier bit.

The 16-row sequencer drove nothing in co-simulation
---------------------------------------------------

With the co-simulation wrapper's outputs packed into one vector, 40 bits at 16 rows, every output of
the 16-row build stayed low in ngspice (blpre_n too), with no warning. ngspice's link to Icarus passes
at most 32 bits a port. The wrapper now has three output ports (trig, wl_en and the eight single
outputs), and the decks' bracket lists and node names are unchanged; the new 8-row build gives the old
one's output waveforms exactly over 195 us of an ID and a mask read (a scratch deck with switching q).
Two smaller slips on the way: Icarus refuses a string parameter whose default is a conditional
expression, so the array model picks its default file in its initial block; and seed 1 of the 128-cell
array file drew no marginal cell in row 15, which its generator refuses, so the file uses seed 2.

CI over its CPU cap with the 128-bit rows
-----------------------------------------

With the 128-bit deck (two samples at tt), column_read16 and the 16-row flow, ``.ci/run`` in a clean clone
took 197 CPU-minutes and 37.0 minutes of wall time on commit a8aef1e, against the cap of 180 (aim 150).
The macro deck's rusage at tt (``signoff sim``, no mismatch, one run alone) gave 318 s, 25,270 Newton
iterations at 12.6 ms, of which 74% loading the devices, and 6,208 accepted and 1,311 rejected points. The
clock's falling edge in mid-cycle cost about 16 points a cycle to grow ngspice's step back; moved to 4 ns
before the rising edge (the sequencer takes the rising edge only, and the benches sample sdo at the falling
one), it left 5,719 points and 24,546 iterations; the energy moved from 1.612 to 1.614 pJ and every
other figure by at most one unit of its last printed digit (the same run without mismatch). The population's chunks spent about a sixth of their iterations in operating points, most after a
failed direct Newton iteration; ``noopiter`` gave 5% fewer iterations and identical held currents and
latch voltages at every point. Eight copies of one population chunk at once took 47.6 s of CPU each
against 36.2 s for four, so CI was run with signoff at four decks at once: 192.2 CPU-minutes and 58.4
minutes on commit ea90d63, no better than the spread of about 10% between runs of the same decks here,
and the four-deck limit was taken out again. ngspice's device bypass cut the macro deck's load time by
about a tenth, but moved its idle current from 3.591 to 3.812 nA, so it is not used. With the slot
generator the clean-clone run took 193.9 CPU-minutes on commit b9173fd and 178.5 on commit fe1565d for the
same decks, within the cap by 1.5 there and over the aim of 150 in every run (pending list, ci_cpu); the
128-bit deck's second sample, which signoff requires, accounts for about 17 CPU-minutes of it.

The lasting-collision share lost digits
---------------------------------------

The first cut of the slot model took each term C(c, k) w^k of the birthday sum from log-gamma. For the
130,560 equal-weight keys of a 17-bit seed, the rounding of log-gamma near 1.4e6 (about 1e-10) moved the
two-node share of a lasting collision to 7.65926e-6 against the exact 514 / (512^2 x 256) = 7.65920e-6,
which the known-answer test caught. The terms are now a running product, and the two agree to 1e-9.

The slot bench's cost
---------------------

The first cut of the slot generator's bench sent all 511 FRAMEs of the period case 257 clocks apart and
checked its own sequence's period by rebuilding the bit sequence from the seed at every step. It took about
6 s a build in Icarus against about 0.3 s for the sequencer's bench, and the logic bench's unit tests, which
run the whole bench about a dozen times, took 194 s, where the whole unit suite had taken 16 s. With d = 0 a
hop is one step, so the period case now sends its FRAMEs 8 clocks apart (every other hop keeps 257, the least
the generator allows), and the period check builds the bit sequence once: about 1.3 s a build, the same
checks of the RTL, and 45 s for the logic bench's unit tests.

Implant enclosure of the trigger driver's output pmos
-----------------------------------------------------

The psdm of the output pmos in dh_trigdrv ended 0.08 um past the pmos diffusion, where it met the nsdm of
the well tap beside it, against the 0.125 um of the kit's rule psd.5a; the fault stood once in each row
slice, 8 markers in dh_macro and 16 in dh_macro128. The kit's KLayout deck has no psd.5a or nsd.5a rule,
and Magic's full rules did not flag it, so signoff's DRC passed. The two implants now meet halfway between
the diffusion and the tap, 0.135 um from each, which moves only psdm and nsdm (an XOR of the old and new
GDS of dh_trigdrv, dh_macro and dh_macro128 differs on those two layers alone) and leaves Magic's
extraction of dh_trigdrv the same line for line, so no bench figure moves. ``layout/implant_enclosure.drc``
checks both rules on every drawn cell in ``make check``.
