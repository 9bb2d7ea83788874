# Logic

Three modules, one a file:

| Module | File | Holds |
|---|---|---|
| dh_sequencer | dh_sequencer.sv | the readout sequencer, described first below |
| dh_slotgen | dh_slotgen.sv | the time-slot generator, a hopping PRBS9 seeded by the ID |
| dh_logic | dh_logic.sv | the two side by side; the top of the flow |

# Sequencer

`dh_sequencer` runs the Dhomark macro from the 1 MHz bench clock, one step per clock cycle. It
generates the rows one at a time, reads each row through the column sense amplifiers and shifts the
bits out on `sdo`. Four modes are set by `test` and `vote` at the start: the ID read, the mask
read, the vote read and the repeated screen. Bit i = 8 x row + column leaves first for i = 0, so row 0 goes out column 0
first. The captured row sits in its own shift register, and shifting one row overlaps the generation
of the next.

The parameter ROWS sets the number of rows: 8 for dh_macro (64 bits, the default) and 16 for
dh_macro128 (128 bits). Every row still holds eight cells, so only the row lines, the row counter
and the last-row test follow ROWS, and the sequence of each row is the same in both builds. The
build of 8 rows is equivalent to the design before ROWS was added (Yosys `equiv_induct` on the two,
with the asynchronous resets made synchronous).

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz bench clock |
| rst_n | in | asynchronous reset, active low |
| start | in | starts one read when high at a rising edge while busy is low |
| test | in | sampled with start: 0 for the ID, 1 for the mask read |
| vote | in | sampled with start: 1 reads each row N = 5 times, for the vote read (test low) or the repeated screen (test high) |
| q[7:0] | in | column output latches, q[c] is column c |
| trig[ROWS-1:0] | out | row generation trigger, low for precharge |
| skl_en, skr_en | out | skew left and skew right enables |
| wl_en[ROWS-1:0] | out | row word lines |
| blpre_n | out | bitline precharge, active low |
| sae | out | column sense-amplifier enable |
| sdo | out | serial data |
| sdo_valid | out | high in every cycle that carries a bit on sdo |
| busy | out | high from the start edge until the last bit has left |
| done | out | rises as busy falls and is held until the next accepted start |

After reset every output is low except blpre_n, which is high. A start while busy is ignored.

## Registers

| Register | Bits | Holds |
|---|---|---|
| running | 1 | rows are still being generated |
| test_mode | 1 | test as sampled with start |
| vote_mode | 1 | vote as sampled with start |
| row | $clog2(ROWS): 3 or 4 | row being generated |
| step | 4 | step within the row (or within one of its N reads in the vote modes): 0 to 7 for the ID, 0 to 13 for the mask and the screen, 0 to 4 for the vote read |
| rep | 3 | read of the row in the vote modes, 0 to N - 1; 0 in the ID and mask reads |
| read_left | 8 | last skew-left read of the row in test mode |
| counts | 8 x 3 | per column: ones among the row's reads so far (vote read), or pairs whose left and right reads differed (screen) |
| shifter | 8 | row on its way out, sdo is bit 0 |
| shifts_left | 3 | shifts still to come for the row in the shifter |
| sdo_valid, busy, done | 1 each | output flags |

Every output comes straight from a flip-flop. The design holds 79 flip-flops at 8 rows and 96 at
16 rows, and no latch (Yosys `synth`). N is a localparam; the counters and `rep` are $clog2(N) bits wide, since a counter holds at
most N - 1 before the last read of the row is added.

## ID read

Edge 0 is the rising edge that accepts start, and cycle n is the clock period after edge n. Row r
takes edges 8r + 1 to 8r + 8, for r from 0 to ROWS - 1. The last edge of each table is given for
8 rows, with 16 rows in parentheses.

| Edge | Change |
|---|---|
| 0 | busy rises, done falls |
| 8r + 1 | trig[r] rises |
| 8r + 2 | blpre_n falls |
| 8r + 3 | blpre_n rises, wl_en[r] rises |
| 8r + 4 | sae rises |
| 8r + 5 | sae, wl_en[r] and trig[r] fall, q is loaded into the shifter |
| 69 (133) | sdo_valid and busy fall, done rises |

Bit i of row r and column c is on sdo in cycle 8r + 5 + c. The bits form one unbroken stream
from cycle 5 to cycle 68 (132). The read takes 69 cycles against the 64-bit macro's limit of 100,
and 133 at 16 rows. Every trig is low for four cycles between two rows, and both skew enables stay low.

## Mask read

With test high at the start edge each row is generated twice, first with the skew left and then
with the skew right, and the XOR of the two reads is shifted out. A 1 marks a cell that the tester
masks. Row r takes edges 14r + 1 to 14r + 14.

| Edge | Change |
|---|---|
| 14r + 1 | skl_en rises |
| 14r + 2 | trig[r] rises |
| 14r + 3 | blpre_n falls |
| 14r + 4 | blpre_n rises, wl_en[r] rises |
| 14r + 5 | sae rises |
| 14r + 6 | sae, wl_en[r] and trig[r] fall, q is kept as the left read |
| 14r + 7 | skl_en falls |
| 14r + 8 | skr_en rises |
| 14r + 9 to 14r + 12 | second generation and read, as at 14r + 2 to 14r + 5 |
| 14r + 13 | sae, wl_en[r] and trig[r] fall, the left read XOR q is loaded into the shifter |
| 14r + 14 | skr_en falls |
| 119 (231) | sdo_valid and busy fall, done rises |

Bit i is on sdo in cycle 14r + 13 + c. A skew enable changes only at an edge with every trig low in
the cycle before and the cycle after, and one enable falls a full cycle before the other rises. The
mask read takes 119 cycles. It is longer than an ID read because each row needs two generations and
four skew changes, each with trig low on both sides. At 16 rows it takes 231 cycles.

## Vote read

With vote high and test low at the start edge each row is generated N = 5 times back to back, each
generation as steps 1 to 5 of the ID read (trigger, precharge, word line, sense, capture). At each of
the first N - 1 captures every column's counter adds its q. At the last capture the shifter takes
each column's majority, counter + q >= 3, and the counters clear. Row r, generation g (0 to 4)
takes edges 25r + 5g + 1 to 25r + 5g + 5.

| Edge | Change |
|---|---|
| 0 | busy rises, done falls |
| 25r + 5g + 1 | trig[r] rises |
| 25r + 5g + 2 | blpre_n falls |
| 25r + 5g + 3 | blpre_n rises, wl_en[r] rises |
| 25r + 5g + 4 | sae rises |
| 25r + 5g + 5 | sae, wl_en[r] and trig[r] fall; q is counted, or for g = 4 the majority is loaded into the shifter |
| 208 (408) | sdo_valid and busy fall, done rises |

trig is low for one cycle between two generations, which precharges the row's cells before the
next one. Bit i of row r and column c is on sdo in cycle 25r + 25 + c, and the vote read takes 208
cycles, or 408 at 16 rows. Both skew enables stay low.

## Repeated screen

With vote and test high at the start edge each row is generated as N = 5 pairs, each pair the 14
steps of the mask read (skew left, generation, read; skew right, generation, read). Each pair's
left read is kept in read_left; at each of the first N - 1 right-hand captures every column's
counter adds its left read XOR q. At the last one the shifter takes each column's OR of the N XORs
(counter above 0, or the last XOR) and the counters clear. Pair k (0 to 4) of row r takes edges
70r + 14k + 1 to 70r + 14k + 14, with the changes of the mask read's table at 70r + 14k + 1 to
70r + 14k + 14 in place of 14r + 1 to 14r + 14; the shifter is loaded at 70r + 69 and busy falls
and done rises at 567 (1127).

Bit i is on sdo in cycle 70r + 69 + c, and the repeated screen takes 567 cycles, or 1127 at 16
rows. A cell is masked if
any of its N pairs read differently with the skew left and right.

## Cycle counts

Start edge to done, as the logic bench measures them (`benches/logic.py`, the edge at which busy
falls in every whole read of each build). They equal 8 x ROWS + 5, 14 x ROWS + 7, 25 x ROWS + 8
and 70 x ROWS + 7.

| Mode | test | vote | Generations a row | 8 rows | 16 rows |
|---|---|---|---|---|---|
| ID read | 0 | 0 | 1 | 69 | 133 |
| Mask read | 1 | 0 | 2 | 119 | 231 |
| Vote read | 0 | 1 | 5 | 208 | 408 |
| Repeated screen | 1 | 1 | 10 | 567 | 1127 |

# Slot generator

`dh_slotgen` gives the node its TDMA time slot, after the architecture's "Step 6: 128 bits and the
time slot". It takes bits 0 to 16 of each ID read as the sequencer shifts them out, keeps them as a
seed, and on the radio's SYNC and FRAME pulses runs a PRBS9 (x^9 + x^5 + 1) that hops 1 + d states
a frame. It has no ROWS parameter: bits 0 to 16 exist in both builds, so the seed is the same at 8
and 16 rows.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz bench clock |
| rst_n | in | asynchronous reset, active low |
| start, test | in | the tester's, as the sequencer takes them: a read is accepted when start is high and busy low at a rising edge, and test is sampled there |
| busy, sdo, sdo_valid, done | in | the sequencer's outputs |
| sync | in | one-clock pulse from the radio: load the LFSR from the seed |
| frame | in | one-clock pulse from the radio: hop to the next slot |
| slot[8:0] | out | the slot, a state of the PRBS9 cycle |
| slot_valid | out | high from the first SYNC that found a seed until reset |
| slot_err | out | high after a SYNC, FRAME or both that broke the rules below, until the next good SYNC |

After reset every output is low, slot included; 0 is a value the LFSR never holds, so a slot of 0
with slot_valid low is the reset state.

## Seed

- Capture. The edge that accepts a read clears a bit count, and each later edge with sdo_valid high
  shifts sdo into a 17-bit register until 17 bits are in, so that bit 0 of the stream ends in bit 0.
- Seed register. The first edge that sees done high after the read copies them: s = bits 0 to 8
  (bit 0 is s[0]) and d = bits 9 to 16 (bit 9 is d[0]), and the seed is marked present. A read
  accepted with test high (the mask read or the repeated screen) leaves the seed as it was; the ID
  read and the vote read both seed, whatever vote was.
- A new read changes the seed register only. SLOT, the LFSR and the step register keep running on
  the seed of the last SYNC until the next one. A SYNC at the very edge where the seed register
  changes (the first with done high) still loads the previous seed, so the radio's SYNC should come
  at least two edges after done rises; the hub broadcasts it once every node has read its ID.

## LFSR

Fibonacci form, shifting toward the MSB: `state <= {state[7:0], state[8] ^ state[4]}`, taps 9 and 5
of x^9 + x^5 + 1 at state[8] and state[4]. The new bits a(n) obey a(n) = a(n - 5) ^ a(n - 9), and
the state runs through all 511 non-zero values before it repeats (the logic bench shows the period).
The zero state is a fixed point, so s = 0x000 loads 0x1FF, which is therefore twice as likely a start
as any other.

## SYNC and FRAME

Edge F is the rising edge that sees a FRAME, and d is the step register's value (d of the last SYNC).

| Input at an edge | Condition | Change at that edge |
|---|---|---|
| SYNC | seed present | LFSR and slot take s (0x1FF for s = 0), the step register takes d, slot_valid rises, slot_err clears, steps in progress stop |
| SYNC | no seed | slot_err rises, nothing else |
| SYNC and FRAME | seed present | as SYNC, but slot_err rises: the FRAME is dropped and no steps follow |
| FRAME | slot_valid high, not stepping | steps_left takes 1 + d |
| FRAME | slot_valid low (no SYNC yet) | slot_err rises, FRAME dropped |
| FRAME | stepping (edges F + 1 to F + 1 + d of an earlier FRAME) | slot_err rises, FRAME dropped, the steps in progress go on |

The LFSR steps once at each of edges F + 1 to F + 1 + d, and slot takes the new state at edge
F + 1 + d, so slot changes once, 1 + d clocks after the FRAME, and holds in between. After frame f
since the SYNC, slot shows state p + f (1 + d) of the cycle, where p is the loaded state. The next
FRAME is taken from edge F + 2 + d on; with d up to 255, FRAMEs must come at least 257 clocks apart.
All nodes load on the same SYNC, so their slots differ by their seeds alone and they hop in step.

## Registers

| Register | Bits | Holds |
|---|---|---|
| captured | 17 | bits 0 to 16 of the read in progress |
| bits_in | 5 | bits captured so far, 0 to 17 |
| seed_due | 1 | the read in progress will seed at its done (test was low at its start) |
| seed_s, seed_d | 9, 8 | the seed register |
| seeded | 1 | a seed is present |
| state | 9 | the LFSR |
| step_d | 8 | d of the last SYNC |
| steps_left | 9 | steps still to take for the FRAME in progress, 0 to 256 |
| slot, slot_valid, slot_err | 9, 1, 1 | outputs |

Every output comes straight from a flip-flop. The generator holds 78 flip-flops and no latch (Yosys
`synth`).

# Node logic

`dh_logic #(ROWS)` instantiates `dh_sequencer #(ROWS)` and `dh_slotgen` side by side. Its ports are
the sequencer's (same names, same behaviour) and sync, frame, slot[8:0], slot_valid and slot_err.
The generator takes start and test from the tester inputs and busy, sdo, sdo_valid and done from the
sequencer. dh_logic holds 157 flip-flops at 8 rows and 174 at 16 rows, and no latch (Yosys `synth`).
It is the top of the flow (`flow/`), where sync and frame are timed as inputs from the radio on the
bench clock and the slot outputs as outputs to it, with the tester's budgets.
