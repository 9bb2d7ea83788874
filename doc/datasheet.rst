Dhomark datasheet
=================

Dhomark is a 64-bit chip-identity macro on sky130A for the wireless nodes of a neural implant. Each bit
is a sense-amplifier PUF cell: a cross-coupled latch whose two feet discharge through four minimum-size
nfet_01v8 devices gated at VDD, so the sign of the threshold mismatch between the two branches sets the
bit. A two-phase trigger closes the isolation switches while the precharge PMOS still hold both latch
nodes, and releases the precharge 0.3 to 0.5 ns later, so the race starts from DC branch currents. A
long-channel skew device can be switched into either branch. Reading the array once with the skew on
the left and once on the right exposes the cells whose mismatch is smaller than the skew; the
production tester masks those bits. A sequencer on sky130_fd_sc_hd reads the 8 by 8 array row by row
through eight column sense amplifiers onto one serial output.

A second variant, dh_macro128, holds 128 bits in 16 rows of eight cells. It is drawn from the same
leaves at the same pitch (16 row slices, the same eight column slices and two skew drivers), so each row
line still carries eight cells and each bitline carries 16. The sequencer takes the row count as a
parameter. Where a figure below does not name the variant, it is dh_macro's.

Summary
-------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Condition
   * - Identity bits
     - 64 (dh_macro) or 128 (dh_macro128)
     -
   * - Supply (VDD)
     - 1.62 to 1.98 V
     -
   * - Temperature
     - 0 to 70 C
     -
   * - Clock
     - 1 MHz
     -
   * - ID read
     - 69 clock cycles (133 at 16 rows)
     - from the start edge to done
   * - Mask read (test mode)
     - 119 clock cycles (231 at 16 rows)
     -
   * - Vote read (vote high)
     - 208 clock cycles (408 at 16 rows)
     - each row generated and read five times, each bit the majority
   * - Repeated screen (test and vote high)
     - 567 clock cycles (1127 at 16 rows)
     - five skew-left and skew-right pairs a row, the mask the OR of their XORs
   * - Energy per bit, generation and readout
     - 1.60 pJ (limit 10)
     - tt, 1.8 V, 27 C, sequencer excluded
   * - Energy per bit, vote read
     - 7.70 to 8.05 pJ
     - tt, 1.8 V, 27 C, row 0's five generations, sequencer excluded
   * - Masked ID's error per read, vote read with the repeated screen (estimate)
     - at most 2e-9; 1.12e-3 to 1.24e-3 at sf
     - see The ID in use
   * - Idle current of the macro
     - 0.135 uA
     - ff, 1.98 V, 70 C
   * - Area
     - 0.0184 mm2 drawn macro (91.6 x 201.39 um), and the logic's 18,831 um2 core (sequencer and slot
       generator) beside it; 0.0302 mm2 for dh_macro128, with 20,430 um2 of logic
     - see Area

Pins
----

The macro is dh_macro (array, drivers, columns) with its logic in front of it: dh_logic, the sequencer
(dh_sequencer) beside the time-slot generator (dh_slotgen). The pins that a system sees are the
logic's and the supply.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz clock; every step of a read takes one cycle
   * - rst_n
     - in
     - asynchronous reset, active low; every output is low after reset
   * - start
     - in
     - starts one read when high at a rising clock edge while busy is low; ignored while busy
   * - test
     - in
     - sampled with start: 0 for the ID read, 1 for the mask read
   * - vote
     - in
     - sampled with start: 1 reads every row five times, the vote read (test low) or the repeated
       screen (test high)
   * - sdo
     - out
     - serial data, bit i = 8 x row + column first for i = 0
   * - sdo_valid
     - out
     - high in every cycle that carries a bit on sdo
   * - busy
     - out
     - high from the start edge until the last bit has left
   * - done
     - out
     - rises as busy falls and is held until the next accepted start
   * - sync
     - in
     - from the node's radio, one clock wide: loads the slot generator from its seed (see "Time slot")
   * - frame
     - in
     - from the node's radio, one clock wide: the slot hops to the next frame's slot
   * - slot[8:0]
     - out
     - the node's time slot in the current frame, one of 511 non-zero states
   * - slot_valid
     - out
     - high from the first SYNC with a seed present
   * - slot_err
     - out
     - high after a SYNC without a seed or a dropped FRAME, until the next SYNC that loads
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V; the benches feed the sequencer's drivers from a separate supply at the same
       voltage so that the energy counts the macro alone

Macro pins
~~~~~~~~~~

The drawn macro, dh_macro, has its own pins, which the sequencer drives and reads. The table is
written from the macro's LEF (Magic, from the GDS) by ``make layout``; signoff's LEF check finds every
pin on its own net's metal and all other metal obstructed. The sequencer drives TRIG, WL_EN, SAE,
BLPRE_N and the skew enables and reads Q; SAE and BLPRE_N each load all eight column slices.

.. include:: dh_macro_pins.rst

dh_macro128 has the same pins with TRIG[15:0] and WL_EN[15:0]:

.. include:: dh_macro128_pins.rst

Timing
------

Edge 0 is the rising clock edge that accepts start, and cycle n is the clock period after edge n. R is
the row count, 8 for dh_macro and 16 for dh_macro128; the logic bench measures every count below at both.

ID read
~~~~~~~

Row r takes edges 8r + 1 to 8r + 8.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Change
   * - 0
     - busy rises, done falls
   * - 8r + 1
     - TRIG of row r rises: the row's cells generate their bits (TRIGN, then TRIGP t_ov later)
   * - 8r + 2
     - bitline precharge on
   * - 8r + 3
     - precharge off, word line of row r on
   * - 8r + 4
     - SAE rises; the column amplifiers decide and the output latches take the row
   * - 8r + 5
     - SAE, word line and TRIG of row r fall; the row is loaded into the shift register
   * - 8R + 5 (69 at 8 rows, 133 at 16)
     - sdo_valid and busy fall, done rises

Bit i of row r and column c is on sdo in cycle 8r + 5 + c. The 8R bits form one unbroken stream from
cycle 5 to cycle 8R + 4.

Mask read
~~~~~~~~~

With test high at the start edge each row is generated twice, first with the skew on the left and then
on the right, and the XOR of the two reads is shifted out. A 1 marks a cell to mask. Row r takes edges
14r + 1 to 14r + 14.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Change
   * - 14r + 1
     - skew left on
   * - 14r + 2 to 14r + 6
     - generation and read as in the ID read; the row is kept as the left read
   * - 14r + 7
     - skew left off
   * - 14r + 8
     - skew right on
   * - 14r + 9 to 14r + 13
     - second generation and read; the left read XOR the right read is loaded into the shift register
   * - 14r + 14
     - skew right off
   * - 14R + 7 (119 at 8 rows, 231 at 16)
     - sdo_valid and busy fall, done rises

Bit i of the mask is on sdo in cycle 14r + 13 + c. A skew enable changes only with every TRIG low in
the cycle before and after, and the two enables are never high together.

Vote read
~~~~~~~~~

With vote high and test low at the start edge each row is generated five times back to back, each
generation as in the ID read, and the sequencer counts each column's ones in a 3-bit counter. Row r,
generation g (0 to 4) takes edges 25r + 5g + 1 to 25r + 5g + 5: trig[r] rises, blpre_n falls, blpre_n
rises with wl_en[r], sae rises, and sae, wl_en[r] and trig[r] fall. At the fifth capture the shifter
takes each column's majority (three or more ones) and the counters clear. Bit c of row r is on sdo in
cycle 25r + 25 + c; done rises at edge 25R + 8 (208 at 8 rows, 408 at 16). Both skew enables stay low.

Repeated screen
~~~~~~~~~~~~~~~

With test and vote high each row takes five skew-left and skew-right pairs, each exactly the mask
read's 14 steps: pair k of row r takes edges 70r + 14k + 1 to 70r + 14k + 14. Each pair's XOR is
counted, and the mask bit is 1 when any of the five pairs differed. The row's mask is loaded at
edge 70r + 69, and done rises at edge 70R + 7 (567 at 8 rows, 1127 at 16).

Mask procedure
--------------

The test mode is run once per chip on the production tester, at the conditions where the skew was
sized. The node itself keeps no mask: it has no non-volatile memory, which a PUF ID is there to avoid
("Modified Ring-Oscillator Physical Unclonable Function (RO-PUF) based PRBS Generation as a Device
Signature in Distributed Brain Implants", Section I-A). The mask goes with the node's record into the
system's database.

1. Power the chip at 1.8 V and hold it at 27 C (the skew is sized at 1.8 V, 27 C, and the flagged
   fraction and coverage below are measured there).
2. Assert rst_n, release it, and start a repeated screen (test and vote high with start). Shift out the
   64 (or 128) mask bits: each is the OR of five skew-left and skew-right pairs, so a cell that fast noise
   carries across the skew's edge in any pair is masked.
3. Start a vote read (vote high, test low) twice and check that the unmasked bits are equal in the two
   reads. The first is the node's reference ID.
4. Send the tester's record, the reference ID and the mask, to the system's database under the
   node's serial number. The mask tells which bits are weak, not their values, so the record may be
   kept in the clear.

A single mask read (test high, vote low) is still available; the model's figures below give its
flagged fraction and coverage beside the repeated screen's.

In the field the node reads its ID with the vote read (vote high, test low) at any supply and
temperature of the range and sends it raw, every bit, in its packets. The hub compares it with each
record of the database over that record's kept bits (mask bit 0) and takes the nearest. The section
"The ID in use" gives, as model estimates, the kept bits, the error of the ID over them per read and
the hub's misidentification at each corner.

The ID in use
-------------

The specification's rows are taken before masking. What the implant system uses is the ID over the
kept bits: the node sends its raw vote-read ID, the hub compares it with each node's record over that
record's kept bits and must tell the nodes apart, and the node must read its own ID the same way each
time. The figures in this section are model
estimates (M): ngspice's transient devices are silent, so the population bench takes the branches'
noise from .noise on the nominal cell at 1.8 V, 27 C of each process corner and feeds it to the model
of ``dhomark/reliability.py``.

The model
~~~~~~~~~

A cell's bit is 1 when x + I_skew + s + f > 0, with x its mismatch current (sigma and offset from the
run), s the slow part of the noise and f the fast part. The noise is split at the read spacing,
1/(2 x 8 us) = 62.5 kHz. The fast part f, integrated from there to the decision band 1/(2 t_d), is
drawn afresh in every read, so a vote averages it. The slow part s, integrated from 1/(2 x ten years) to
62.5 kHz, stays put over the reads of one session and is drawn once at the tester and once in the
field: ten years is the stated interval between the two, and over it the slow part acts like drift.
The tester's reference read is taken in the same mode as the field read. Each figure is an integral
over x on a grid, with no random draw, and each has a known-answer test in ``tests/test_model.py``
(a population of one cell value, whose errors follow the normal distribution in closed form; slow
noise alone, which acts as drift; the vote as a binomial tail; the hub's error against a direct sum
over every error pattern; 400,000 seeded draws). A kept bit's error below about 1e-15 is at the
rounding floor of the slow-noise smoothing and prints as zero or about 1e-16. The figures count the noise alone: the
supply and temperature drift between the tester and the field, which the stability row measures, is
not in them.

The hub identifies a node by the nearest Hamming distance over the node's kept bits, among 26 nodes:
the count at which a 9-bit slot collides with 50% probability ("Modified Ring-Oscillator Physical
Unclonable Function (RO-PUF) based PRBS Generation as a Device Signature in Distributed Brain
Implants", Section II-C). Misidentification is the union bound 25 x P(D <= E), where E, the read's
errors over its kept bits, is binomial with the bit error p, and D, its distance to another node's ID,
is binomial with 2q(1 - q), q the share of ones. The ID's error per read is 1 - (1 - p)^kept.

Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~

From ``.ci/run`` in a clean clone with an empty HOME on commit 7c95a54: the population bench at each
corner, two samples of 200 cells, each figure given as the range over the two samples. Every figure is
an estimate. "Single screen" is the test mode (test high), "repeated screen" the OR of five (test and
vote high); "vote" is the vote read of five reads. The masked ID uses the single screen with one read
or the vote read alone, and the repeated screen with the vote read where both are named.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14 13

   * - Estimate
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Fast noise, uA rms
     - 0.98
     - 0.81
     - 1.18
     - 2.01
     - 0.72
   * - Slow noise, uA rms
     - 0.27
     - 0.23
     - 0.33
     - 0.65
     - 0.20
   * - White part of the fast noise, uA rms
     - 0.89
     - 0.74
     - 1.07
     - 1.69
     - 0.65 to 0.66
   * - Single screen: flagged fraction
     - 0.162 to 0.181
     - 0.148 to 0.166
     - 0.176 to 0.197
     - 0.153 to 0.171
     - 0.170 to 0.190
   * - Single screen: coverage
     - 0.998
     - 0.999
     - 0.996
     - 0.810 to 0.811
     - 1.000
   * - Repeated screen: flagged fraction
     - 0.205 to 0.229
     - 0.186 to 0.208
     - 0.227 to 0.254
     - 0.250 to 0.279
     - 0.200 to 0.223
   * - Repeated screen: coverage
     - 1.000
     - 1.000
     - 1.000
     - 0.990
     - 1.000
   * - Kept bits, single / repeated screen
     - 52.4 to 53.7 / 49.3 to 50.9
     - 53.4 to 54.5 / 50.7 to 52.1
     - 51.4 to 52.7 / 47.8 to 49.5
     - 53.0 to 54.2 / 46.2 to 48.0
     - 51.8 to 53.1 / 49.7 to 51.2
   * - Kept bit's error, one read
     - 6.2e-5 to 7.0e-5
     - 2.6e-5 to 2.9e-5
     - 1.4e-4 to 1.6e-4
     - 1.1e-2 to 1.3e-2
     - 5.0e-8 to 5.2e-8
   * - Kept bit's error, vote
     - 3.8e-6 to 4.2e-6
     - 1.2e-6 to 1.3e-6
     - 1.1e-5 to 1.3e-5
     - 4.2e-3 to 4.7e-3
     - 1.6e-10 to 1.7e-10
   * - Kept bit's error, vote with the repeated screen
     - 3.8e-12 to 4.1e-12
     - 3.9e-13 to 4.2e-13
     - 3.5e-11 to 4.1e-11
     - 2.3e-5 to 2.7e-5
     - below the floor (1e-15)
   * - ID's error per read, one read
     - 3.3e-3 to 3.6e-3
     - 1.4e-3 to 1.6e-3
     - 7.4e-3 to 8.3e-3
     - 0.46 to 0.50
     - 2.6e-6 to 2.8e-6
   * - ID's error per read, vote
     - 2.0e-4 to 2.2e-4
     - 6.6e-5 to 7.2e-5
     - 6.0e-4 to 6.8e-4
     - 0.20 to 0.22
     - 8.1e-9 to 9.2e-9
   * - ID's error per read, vote with the repeated screen
     - 1.9e-10 to 2.0e-10
     - 2.0e-11 to 2.1e-11
     - 1.7e-9 to 2.0e-9
     - 1.12e-3 to 1.24e-3
     - below the floor
   * - Misidentification among 26 nodes, one read
     - 1.7e-15 to 6.6e-15
     - 7.5e-16 to 3.0e-15
     - 4.0e-15 to 1.6e-14
     - 6.5e-12 to 1.9e-11
     - 2.8e-15 to 5.6e-15
   * - Misidentification among 26 nodes, vote with the repeated screen
     - 1.1e-14 to 4.4e-14
     - 5.6e-15 to 1.1e-14
     - 4.4e-14 to 8.9e-14
     - 9.4e-14 to 3.8e-13
     - 1.1e-14 to 2.2e-14
   * - Skew for an ID error of 1e-3 (vote with the repeated screen), times the drawn skew
     - 0.370 to 0.375
     - 0.339 to 0.344
     - 0.405 to 0.412
     - 1.015 to 1.028
     - 0.223 to 0.226
   * - Repeated screen's flagged fraction at that skew
     - 0.105 to 0.118
     - 0.089 to 0.100
     - 0.124 to 0.140
     - 0.252 to 0.283
     - 0.069 to 0.077

The slow part is 7 to 10% of the noise power at every corner, and the white part 71 to 83% of the fast
power, so most of the noise changes from one read to the next and a vote averages it (the design
failures give how this went against the design review's expectation). Where a single read's errors
are already rare (every corner but sf), the repeated screen raises misidentification slightly, because
fewer bits are kept; at sf the vote lowers it. It stays below 4e-13 with the vote and the repeated
screen at every corner.

Goals
~~~~~

The project sets three goals for the ID in use from these figures. They are the project's, beside the
specification's rows; no limit of the specification moves for them.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Goal
     - Estimate
     - Status
   * - Misidentification among 26 nodes below 1e-9 at every corner
     - at most 1.9e-11 (sf, one read); at most 3.8e-13 with the vote and the repeated screen
     - met
   * - The ID's error per read with the vote read at most 1e-3, with the flagged fraction within
       the specification's 25%
     - tt, ss and fs: at most 2.2e-4 with at most 22.9% flagged (repeated screen); ff: 6.0e-4 to
       6.8e-4 with 22.7 to 25.4% flagged; sf: 1.12e-3 to 1.24e-3 with 25.0 to 27.9% flagged
     - met at tt, ss and fs; pending at ff and sf
   * - Coverage at least 98% at every corner
     - repeated screen 0.990 at sf, 1.000 elsewhere; single screen 0.810 at sf
     - met with the repeated screen

Trade-off at sf
~~~~~~~~~~~~~~~

At sf the goals conflict. (The model takes its currents and noise at 1.8 V, 27 C of the sf process, as
at every corner, and counts noise alone. A cell that flips between supply and temperature corners is
the stability row's; in the transistor runs the single screen flagged all 55 of them.) The fast
noise there is 2.0 uA against a skew of 3.6 uA, so a single read errs in 1.1 to 1.3% of the kept bits
and a single screen catches only 81% of the errors. For the tester and the system designer:

- The repeated screen is the production screen (the mask procedure above): it lifts coverage to 99% at
  sf, and it flags 25.0 to 27.9% of the cells there, so 46 to 48 bits are kept.
- With that mask and the vote read, the ID over the kept bits differs from the reference in 1.12e-3 to
  1.24e-3 of the reads at sf, about one read in 800 to 900; the other corners are at or below 6.8e-4
  (ff).
- 1e-3 at sf would need the skew 1.5 to 2.8% larger, which raises the repeated screen's flagged
  fraction to 25.2 to 28.3%. The skew is not changed: it would lower the ID's error at sf by 11 to 19%
  at the cost of more flagged cells at every corner, and the specification's flagged-fraction row would
  move with it.
- The hub is not affected: misidentification stays below 4e-13 at sf in every mode.
- With a single screen the flagged fraction stays at 15 to 17% at sf, but the vote read's ID then
  errs in 20 to 22% of the reads there; that mask suits the hub's identification alone.

The vote read on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vote deck (``benches/vote.sp``) runs the vote read of row 0 on the macro with its line loads (every
leaf extracted, the stated wire between them, the sequencer in co-simulation) at tt with two samples.
The transistors are noiseless, so the five generations latch one state; the deck shows that each of the
eight cells latched the same state in all five and that the shifted majority equals it (40 of 40 in
both samples), and measures the supply energy of one row's 26 cycles. The figures are in the table of
characteristics below.

Time slot
---------

The nodes share one radio channel in time slots. The specification's later work seeds a PRBS9 time-slot
generator with the ID, as in "Modified Ring-Oscillator Physical Unclonable Function (RO-PUF) based PRBS
Generation as a Device Signature in Distributed Brain Implants" (Sections II-C, II-D, III-B). There a
9-bit PUF value seeds the PRBS once and the node keeps its slot, so two of 26 nodes share a slot with
about 50% probability (its Eq. 1; 47.6% on 511 states) and the collision lasts. dh_slotgen hops instead:
each frame every node moves by its own step, so two nodes meet in about one frame in 511, and lastingly
only when 17 ID bits are equal.

How it works
~~~~~~~~~~~~

- Seed. As an ID read or a vote read shifts out (never the mask read or the repeated screen), the
  generator captures bits 0 to 16: s = bits 0 to 8 and d = bits 9 to 16 (bit 0 and bit 9 the lowest).
  At the first edge that sees done high they go into a seed register. The bits are the same at 8 and 16
  rows. The node has no mask, so the seed is the raw read's and may change between power-ups (figures
  below); the hub listens to every slot and knows a node by the ID in its packet, so that costs nothing.
- SYNC, broadcast by the hub once every node has read its ID, loads the LFSR (x^9 + x^5 + 1, Fibonacci
  form, new bit state[8] XOR state[4]) with s, 0x000 loading 0x1FF, loads the step register with d, puts
  the state on slot and raises slot_valid. All nodes load on the same pulse, so their phases differ by
  their seeds alone, however far apart their reads ended.
- FRAME steps the LFSR 1 + d times, one step a clock; slot holds its old state until the steps are done
  and then changes once. The slot of node i in frame f is state p_i + f (1 + d_i) of the 511-state cycle.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event (edge n is a rising clock edge)
     - Response
   * - done rises after edge n of an ID or vote read
     - the seed register takes bits 0 to 16 at edge n + 1; a SYNC at edge n + 1 still loads the previous
       seed, so the hub sends SYNC at edge n + 2 or later
   * - sync high at edge n, with a seed present
     - slot = s (0x1FF for s = 0), slot_valid high and slot_err low after edge n; any hop in progress ends
   * - frame high at edge n, slot_valid high, no hop in progress
     - slot changes once, after edge n + 1 + d (d = 0 to 255); frames must come at least 257 clocks
       apart
   * - sync before any seed
     - slot_err rises; nothing else changes
   * - frame before the first SYNC, during a hop, or with sync in the same clock
     - the frame is dropped and slot_err rises; a hop in progress goes on
   * - a new ID or vote read
     - changes the seed register only; the LFSR takes it at the next SYNC
   * - rst_n low
     - seed cleared, slot_valid and slot_err low, slot 0 (a value the LFSR never holds)

slot_err stays high until the next SYNC that loads. The hub listens to every slot of every frame and
tells the nodes apart by the IDs in their packets; a node that lost a frame to a collision sends again in
a later one, where it meets that node again only if their d differ by a multiple of 7 or 73 (below).

When two nodes meet
~~~~~~~~~~~~~~~~~~~

Two nodes with different d meet when f (d_i - d_j) = p_j - p_i (mod 511), 511 = 7 x 73: once in 511
frames when d_i - d_j shares no factor with 511; 7 times in 511 frames when it is a multiple of 7; every
7th frame when it is 73, 146 or 219 and p_i = p_j (mod 73). Equal d with different s never meet; equal s
and d always do. The average loss is the same as with fixed slots, 1 - (1 - 1/511)^(n - 1) of a node's
frames among n nodes, but hopping spreads it over every node and frame instead of silencing a few nodes
for good.

The model (``dhomark/slot.py``) draws model chips' 128-bit IDs from each corner's parameters and takes
their seeds; the population bench prints the figures at every corner, and the known-answer tests
(``tests/test_slot.py``) hold the draws against the closed forms. At 26 nodes (population bench at tt,
sample 1, ``.ci/run`` on commit b9173fd; the slot draws depend on the corner only through the ones
fraction, and the other corners and samples print the same to the digits shown, but for the fixed-slot
draw, 0.4681 to 0.4692):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - 26 nodes
     - Fixed slots
     - Hopping
     - Src
   * - Systems in which two nodes share a slot for good
     - 0.4769 (Eq. 1 with 0x1FF at 2/512; 0.4688 from 1000 model chips)
     - 2.49e-3 (closed form 2.486e-3)
     - M
   * - Share of a node's frames lost
     - 4.8% on average, all of it in the colliding nodes
     - 4.74% (closed form 4.78%), spread over every node
     - M
   * - Longest run of lost frames of any node, over 511 frames
     - every frame, for the colliding nodes
     - 4 (mean 2.71 over 100 systems)
     - M
   * - Systems with a pair that meets every 7th frame
     - 
     - 4.40% (closed form 4.39%)
     - M

The seed and the 128-bit ID at each corner (population bench, ``.ci/run`` on commit b9173fd, range over
the two samples; model estimates, M). The seed's change counts the raw 17 bits, no mask, between two
power-ups in the field, with the fast and the slow noise drawn afresh at each (an upper bound) and no
supply or temperature drift. The ID's error and misidentification are those of the vote read with one
screen over the kept bits, the hub comparing among 26 nodes.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 14 13

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Seed changes between power-ups, one read
     - 0.32 to 0.35
     - 0.28 to 0.31
     - 0.37 to 0.40
     - 0.59 to 0.63
     - 0.23 to 0.25
   * - Seed changes between power-ups, vote read
     - 0.20 to 0.22
     - 0.18 to 0.19
     - 0.23 to 0.26
     - 0.41 to 0.44
     - 0.14 to 0.16
   * - One raw bit changes, vote read
     - 0.013 to 0.015
     - 0.011 to 0.013
     - 0.015 to 0.017
     - 0.030 to 0.034
     - 0.009 to 0.010
   * - 128-bit ID: uniqueness over 1000 model chips
     - 0.4999
     - 0.4999
     - 0.4999
     - 0.4999
     - 0.4999
   * - 128-bit ID: kept bits
     - 105 to 107
     - 107 to 109
     - 103 to 105
     - 106 to 108
     - 104 to 106
   * - 128-bit ID: error per vote read over the kept bits
     - 4.1e-4 to 4.5e-4
     - 1.3e-4 to 1.4e-4
     - 1.2e-3 to 1.4e-3
     - 0.36 to 0.40
     - 1.6e-8 to 1.8e-8
   * - 128-bit ID: misidentified among 26 nodes
     - 6.5e-31 at most
     - 1.6e-31 at most
     - 2.8e-30 at most
     - 3.1e-26 at most
     - 1.2e-30 at most

A seed that changes between power-ups moves the node to another path through the cycle, which is as
likely to collide as any other; the hub finds the node by its ID in whatever slot it sends. The
128-bit ID's error with one screen is high at sf, as the 64-bit ID's is ("The ID in use" gives the
repeated screen, which lowers it there; the model was not run for it at 128 bits), and the hub's
misidentification stays below 1e-25 at every corner.

.. image:: slot_collisions.png

Collisions against node count: the share of systems with a lasting collision, fixed slots (Eq. 1 with
the zero rule and on 511 equal states, and the model chips) and hopping (left, log scale), and with
hopping the share of a node's frames lost and of systems with a pair that meets every 7th frame (right);
the dotted line is 26 nodes. From the population bench's table at tt (node counts 2 to 64), written by
``make plots`` from a signoff run of the population bench at tt on the working tree of commit b9173fd.

Characteristics
---------------

Every figure below comes from one run: ``.ci/run`` in a clean clone with an empty HOME on commit
5cd6861, which runs ``signoff run`` whole on the three configurations, five corners (tt 1.8 V 27 C, ss 1.62 V
0 C, ff 1.98 V 70 C, sf 1.62 V 70 C, fs 1.98 V 0 C, passives following the process) and two fixed-seed
mismatch samples of 200 cells a corner. In the Src column, E is the extracted layout of every leaf
(Magic, capacitance only: the bit cell and the six periphery leaves) with the stated wire that no leaf
holds, and M is the Python model with its parameters from the same run at 1.8 V, 27 C of each process
corner. RTL is the
sequencer's RTL in Icarus, and flow is the stock OpenROAD flow on sky130_fd_sc_hd with the slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty. The stability and coverage figures rest on the
kit's mismatch model, which varies the threshold alone. Silicon also has current-factor mismatch, which
these runs do not hold. The sequencer's rows come from ``.ci/run`` on commit 7c95a54, which added the
vote read and the repeated screen to it, and the two vote-read rows from ``.ci/run`` on commit
bfd6357; the other rows were unchanged by those runs.

The macro holds no feedback amplifier and no self-biased block. The column amplifiers and the bit cells are
clocked latches, the output latch is a set-reset latch, the skew source has its gate on VSS, and the other
blocks are switches and inverters, so no stability or start-up figure applies.

.. list-table::
   :header-rows: 1
   :widths: 34 6 12 8 8 8 8 8 8

   * - Figure
     - Src
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Status
   * - Fraction of ones, mean of 2 samples
     - E
     - 0.42 to 0.58
     - 0.5175
     - 0.5125
     - 0.515
     - 0.5225
     - 0.5125
     - met
   * - Layout offset, cell with its drivers, worse of 2 (trip current over sigma)
     - E
     - at most 0.10
     - 0.0014
     - 0.0016
     - 0.0013
     - 0.0019
     - 0.0011
     - met
   * - Layout offset, extracted cell alone, worse of 2
     - E
     - at most 0.10
     - 0.0014
     - 0.0008
     - 0.0021
     - 0.0012
     - 0.0015
     - met
   * - Stability: share of cells that flip at a supply or temperature corner, mean of 2
     - E
     - at most 0.10
     - 0.025
     - 0.0075
     - 0.0225
     - 0.070
     - 0.0125
     - met
   * - Test-mode coverage, pooled over the five corners
     - E
     - at least 0.90
     - 1.000 (55 flips, 0 missed)
     -
     -
     -
     -
     - met
   * - Bits shifted out equal to the latched cells
     - E
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
     - met
   * - Test-mode mask of row 0 equal to the XOR of its reads
     - E
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - met
   * - Column slice alone: reads whose Q equals the cell
     - E
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - met
   * - Row slice alone: bitline signs equal to the cells, skew left and right
     - E
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - met
   * - Energy per bit, generation and readout, pJ
     - E
     - at most 10 at tt
     - 1.60
     - 1.19
     - 3.22
     - 1.29
     - 1.92
     - met at tt
   * - Vote read of row 0: cells whose shifted majority equals their latched state in each of five
       generations (project row)
     - E
     - 40
     - 40
     -
     -
     -
     -
     - met
   * - Energy per bit of the vote read, row 0's 26 cycles, pJ
     - E
     -
     - 7.70 to 8.05
     -
     -
     -
     -
     -
   * - Flagged fraction, mean of 2 (stretch)
     - E
     - at most 0.25
     - 0.1825
     - 0.1875
     - 0.195
     - 0.1825
     - 0.2075
     - met
   * - Flagged fraction, noise set to zero, mean of 2
     - M
     -
     - 0.173
     - 0.158
     - 0.188
     - 0.164
     - 0.182
     -
   * - Model less transistors, flagged fraction, mean of 2
     - M
     - within 0.06
     - -0.010
     - -0.030
     - -0.007
     - -0.018
     - -0.026
     - met
   * - Uniqueness over 1000 model chips (stretch)
     - M
     - 0.48 to 0.52
     - 0.500
     - 0.500
     - 0.500
     - 0.500
     - 0.500
     - met
   * - Branches' noise, uA rms (estimate)
     - M
     -
     - 1.02
     - 0.84
     - 1.22
     - 2.09
     - 0.74
     -
   * - Flagged fraction with noise (estimate)
     - M
     -
     - 0.173
     - 0.158
     - 0.188
     - 0.164
     - 0.182
     -
   * - Bit-error rate before masking (estimate)
     - M
     -
     - 0.017
     - 0.015
     - 0.020
     - 0.038
     - 0.011
     -
   * - Bit-error rate of the unmasked bits (estimate)
     - M
     -
     - 0.000005
     - 0.000005
     - 0.00004
     - 0.0076
     - none drawn
     -
   * - Idle current between two reads, uA
     - E
     -
     - 0.0036
     - 0.0028
     - 0.135
     - 0.013
     - 0.0041
     -
   * - Peak supply current, mA
     - E
     -
     - 10.4
     - 7.0
     - 13.5
     - 7.7
     - 13.2
     -
   * - Sequencer: failures of its self-checking testbench
     - RTL
     - 0
     - 0
     -
     -
     -
     -
     - met
   * - Sequencer: unknown output bits after reset (Icarus)
     - RTL
     - 0
     - 0
     -
     -
     -
     -
     - met
   * - Sequencer: detailed-routing violations
     - flow
     - 0
     - 0
     -
     -
     -
     -
     - met
   * - Sequencer: worst slack with a 5% derate, slow / fast Liberty, ns
     - flow
     - at least 0
     - 0.734 / 0.095
     -
     -
     -
     -
     - met

The ones fraction of any 400 cells spreads by about 0.025 (one sigma) around that of the process, so
another draw of the mismatch can land a few points away. Another seed gave 0.445 to 0.465 at tt, ss
and sf, 0.05 to 0.07 below the figures above (two to three sigma) and inside the limit of 0.42 to 0.58.

Noise figures are estimates: ngspice has no periodic noise analysis and its devices are silent in
transient, so the branches' noise is taken from .noise on the nominal cell in the generation state at
1.8 V, 27 C and integrated over the latch's decision band. At sf the estimate is twice that of the other corners (2.09 uA,
about 12% of sigma), and about 0.8% of the unmasked bits would read wrong in one read. The section "The
ID in use" splits this noise into its fast and slow parts and gives the masked ID's error with the vote
read and the repeated screen.

The test-mode coverage is pooled from few flips, so its 95% Wilson interval is given with it: 1.000 from
55 flips with none missed, interval 0.935 to 1.000.
The model, with its supply and temperature drift fitted to each run's flip fraction, gives the chance
that a run of 400 cells shows a coverage under 90% as 0 in nine of the ten runs and 0.004 in one sample at sf.

The 128-bit macro
~~~~~~~~~~~~~~~~~

dh_macro128 is read by the sequencer at 16 rows. Its deck (``benches/macro128.sp``) runs an ID read of the
decks' view of dh_macro128 (every leaf extracted, the stated wire at the new line lengths, the sequencer
in co-simulation); column_read16 reads the drawn column slice with 16 extracted cells on its bitlines.
CI runs the deck at tt (signoff requires two mismatch samples; the plan asked for one) and column_read16
at the five corners with two samples (``.ci/run`` on commit ea90d63); ``make macro128`` runs the deck at tt
and sf with two samples (commit 655686e, the same deck). Ranges are over the two samples.

.. list-table::
   :header-rows: 1
   :widths: 40 6 14 20 20

   * - Figure
     - Src
     - Limit or budget
     - tt
     - sf
   * - Bits shifted out equal to the cells
     - E
     - 128
     - 128
     - 128
   * - Energy per bit, generation and readout, pJ
     - E
     - at most 10 at tt
     - 1.679 to 1.680
     - 1.378 to 1.379
   * - Peak supply current, mA
     - E
     - at most 20
     - 10.15 to 10.16
     - 7.56
   * - t_ov at the far end of every row, ns
     - E
     - 0.3 to 0.5
     - 0.408 to 0.487
     - 0.482 to 0.590 (missed, as at 64 bits)
   * - Smallest bitline split at SAE, V
     - E
     - at least 0.2
     - 1.838 to 1.840
     - 1.652 to 1.653
   * - Largest rise of a low latch node in a read, V
     - E
     - at most 0.3
     - 0.124
     - 0.115 to 0.116

column_read16, the column slice alone with 16 cells, reads 16 of 16 at every corner and sample; its
smallest split at SAE is 1.756, 1.595, 1.917, 1.591 and 1.924 V at tt, ss, ff, sf and fs, and its
largest low-node rise 0.131, 0.108, 0.163, 0.123 and 0.142 V (E, same run). The sequencer at 16 rows
passes its self-checking bench (85,348 checks, 0 failures) and reset test (1,933 samples, 0 unknown
bits) in RTL, and the flow routes it with 553 cells in 11,614 um2 of core, no violation, setup slack
795.05 / 798.15 ns and hold slack 0.739 / 0.095 ns at the slow and fast Liberty (same run). With the slot
generator beside it (dh_logic, ``.ci/run`` on commit b9173fd) the 128-bit deck's SLOT after one SYNC equals
bits 0 to 8 of the shifted ID in both samples at tt (slot128), and the flow routes dh_logic at 16 rows with
900 cells in 20,430 um2, no violation, setup slack 794.66 / 798.00 ns and hold slack 0.716 / 0.095 ns.

Area
----

Every leaf is drawn at the array's pitch. The row slice (a trigger driver over a word-line driver)
meets one 7.3 um tiling column of the array's row-line edge, the column slice (output latch, amplifier
and precharge, from the outside in) one 13.4 um tiling row of its bitline edge, and the two skew
drivers sit on the opposite bitline edge, where nothing else abuts. ``layout/dh_macro.py`` places them
by abutment and draws the straps between them; the macro's area is signoff's area_um2 of the drawn
dh_macro, which counts the half rails and wells that reach past the leaves' frames (``.ci/run`` in a
clean clone on commit ae6b12b; the other rows' areas are unchanged since commit 5cd6861). "DRC clean"
in the table below is signoff's DRC, the kit's KLayout deck and Magic's full rules, together with
``layout/implant_enclosure.drc``, which checks the kit's implant enclosure rules psd.5a and nsd.5a that
the kit's KLayout deck lacks (0 markers in every drawn cell, ``make implants`` in ``.ci/run`` in a clean
clone on commit 8c30e73).

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Part
     - Area
     - Source
   * - Bit cell
     - 97.8 um2 (7.3 x 13.4 um pitch)
     - drawn; signoff's extent of the GDS is 106.13 um2
   * - Array, 8 x 8 with its dummy ring
     - 9838 um2 (73 x 134 um)
     - drawn, DRC and LVS clean
   * - Row slice, dh_trigdrv over dh_wldrv
     - 486 um2 (7.3 x 66.62 um), eight of them
     - drawn, each leaf DRC and LVS clean
   * - Column slice, dh_outlatch, dh_colsa and dh_blpre
     - 143 um2 (10.7 x 13.4 um), eight of them
     - drawn, each leaf DRC and LVS clean
   * - Skew driver, dh_skewdrv
     - 52.9 um2 (7.9 x 6.7 um), two of them
     - drawn, DRC and LVS clean
   * - Macro, dh_macro: array, slices, skew drivers and straps
     - 18,447 um2 (91.6 x 201.39 um)
     - drawn; DRC, LVS and LEF clean; the plan's budget is 0.025 mm2
   * - Sequencer
     - 10,463 um2 core, 512 cells (``.ci/run`` on commit 7c95a54, with the vote read and repeated screen)
     - stock OpenROAD flow on sky130_fd_sc_hd, routed; a block of its own beside the macro
   * - Array at 16 rows, dh_array128 with its dummy ring
     - 17,709 um2 (131.4 x 134 um at the pitch)
     - drawn, DRC and LVS clean (``.ci/run`` on commit ea90d63)
   * - Macro at 16 rows, dh_macro128
     - 30,208 um2 (150 x 201.39 um)
     - drawn; DRC, LVS, extraction and LEF clean (same run); the plan's budget is 0.032 mm2
   * - Sequencer at 16 rows
     - 11,614 um2 core, 553 cells (same run)
     - stock OpenROAD flow, routed
   * - Logic, dh_logic (sequencer and slot generator), 8 rows
     - 18,831 um2 core, 794 cells (``.ci/run`` on commit b9173fd)
     - stock OpenROAD flow, routed; the core is sized from the synthesised area at 40% utilisation
   * - Logic, dh_logic, 16 rows
     - 20,430 um2 core, 900 cells (same run)
     - stock OpenROAD flow, routed

Plots
-----

The PNGs in this folder are generated by ``make plots``: the curves by ``doc/plots.py`` from
``.ci/run`` on commit bfd6357 (whose figures of the specification's rows equal those above), and the layouts by ``layout/plot_layout.py`` from the GDS (the slices first placed by
``layout/slices.py``).

.. image:: population.png

Fraction of ones, share of cells that flip at a supply and temperature corner, and flagged fraction
at each corner (left), and the flips with the ones the test mode missed (right), over 400 cells.

.. image:: flagged_skew.png

Flagged fraction against the skew trip shift over sigma: the model with its noise set to zero and the
transistor samples of each corner.

.. image:: energy.png

Energy per bit and idle current at each corner.

.. image:: id_in_use.png

The masked ID's error per read (left, the worse of two samples, log scale; the dotted line is the goal
of 1e-3, and the bar at fs with the repeated screen, about 5e-15, is at the model's floor) with one read and with the vote read,
after the single or the repeated screen, and the two screens' flagged fractions (right; the dotted line
is 25%). Model estimates, see "The ID in use".

.. image:: dh_bitcell_layout.png

The bit cell's layout (devices, local interconnect, metal1 and metal2, and the capacitors' top plates
outlined; the metal4 ground plane is hidden).

.. image:: dh_macro_layout.png

The whole macro (scale bar 20 um): the array with its dummy ring, the column slices on its left edge,
the row slices under it, the two skew drivers on the right edge of the lowest core row, and the straps
to the bottom edge; the metal4 ground plane is hidden.

.. image:: dh_macro128_layout.png

dh_macro128 at the same scale: 16 row slices under the array, the same eight column slices, and the two
skew drivers on lines twice as long.

.. image:: dh_column_slice.png

The column slice, from the left: output latch, column amplifier with its input pair and latch
mirrored about the slice's axis, and precharge. The array abuts on the right.

.. image:: dh_row_slice.png

The row slice turned a quarter clockwise, so that the array would abut on the right: the word-line
driver, then the trigger driver with its TRIGN and TRIGP chains side by side and its three res_high_po
sections laid side by side in one direction.
