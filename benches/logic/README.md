# Sequencer testbenches

`benches/logic.py` compiles two Icarus tests of `dh_sequencer` with `iverilog -g2012`, runs them with
vvp and prints `failures` and `reset_unknowns`, beside `checks` and `reset_samples` to show that the
tests ran. It exits non-zero on a compile error, a vvp error or time-out, a missing or garbled
summary line, or a count of FAIL lines that disagrees with the summary. Logs and vvp files go to
`$SIGNOFF_DIR`, or `build/logic` outside signoff.

Both tests place the sequencer beside `dh_array_model`, a behavioural model of the array, the
column amplifiers and the output latches. Each row latches its cells when its trig rises, taking the
normal, left or right bit from the skew enables of that moment, and loses them when trig falls. A
rising sae drives q with the row whose word line is high. With no row, two rows, a row that is not
generated or blpre_n low, q goes unknown.

## Array file

The model reads `tests/cases/logic_array.mem`, which the Python model writes. `--cells PATH` picks
another file, passed to vvp as `+cells=PATH`. The file
holds `//` comment lines and 64 data lines of three binary digits `NLR`, line i for cell
i = 8 x row + column:

| Bit | Value |
|---|---|
| N | the cell's bit in a normal read |
| L | the bit with the skew left |
| R | the bit with the skew right |

L and R differ in a marginal cell. A missing file, a malformed line, or more or fewer than 64 data
lines stops the model with `$fatal`.

## Self-checking testbench

`dh_sequencer_tb` compares every output at the middle of every cycle with a reference built from
the cycle tables in the sequencer's documentation, so bit order, bit values (N in the ID read,
L XOR R in the mask read), sdo_valid, busy and done are all checked cycle by cycle. Monitors check
the control rules at every change of a macro control:

- the skew enables change only with every trig low before and after the change, and are never both high
- at most one trig is high, and wl_en[r] is high only while trig[r] is
- sae is high only with blpre_n high, and rises only after blpre_n has risen, with one word line high
- each row is generated once without skew in the ID read, and twice in the mask read, first with
  the skew left and then right

The sequence is an ID read and a mask read, each again with starts of the other mode while busy,
resets in the middle of reads (row 3 of each mode, and while the last row shifts out) each followed
by a read, two pairs of reads back to back (ID then mask, mask then ID) started as soon as busy falls,
and an ID and a mask read of a second pattern with one to three marginal cells in every row.

## Reset test

`dh_sequencer_reset_tb` gives no signal an initial value. It first requires all 24 output bits to
be unknown, which fails on any register with an initial value. It then asserts rst_n with the clock
still unknown, runs the clock with rst_n low and start and test unknown, releases rst_n and runs an
ID read, a mask read and a reset in the middle of a mask read. `reset_unknowns` is the number of
unknown output bits over all the samples taken from the first assertion of rst_n on.
