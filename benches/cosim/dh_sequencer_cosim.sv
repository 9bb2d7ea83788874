// Vector wrapper that puts dh_sequencer into an ngspice d_cosim instance.

`timescale 1ns / 1ps

module dh_sequencer_cosim (
    input  logic [12:0] from_spice,
    output logic [23:0] to_spice
);

  logic       clk, rst_n, start, test, vote;
  logic [7:0] q, trig, wl_en;
  logic       skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done;

  // BIT ORDER
  // The first node of a d_cosim bracket list is the highest bit of the vector.
  assign {clk, rst_n, start, test, vote, q} = from_spice;
  assign to_spice = {trig, wl_en, skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done};

  dh_sequencer sequencer (
      .clk, .rst_n, .start, .test, .vote, .q,
      .trig, .skl_en, .skr_en, .wl_en, .blpre_n, .sae,
      .sdo, .sdo_valid, .busy, .done
  );

endmodule
