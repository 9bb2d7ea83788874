# Sequencer

`dh_sequencer` runs the Dhomark macro from the 1 MHz bench clock, one step per clock cycle. It
generates the rows one at a time, reads each row through the column sense amplifiers and shifts the
64 bits out on `sdo`. Bit i = 8 x row + column leaves first for i = 0, so row 0 goes out column 0
first. The captured row sits in its own shift register, and shifting one row overlaps the generation
of the next.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz bench clock |
| rst_n | in | asynchronous reset, active low |
| start | in | starts one read when high at a rising edge while busy is low |
| test | in | sampled with start: 0 for the ID, 1 for the mask read |
| q[7:0] | in | column output latches, q[c] is column c |
| trig[7:0] | out | row generation trigger, low for precharge |
| skl_en, skr_en | out | skew left and skew right enables |
| wl_en[7:0] | out | row word lines |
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
| row | 3 | row being generated |
| step | 4 | step within the row, 0 to 7 for the ID and 0 to 13 for the mask |
| read_left | 8 | first read of the row in test mode, skew left |
| shifter | 8 | row on its way out, sdo is bit 0 |
| shifts_left | 3 | shifts still to come for the row in the shifter |
| sdo_valid, busy, done | 1 each | output flags |

Every output comes straight from a flip-flop. The design holds 51 flip-flops and no latch.

## ID read

Edge 0 is the rising edge that accepts start, and cycle n is the clock period after edge n. Row r
takes edges 8r + 1 to 8r + 8.

| Edge | Change |
|---|---|
| 0 | busy rises, done falls |
| 8r + 1 | trig[r] rises |
| 8r + 2 | blpre_n falls |
| 8r + 3 | blpre_n rises, wl_en[r] rises |
| 8r + 4 | sae rises |
| 8r + 5 | sae, wl_en[r] and trig[r] fall, q is loaded into the shifter |
| 69 | sdo_valid and busy fall, done rises |

Bit i of row r and column c is on sdo in cycle 8r + 5 + c. The 64 bits form one unbroken stream
from cycle 5 to cycle 68, and the read takes 69 cycles against the limit of 100. Every trig is low
for four cycles between two rows, and both skew enables stay low.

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
| 119 | sdo_valid and busy fall, done rises |

Bit i is on sdo in cycle 14r + 13 + c. A skew enable changes only at an edge with every trig low in
the cycle before and the cycle after, and one enable falls a full cycle before the other rises. The
mask read takes 119 cycles. It is longer than an ID read because each row needs two generations and
four skew changes, each with trig low on both sides.
