// Time-slot generator of the Dhomark identity macro: a hopping PRBS9 seeded by the ID.
//
// SEED. As an ID read leaves on sdo, bits 0 to 16 of the stream are captured (each rising edge
// with sdo_valid high carries one bit, bit 0 first). At the first rising edge that sees done high
// after the read, they are copied into the seed register: s = bits 0 to 8 (bit 0 is s[0]) and
// d = bits 9 to 16 (bit 9 is d[0]). A read accepted with test high (the mask read or the repeated
// screen) leaves the seed as it was; the ID and vote reads both seed. Bits 0 to 16 exist at 8 and
// at 16 rows, so the seed does not depend on ROWS.
//
// LFSR. PRBS9, x^9 + x^5 + 1, in Fibonacci form, shifting toward the MSB:
//     state <= {state[7:0], state[8] ^ state[4]}      (taps 9 and 5 are state[8] and state[4])
// The new bits a(n) obey a(n) = a(n-5) ^ a(n-9), and the state runs through all 511 non-zero values
// before it repeats. The all-zero state is a fixed point, so s = 0x000 loads 0x1FF.
//
// SYNC (one-clock pulse from the radio). With a seed present: the LFSR and SLOT take s (0x1FF for
// s = 0), the step register takes d, SLOT_VALID rises, SLOT_ERR clears, and any stepping in progress
// is abandoned. Without a seed: SLOT_ERR rises and nothing else changes.
//
// FRAME (one-clock pulse). With SLOT_VALID high and no stepping in progress, the LFSR takes 1 + d
// steps, one at each of the next 1 + d rising edges. SLOT holds its old value and changes once, at
// the edge of the last step, so after frame f it shows state p + f (1 + d) of the cycle, p being the
// loaded state. A FRAME before the first SYNC, during stepping, or in the same clock as a SYNC is
// dropped and raises SLOT_ERR. Stepping takes at most 256 clocks, so frames must come at least 257
// clocks apart.
//
// A new ID read changes the seed register only; the LFSR takes it at the next SYNC. A SYNC in the
// clock where the seed register changes still loads the previous seed. Reset clears the seed (none
// present), SLOT_VALID and SLOT_ERR and sets SLOT to 0, a value the LFSR never holds.

module dh_slotgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,       // from the tester, as the sequencer takes it
    input  logic       test,        // sampled with start
    input  logic       busy,        // from the sequencer
    input  logic       sdo,
    input  logic       sdo_valid,
    input  logic       done,
    input  logic       sync,        // one-clock pulses from the node's radio
    input  logic       frame,
    output logic [8:0] slot,
    output logic       slot_valid,
    output logic       slot_err
);

  localparam int         SEED_BITS = 17;       // s, 9 bits, then d, 8 bits
  localparam logic [8:0] ZERO_LOAD = 9'h1FF;   // the state that s = 0 loads

  logic [SEED_BITS-1:0] captured;   // bits 0 to 16 of the read in progress, bit 0 in captured[0] when full
  logic [4:0]           bits_in;    // bits captured so far, 0 to 17
  logic                 seed_due;   // the read in progress seeds at its done
  logic [8:0]           seed_s;
  logic [7:0]           seed_d;
  logic                 seeded;     // a seed is present
  logic [8:0]           state;      // the LFSR
  logic [8:0]           state_next;
  logic [7:0]           step_d;     // d of the last SYNC
  logic [8:0]           steps_left; // steps still to take for the current FRAME, 0 to 256
  logic                 stepping;
  logic                 accept;     // the sequencer accepts a read at this edge

  assign accept     = start && !busy;
  assign stepping   = steps_left != 9'd0;
  assign state_next = {state[7:0], state[8] ^ state[4]};

  // CAPTURE
  // The first 17 bits of each read shift in from the top, so that bit 0 ends in captured[0].
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      captured <= '0;
      bits_in  <= 5'd0;
    end else if (accept) begin
      bits_in <= 5'd0;
    end else if (sdo_valid && bits_in != 5'(SEED_BITS)) begin
      captured <= {sdo, captured[SEED_BITS-1:1]};
      bits_in  <= bits_in + 5'd1;
    end
  end

  // SEED REGISTER
  // done rises as busy falls and stays high until the next accepted start, so the first edge that
  // sees it high after a seeding read copies the capture. A start accepted at that same edge takes
  // the new read's mode, and the copy still reads the finished read's capture.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seed_due <= 1'b0;
      seed_s   <= 9'd0;
      seed_d   <= 8'd0;
      seeded   <= 1'b0;
    end else begin
      if (seed_due && done) begin
        seed_s <= captured[8:0];
        seed_d <= captured[16:9];
        seeded <= 1'b1;
      end
      if (accept)
        seed_due <= !test;
      else if (done)
        seed_due <= 1'b0;
    end
  end

  // LFSR, STEPS AND SLOT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= 9'd0;
      step_d     <= 8'd0;
      steps_left <= 9'd0;
      slot       <= 9'd0;
      slot_valid <= 1'b0;
      slot_err   <= 1'b0;
    end else if (sync) begin
      if (seeded) begin
        state      <= seed_s == 9'd0 ? ZERO_LOAD : seed_s;
        slot       <= seed_s == 9'd0 ? ZERO_LOAD : seed_s;
        step_d     <= seed_d;
        steps_left <= 9'd0;
        slot_valid <= 1'b1;
        slot_err   <= frame;     // a FRAME in the same clock is dropped
      end else begin
        slot_err <= 1'b1;
      end
    end else begin
      // A dropped FRAME leaves the steps in progress running.
      if (frame && (!slot_valid || stepping))
        slot_err <= 1'b1;
      if (frame && slot_valid && !stepping) begin
        steps_left <= {1'b0, step_d} + 9'd1;
      end else if (stepping) begin
        state      <= state_next;
        steps_left <= steps_left - 9'd1;
        if (steps_left == 9'd1)
          slot <= state_next;
      end
    end
  end

endmodule
