// Logic of the Dhomark identity macro: the readout sequencer and the time-slot generator beside it.
// The generator listens to the sequencer's serial output and to the tester's start and test, and
// takes SYNC and FRAME from the node's radio.

module dh_logic #(
    parameter int ROWS = 8              // 8 for dh_macro, 16 for dh_macro128
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            test,
    input  logic            vote,
    input  logic [7:0]      q,
    input  logic            sync,       // one-clock pulses from the node's radio
    input  logic            frame,
    output logic [ROWS-1:0] trig,
    output logic            skl_en,
    output logic            skr_en,
    output logic [ROWS-1:0] wl_en,
    output logic            blpre_n,
    output logic            sae,
    output logic            sdo,
    output logic            sdo_valid,
    output logic            busy,
    output logic            done,
    output logic [8:0]      slot,
    output logic            slot_valid,
    output logic            slot_err
);

  dh_sequencer #(.ROWS(ROWS)) sequencer (
      .clk, .rst_n, .start, .test, .vote, .q,
      .trig, .skl_en, .skr_en, .wl_en, .blpre_n, .sae,
      .sdo, .sdo_valid, .busy, .done
  );

  dh_slotgen slotgen (
      .clk, .rst_n, .start, .test, .busy, .sdo, .sdo_valid, .done,
      .sync, .frame, .slot, .slot_valid, .slot_err
  );

endmodule
