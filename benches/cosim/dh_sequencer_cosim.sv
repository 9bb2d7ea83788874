// Vector wrapper that puts the node's logic, dh_logic (the sequencer beside the slot generator), into an
// ngspice d_cosim instance.

`timescale 1ns / 1ps

module dh_sequencer_cosim #(
    parameter int ROWS = 8
) (
    input  logic [14:0]     from_spice,
    output logic [ROWS-1:0] trig,
    output logic [ROWS-1:0] wl_en,
    output logic [7:0]      flags,
    output logic [10:0]     slot_out
);

  logic       clk, rst_n, start, test, vote, sync, frame;
  logic [7:0] q;
  logic       skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done;
  logic [8:0] slot;
  logic       slot_valid, slot_err;

  // BIT ORDER
  // The first node of a d_cosim bracket list is the highest bit of the first port, and the
  // output ports follow one another in the list. The Icarus shim drops the bits of a port
  // beyond 32, so the outputs leave as four ports and not as one vector.
  assign {clk, rst_n, start, test, vote, sync, frame, q} = from_spice;
  assign flags    = {skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done};
  assign slot_out = {slot_valid, slot_err, slot};

  dh_logic #(.ROWS(ROWS)) node_logic (
      .clk, .rst_n, .start, .test, .vote, .q, .sync, .frame,
      .trig, .skl_en, .skr_en, .wl_en, .blpre_n, .sae,
      .sdo, .sdo_valid, .busy, .done,
      .slot, .slot_valid, .slot_err
  );

endmodule
