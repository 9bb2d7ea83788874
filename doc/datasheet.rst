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

Summary
-------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Condition
   * - Identity bits
     - 64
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
     - 69 clock cycles
     - from the start edge to done
   * - Mask read (test mode)
     - 119 clock cycles
     -
   * - Energy per bit, generation and readout
     - 1.60 pJ (limit 10)
     - tt, 1.8 V, 27 C, sequencer excluded
   * - Idle current of the macro
     - 0.135 uA
     - ff, 1.98 V, 70 C
   * - Area
     - 0.0184 mm2 drawn macro (91.6 x 201.39 um), and the sequencer's 6026 um2 core beside it
     - see Area

Pins
----

The macro is dh_macro (array, drivers, columns) with dh_sequencer in front of it. The pins that a
system sees are the sequencer's and the supply.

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

Timing
------

Edge 0 is the rising clock edge that accepts start, and cycle n is the clock period after edge n.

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
   * - 69
     - sdo_valid and busy fall, done rises

Bit i of row r and column c is on sdo in cycle 8r + 5 + c. The 64 bits form one unbroken stream from
cycle 5 to cycle 68.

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
   * - 119
     - sdo_valid and busy fall, done rises

Bit i of the mask is on sdo in cycle 14r + 13 + c. A skew enable changes only with every TRIG low in
the cycle before and after, and the two enables are never high together.

Mask procedure
--------------

The test mode is run once per chip on the production tester, at the conditions where the skew was
sized, and its mask is stored with the chip.

1. Power the chip at 1.8 V and hold it at 27 C (the skew is sized at 1.8 V, 27 C, and the flagged
   fraction and coverage below are measured there).
2. Assert rst_n, release it, and start a mask read (test high with start). Shift out the 64 mask bits.
3. Repeat the mask read twice more and take the OR of the three masks. The noise estimate below makes a
   cell near the skew's edge flag in one read and not in the next; the OR keeps it masked.
4. Start an ID read (test low) and check that the unmasked bits are equal in two reads.
5. Store the 64-bit mask in the node's non-volatile memory. The mask reveals which bits are weak, not
   their values, so it may be stored in the clear.

In the field the node reads the ID with test low at any supply and temperature of the range and keeps
only the bits whose mask bit is 0. With about 17 to 21% of the cells flagged, about 51 to 53 bits remain.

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
these runs do not hold.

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
     - 0.772 / 0.094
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
about 12% of sigma), and about 0.8% of the unmasked bits would read wrong in one read. A system that
must match the ID exactly should read it more than once and take each bit's majority, or compare the
ID with a small Hamming-distance tolerance.

The test-mode coverage is pooled from few flips, so its 95% Wilson interval is given with it: 1.000 from
55 flips with none missed, interval 0.935 to 1.000.
The model, with its supply and temperature drift fitted to each run's flip fraction, gives the chance
that a run of 400 cells shows a coverage under 90% as 0 in nine of the ten runs and 0.004 in one sample at sf.

Area
----

Every leaf is drawn at the array's pitch. The row slice (a trigger driver over a word-line driver)
meets one 7.3 um tiling column of the array's row-line edge, the column slice (output latch, amplifier
and precharge, from the outside in) one 13.4 um tiling row of its bitline edge, and the two skew
drivers sit on the opposite bitline edge, where nothing else abuts. ``layout/dh_macro.py`` places them
by abutment and draws the straps between them; the macro's area is signoff's area_um2 of the drawn
dh_macro, which counts the half rails and wells that reach past the leaves' frames (``.ci/run`` in a
clean clone on commit ae6b12b; the other rows' areas are unchanged since commit 5cd6861).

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
     - 6026 um2 core, 302 cells
     - stock OpenROAD flow on sky130_fd_sc_hd, routed; a block of its own beside the macro

Plots
-----

The PNGs in this folder are generated by ``make plots``: the curves by ``doc/plots.py`` from the run
above, and the layouts by ``layout/plot_layout.py`` from the GDS (the slices first placed by
``layout/slices.py``).

.. image:: population.png

Fraction of ones, share of cells that flip at a supply and temperature corner, and flagged fraction
at each corner (left), and the flips with the ones the test mode missed (right), over 400 cells.

.. image:: flagged_skew.png

Flagged fraction against the skew trip shift over sigma: the model with its noise set to zero and the
transistor samples of each corner.

.. image:: energy.png

Energy per bit and idle current at each corner.

.. image:: dh_bitcell_layout.png

The bit cell's layout (devices, local interconnect, metal1 and metal2, and the capacitors' top plates
outlined; the metal4 ground plane is hidden).

.. image:: dh_macro_layout.png

The whole macro (scale bar 20 um): the array with its dummy ring, the column slices on its left edge,
the row slices under it, the two skew drivers on the right edge of the lowest core row, and the straps
to the bottom edge; the metal4 ground plane is hidden.

.. image:: dh_column_slice.png

The column slice, from the left: output latch, column amplifier with its input pair and latch
mirrored about the slice's axis, and precharge. The array abuts on the right.

.. image:: dh_row_slice.png

The row slice turned a quarter clockwise, so that the array would abut on the right: the word-line
driver, then the trigger driver with its TRIGN and TRIGP chains side by side and its three res_high_po
sections laid side by side in one direction.
