# Logic testbenches

`benches/logic.py` compiles three Icarus tests with `iverilog -g2012` at 8 and at 16 rows (`-P
TOP.ROWS=16`), each with the whole RTL (`dh_sequencer`, `dh_slotgen`, `dh_logic`): the sequencer's
self-checking bench, the slot generator's self-checking bench and the reset test. It runs the six
with vvp and prints `failures` and `reset_unknowns`, beside `checks` and `reset_samples` to show that
the tests ran. `checks` and `failures` are the sums of the two self-checking benches, and every
figure is the sum over both builds, so a failure in either counts; the same four figures follow for
each build with the suffix `_rows8` or `_rows16`. A line after each test gives its own figures
(`slot test at 16 rows: checks 82914, failures 0`). The bench exits non-zero on a compile error, a vvp
error or time-out, a missing or garbled summary line, a count of FAIL lines that disagrees with the
summary, or a log whose array model does not hold 8 x ROWS cells. Logs and vvp files go to
`$SIGNOFF_DIR`, or `build/logic` outside signoff, named after the test and the build
(`dh_sequencer_tb_rows16.log`, `dh_logic_tb_rows8.log`).

Every test places the sequencer beside `dh_array_model`, a behavioural model of the array, the
column amplifiers and the output latches. Each row latches its cells when its trig rises, taking the
normal, left or right bit from the skew enables of that moment, and loses them when trig falls. A
rising sae drives q with the row whose word line is high. With no row, two rows, a row that is not
generated or blpre_n low, q goes unknown.

## Array file

At 8 rows the model reads `tests/cases/logic_array.mem`, which the Python model writes. `--cells
PATH` picks another file, passed to vvp as `+cells=PATH`. For the vote modes the bench loads a
second file, `tests/cases/logic_noisy.mem`, written by `python3 -m dhomark.cases` (`--noisy PATH`,
passed as `+noisy=PATH`; without it the bench stops with `$fatal`). At 16 rows the files are
`tests/cases/logic_array128.mem` and `tests/cases/logic_noisy128.mem` (`--cells128`, `--noisy128`),
written by the same two generators with `--rows 16`. The command that wrote a file is on its
second line. A file holds `//` comment lines and 8 x ROWS data lines, line i for cell i = 8 x row +
column. A steady cell is three binary digits `NLR`:

| Bit | Value |
|---|---|
| N | the cell's bit in a normal read |
| L | the bit with the skew left |
| R | the bit with the skew right |

L and R differ in a marginal cell. A noisy cell is three groups of five binary digits, `NNNNN
LLLLL RRRRR`, the bits of five successive generations with no skew, with the skew left and with
the skew right. The model counts each row's generations in each skew state, and generation g of a
row in a state takes the state's digit g (modulo 5); the bench rewinds the counts at each accepted
start, so an ID or a mask read sees the first digit of each group. A missing file, a malformed line,
or more or fewer than 8 x ROWS data lines stops the model with `$fatal`.

`dhomark.cases` draws 20,000 cells from the bit model at tt with noise of 2.1 uA rms (the figure at
sf of the architecture's "Step 5: the ID in use"), reads each five times in each skew state with a
fixed seed, and picks eight cells a row: one whose last normal read loses the vote, one whose first
does, one other noisy cell, one whose last pair reads alike but an earlier pair differs, one the same
with the first pair, one other cell whose pairs disagree, and two drawn at random. Of the 64, 48
read differently between generations, and of the 128 cells of the 16-row file 96. The first eight
rows of the two files are the same cells. The steady file of 16 rows is drawn with seed 2, since the
draw of seed 1 has no marginal cell in row 15.

## Self-checking testbench

`dh_sequencer_tb` compares every output at the middle of every cycle with a reference built from
the cycle tables in the sequencer's documentation, so bit order, bit values (N in the ID read,
L XOR R in the mask read, the majority of five reads in the vote read, the OR of five XORs in the
repeated screen), sdo_valid, busy and done are all checked cycle by cycle. In the vote modes the
bench counts each cell's reads itself from q after every rising sae, and takes the expected bit from
its own count; at the end of each whole read it checks for every cell that it counted five reads (ten
in the screen) and that its result equals the one computed from the cell file. It also prints the
edge at which busy fell in each whole read, which gives the cycle counts of the sequencer's
documentation. Monitors check the control rules at every change of a macro control:

- the skew enables change only with every trig low before and after the change, and are never both high
- at most one trig is high, and wl_en[r] is high only while trig[r] is
- sae is high only with blpre_n high, and rises only after blpre_n has risen, with one word line high
- each row is generated once without skew in the ID read, twice in the mask read, first with
  the skew left and then right, five times without skew in the vote read, and as five such
  left-right pairs in the repeated screen

The sequence is an ID read and a mask read, each again with starts of the other mode while busy
(the last start in the read's last busy cycle), resets in the middle of reads (in row ROWS - 5 of
each mode, row 3 at 8 rows and row 11 at 16, where the row counter's top bit is set, and while the
last row shifts out) each followed by a read, two pairs of reads back to back (ID then mask, mask
then ID) started as soon as busy falls, an ID and a mask read of a second pattern with one to three
marginal cells in every row, and on the noisy cells: a vote read and a repeated screen, a vote read
with starts of the other modes while busy, a reset in row ROWS - 5 of each of the two, and five
reads back to back: a repeated screen, an ID read, a vote read, a mask read and a repeated screen.
At 8 rows the test is the same as before ROWS was added, with the same 40,964 checks.

## Slot generator testbench

`dh_logic_tb` runs two nodes on one clock, each a `dh_logic` beside its own array model, with one
SYNC and one FRAME line shared between them as a hub's broadcast would be, and a start for each.
Both models load the same cell file; the bench then sets cells 0 to 16 of each (`set_cell`, steady
cells) to the seed that a case needs, so the seed always comes through a real read of the sequencer.

The bench computes the polynomial's sequence on its own, apart from the RTL's shift register: the
bits of x^9 + x^5 + 1 obey b(k) = b(k - 5) ^ b(k - 9), and the state after k steps holds b(k) to
b(k + 8), b(k) in its MSB. It first shows from 001, 1FF, 0B5 and 100 that this sequence returns after
511 steps and meets all 511 non-zero states on the way.

A reference of the generator follows its documentation edge by edge: it collects bits 0 to 16 of
each read from sdo itself (mid-cycle, in the first 17 cycles with sdo_valid high), takes them as the
seed at the read's done unless the read began with test high, loads state 0 of its own sequence from
s (0x1FF for s = 0) at a SYNC with a seed, and after FRAME f shows state f (1 + d), 1 + d edges
after the edge that saw the FRAME; SLOT_ERR and dropped FRAMEs follow the rules of the generator's
documentation. In the middle of every cycle the bench compares each node's SLOT, SLOT_VALID and
SLOT_ERR with the reference (one check), and its seed register, read through the hierarchy, with the
reference's seed (one check). The cases, each with its own checks and FAIL lines beside that:

- Bad input before any seed: reset clears everything; SYNC before any seed raises SLOT_ERR and
  changes nothing else; reset clears SLOT_ERR; FRAME before any seed does the same as SYNC.
- Capture: an ID read seeds both nodes with known bits (the bench's 17 bits equal the array's, and
  the seed equals them); FRAME before SYNC with a seed raises SLOT_ERR and changes nothing; SYNC
  loads s, raises SLOT_VALID and clears SLOT_ERR; a mask read and a repeated screen, whose bits 0 to
  16 differ from the seed (cells marked in the mask read), leave the seed and SLOT unchanged; a vote
  read on the noisy cells seeds from the majority of five reads (three of node 0's 17 bits differ
  from its first read), and the next SYNC loads it.
- Period: with d = 0 at both nodes (s = 0B5 and 100), 511 FRAMEs take each node through all 511
  non-zero states and back to s. Each hop there is one step, so these FRAMEs come 8 clocks apart; all
  other FRAMEs come 257 clocks apart, the least the generator allows.
- Zero rule: s = 0 loads 1FF, and the node walks in step with a node whose s is 1FF.
- Hop count: d = 0 and 255, then 1 and 128, three FRAMEs each. For every FRAME the bench counts the
  changes of SLOT over the whole gap: exactly one, 1 + d clocks after the FRAME, to state f (1 + d)
  of the sequence. Every later hop in the test is checked the same way.
- FRAME while stepping (d = 255): FRAMEs 100 and 256 clocks after a taken FRAME (the second at the
  last step's edge) raise SLOT_ERR and are dropped, the hop lands once at 256 clocks; the FRAME 257
  clocks after is taken; the next SYNC clears SLOT_ERR. SYNC 50 clocks into a hop abandons it (SLOT
  shows s and holds for a whole gap). A SYNC and a FRAME in one clock load s, raise SLOT_ERR and take
  no steps; the next SYNC clears SLOT_ERR.
- S1, reads that end in different frames: after a reset, node 0 makes an ID read in one frame and
  node 1 a vote read three frames later; no FRAME moves either before the SYNC; after one SYNC both
  follow their own seed's sequence in step over twelve hops.
- S1 with a new read while hopping: node 0 reads new cells in one frame and node 1 three frames later
  while both hop; SLOT follows the old seeds (checked against the bench's sequence after 18 frames),
  the seed registers hold the new bits, and after one SYNC both follow the new seeds in step over
  twelve frames, each checked against the sequence as state f (1 + d).
- Reset while stepping with SLOT_ERR high clears the seed, SLOT_VALID, SLOT_ERR and SLOT, no step
  follows, and a SYNC after it raises SLOT_ERR (no seed).

The fault `tests/faults/slot_tap.patch` moves the LFSR's tap from x^5 to x^4 (state[3] in place of
state[4]). That polynomial is primitive too, so the period check on the RTL still passes; every hop
after the first step lands on another state, and the bench counts failures in the per-cycle
comparison, the hop counts and the S1 checks at both row counts.

## Reset test

`dh_sequencer_reset_tb` places `dh_logic`, the sequencer and the slot generator, beside the array
model, and gives no signal an initial value. It first requires all 2 x ROWS + 19 output bits (35 or
51: the sequencer's 2 x ROWS + 8, then SLOT, SLOT_VALID and SLOT_ERR) to be unknown, which fails on
any register with an initial value. It then asserts rst_n with the clock still unknown, runs the clock
with rst_n low and start, test, vote, SYNC and FRAME unknown, releases rst_n, sends a SYNC before any
seed and a FRAME before any SYNC, and runs an ID read (cells 9 to 16 set to ones, so d = 255), a SYNC
and a FRAME whose 256 steps it samples, a mask read, a vote read, a repeated screen and a reset in the
middle of a repeated screen, during a FRAME's steps. `reset_unknowns` is the number of unknown output
bits over all the samples taken from the first assertion of rst_n on.
