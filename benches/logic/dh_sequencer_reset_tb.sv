// Reset test of dh_logic, the sequencer and the slot generator beside it, in Icarus.

`timescale 1ns / 1ps

module dh_sequencer_reset_tb #(
    parameter int ROWS = 8
);

  localparam realtime PERIOD      = 1000.0;           // 1 MHz
  localparam int      READ_LIMIT  = 600 * ROWS / 8;   // cycles a read may take
  localparam int      TEST_LIMIT  = 1500 * ROWS / 8;  // cycles of the whole test
  localparam int      OUTPUT_BITS = 2 * ROWS + 8 + 11;   // the sequencer's, then SLOT, SLOT_VALID, SLOT_ERR
  localparam int      SEED_BITS   = 17;

  // No signal here has an initial value. Each is unknown until the sequence below drives it.
  logic            clk, rst_n, start, test, vote, sync, frame, clock_on;
  logic [7:0]      q;
  logic [ROWS-1:0] trig, wl_en;
  logic            skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done;
  logic [8:0]      slot;
  logic            slot_valid, slot_err;

  int samples;
  int unknowns;

  dh_logic #(.ROWS(ROWS)) logic_top (.*);
  dh_array_model #(.ROWS(ROWS)) array (.*);

  // CLOCK AND TIME LIMIT
  initial begin
    wait (clock_on === 1'b1);
    forever begin
      clk = 1'b0;
      #(PERIOD / 2);
      clk = 1'b1;
      #(PERIOD / 2);
    end
  end

  initial begin
    #(TEST_LIMIT * PERIOD);
    $display("time-out: the test ran past %0d cycles", TEST_LIMIT);
    $fatal(1, "time-out");
  end

  // SAMPLING
  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int          count;
    outputs = {trig, wl_en, skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done, slot, slot_valid,
               slot_err};
    count   = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  function automatic void sample(string when);
    int count;
    count = unknown_bits();
    samples++;
    unknowns += count;
    if (count != 0)
      $display("FAIL at %0.3f us, %s: %0d unknown output bits, trig %b wl_en %b skl_en %b skr_en %b blpre_n %b sae %b sdo %b sdo_valid %b busy %b done %b slot %b slot_valid %b slot_err %b",
               $realtime / PERIOD, when, count, trig, wl_en, skl_en, skr_en, blpre_n, sae, sdo,
               sdo_valid, busy, done, slot, slot_valid, slot_err);
  endfunction

  // Mid-cycle samples until busy falls, then a few more
  task automatic sample_read(string label);
    int n;
    for (n = 0; n < READ_LIMIT && busy !== 1'b0; n++) begin
      @(negedge clk);
      sample($sformatf("%s, cycle %0d", label, n));
    end
    if (n == READ_LIMIT)
      $display("note: %s, busy still high after %0d cycles", label, READ_LIMIT);
    repeat (3) begin
      @(negedge clk);
      sample($sformatf("after the %s", label));
    end
  endtask

  // Mid-cycle samples for a number of cycles
  task automatic sample_cycles(string label, int cycles);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      sample($sformatf("%s, cycle %0d", label, n));
    end
  endtask

  // Start, SYNC, FRAME and rst_n change a quarter period after a rising edge
  task automatic drive_point();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  initial begin
    int power_up;

    // BEFORE RESET
    // Unknown outputs here show that the test can see them, and that no register has an
    // initial value.
    #(PERIOD);
    power_up = unknown_bits();
    $display("unknown output bits before reset: %0d of %0d", power_up, OUTPUT_BITS);
    if (power_up != OUTPUT_BITS)
      $fatal(1, "outputs are known before reset, so a register has an initial value");

    // RESET WITHOUT A CLOCK EDGE
    rst_n = 1'b0;
    #1;
    sample("reset asserted, clock unknown");
    #(PERIOD);
    sample("reset held, clock unknown");

    // RESET WITH THE CLOCK RUNNING
    // start, test, vote, SYNC and FRAME are still unknown, and reset must win over them.
    clock_on = 1'b1;
    repeat (3) begin
      @(negedge clk);
      sample("reset held, clock running");
    end
    drive_point();
    start = 1'b0;
    test  = 1'b0;
    vote  = 1'b0;
    sync  = 1'b0;
    frame = 1'b0;
    drive_point();
    rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk);
      sample("after reset, idle");
    end

    // SLOT GENERATOR BEFORE ANY SEED
    drive_point();
    sync = 1'b1;
    drive_point();
    sync = 1'b0;
    sample_cycles("after SYNC before any seed", 3);
    drive_point();
    frame = 1'b1;
    drive_point();
    frame = 1'b0;
    sample_cycles("after FRAME before any SYNC", 3);

    // READS AFTER RESET
    // Cells 9 to 16 read ones, so that d = 255 and each FRAME takes 256 steps.
    for (int i = 9; i < SEED_BITS; i++)
      array.set_cell(i, 3'b111);
    drive_point();
    start = 1'b1;
    drive_point();
    start = 1'b0;
    sample_read("ID read");

    // SLOT GENERATOR WITH A SEED
    drive_point();
    sync = 1'b1;
    drive_point();
    sync = 1'b0;
    sample_cycles("after SYNC", 3);
    drive_point();
    frame = 1'b1;
    drive_point();
    frame = 1'b0;
    sample_cycles("stepping after FRAME", 260);

    drive_point();
    start = 1'b1;
    test  = 1'b1;
    drive_point();
    start = 1'b0;
    sample_read("mask read");

    drive_point();
    start = 1'b1;
    test  = 1'b0;
    vote  = 1'b1;
    drive_point();
    start = 1'b0;
    sample_read("vote read");

    drive_point();
    start = 1'b1;
    test  = 1'b1;
    drive_point();
    start = 1'b0;
    sample_read("repeated screen");

    // RESET IN A READ
    drive_point();
    start = 1'b1;
    drive_point();
    start = 1'b0;
    repeat (20) drive_point();
    frame = 1'b1;
    drive_point();
    frame = 1'b0;
    repeat (20) drive_point();
    rst_n = 1'b0;
    #1;
    sample("reset asserted in a repeated screen and in a FRAME's steps");
    drive_point();
    rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk);
      sample("after a reset in a read");
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
