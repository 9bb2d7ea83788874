// Vector wrapper that puts dh_sequencer into an ngspice d_cosim instance.

`timescale 1ns / 1ps

module dh_sequencer_cosim #(
    parameter int ROWS = 8
) (
    input  logic [12:0]     from_spice,
    output logic [ROWS-1:0] trig,
    output logic [ROWS-1:0] wl_en,
    output logic [7:0]      flags
);

  logic       clk, rst_n, start, test, vote;
  logic [7:0] q;
  logic       skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done;

  // BIT ORDER
  // The first node of a d_cosim bracket list is the highest bit of the first port, and the
  // output ports follow one another in the list. The Icarus shim drops the bits of a port
  // beyond 32, so the outputs leave as three ports and not as one vector.
  assign {clk, rst_n, start, test, vote, q} = from_spice;
  assign flags = {skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done};

  dh_sequencer #(.ROWS(ROWS)) sequencer (
      .clk, .rst_n, .start, .test, .vote, .q,
      .trig, .skl_en, .skr_en, .wl_en, .blpre_n, .sae,
      .sdo, .sdo_valid, .busy, .done
  );

endmodule
