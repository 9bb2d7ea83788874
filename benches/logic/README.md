# Sequencer testbenches

`benches/logic.py` compiles two Icarus tests of `dh_sequencer` with `iverilog -g2012` at 8 and at 16
rows (`-P TOP.ROWS=16`), runs the four with vvp and prints `failures` and `reset_unknowns`, beside
`checks` and `reset_samples` to show that the tests ran. Each figure is the sum over both builds, so
a failure in either counts, and the same four figures follow for each build with the suffix
`_rows8` or `_rows16`. The bench exits non-zero on a compile error, a vvp error or time-out, a
missing or garbled summary line, a count of FAIL lines that disagrees with the summary, or a log
whose array model does not hold 8 x ROWS cells. Logs and vvp files go to `$SIGNOFF_DIR`, or
`build/logic` outside signoff, named after the test and the build (`dh_sequencer_tb_rows16.log`).

Both tests place the sequencer beside `dh_array_model`, a behavioural model of the array, the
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

## Reset test

`dh_sequencer_reset_tb` gives no signal an initial value. It first requires all 2 x ROWS + 8 output
bits (24 or 40) to be unknown, which fails on any register with an initial value. It then asserts
rst_n with the clock still unknown, runs the clock with rst_n low and start, test and vote unknown,
releases rst_n and runs an ID read, a mask read, a vote read, a repeated screen and a reset in the
middle of a repeated screen. `reset_unknowns` is the number of unknown output bits over all the
samples taken from the first assertion of rst_n on.
