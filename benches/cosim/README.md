# Sequencer co-simulation

The node's logic, `dh_logic` (the sequencer beside the slot generator), runs inside ngspice through a
d_cosim instance on Icarus Verilog. `make cosim` compiles the wrapper `dh_sequencer_cosim` with
`rtl/dh_logic.sv`, `rtl/dh_sequencer.sv` and `rtl/dh_slotgen.sv` twice: into
`build/cosim/dh_sequencer.vvp` with 8 rows for dh_macro, and into `build/cosim/dh_sequencer16.vvp`
with 16 rows for dh_macro128 (`iverilog -P dh_sequencer_cosim.ROWS=16`). The wrapper packs the
inputs into one 15-bit vector, and puts the outputs on four vectors: trig, wl_en (ROWS bits each),
the eight single outputs of the sequencer, and the slot generator's eleven (SLOT_VALID, SLOT_ERR,
SLOT[8:0]). The Icarus shim of d_cosim handles at most 32 bits a port. With one
40-bit output vector at 16 rows every output stayed low, without a warning.

`sequencer_io.spice` (8 rows) and `sequencer_io16.spice` (16 rows) contain the clock and control
sources, the bridges, the d_cosim instance on the build's vvp, a sky130_fd_sc_hd__buf_2 on every
output and a sky130_fd_sc_hd__dfxtp_1 load on every q input. `python3 benches/cosim/sequencer_io.py`
writes both, and `make cosim` fails if either differs from the script's output (`--check`). A deck
includes one at top level after the kit's models and the standard cells:

```
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vlogic=1.8
.param t_start1=0.5u t_start2=71.25u t_vote=1 t_sync=1
Vvlogic vlogic 0 {vlogic}
.include benches/cosim/sequencer_io.spice
```

## Nodes

| Node | Direction | Function |
|---|---|---|
| clk | from the fragment | 1 MHz pulse source through 1 kohm, 2 ns edges, rising at every whole microsecond from 1 us |
| rst_n | from the fragment | falls at 100 ns, rises at 0.25 us, before the first clock edge (the reset is asynchronous) |
| start | from the fragment | 1 us pulses from t_start1 and t_start2 |
| test | from the fragment | rises at t_start2 - 0.5 us and stays high |
| vote | from the fragment | falls at 100 ns, rises at t_vote and stays high (beyond tstop in a deck of ID and mask reads) |
| sync | from the fragment | falls at 100 ns, a 1 us pulse from t_sync (beyond tstop in a deck that sends none) |
| frame | from the fragment | falls at 100 ns and stays low |
| q0 to q7 | to the sequencer | column outputs of the macro, each loaded by a flip-flop D input |
| trig0 to trig7, wl_en0 to wl_en7 (to trig15, wl_en15 at 16 rows) | to the macro | row controls |
| skl_en, skr_en, blpre_n, sae | to the macro | skew, precharge and sense controls |
| sdo, sdo_valid, busy, done | to the bench | serial output and flags |
| slot0 to slot8, slot_valid, slot_err | to the bench | the slot generator's outputs, straight from the output bridge, with no driver |

The rst_n, start, test, vote, sync and frame sources also go through 1 kohm. Each output is driven by a buf_2 supplied
from the node vlogic.

## Use

- ngspice must run in the repository root, because the vvp path in the d_cosim model is relative. A
  deck that runs elsewhere can `cd` to the root in its control block before `tran`. An absolute path
  or a `$ROOT` placeholder is no help, since ngspice lowercases the string and vvp does not expand it.
- A missing vvp file only gives the warnings "Unable to open input file" and "mismatched
  XSPICE/co-simulator input counts", and the run goes on with every output low. A bench must fail on
  either message.
- t_start1 and t_start2 should lie clear of a rising clock edge (0.5u and 71.25u in the macro deck),
  so that exactly one rising edge sees each 1 us pulse. t_start2 must be at least 1.5 us after
  t_start1 to keep the PWL times in order. A deck without a mask read puts t_start2 beyond tstop.
- t_vote must lie after 102 ns. For a vote read or repeated screen it lies before the start pulse
  (0.4u in the vote deck); a deck without one puts it beyond tstop (1 s in the macro deck).
- With the macro deck's times the ID read starts at the edge at 1 us and BUSY falls at 70 us; the
  mask read starts at the edge at 72 us. At 16 rows BUSY falls at 134 us.
- A deck of dh_macro128 links `build/cosim/dh_sequencer16.vvp` into its run folder, as the macro
  deck links `build/cosim/dh_sequencer.vvp`.
- An unknown sequencer output shows as vlogic/2 on its bridge, ahead of the buffer.
