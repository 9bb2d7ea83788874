// Readout sequencer for the Dhomark identity macro.

module dh_sequencer #(
    parameter int ROWS = 8              // 8 for dh_macro, 16 for dh_macro128
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            test,
    input  logic            vote,       // sampled with start, as test
    input  logic [7:0]      q,
    output logic [ROWS-1:0] trig,
    output logic            skl_en,
    output logic            skr_en,
    output logic [ROWS-1:0] wl_en,
    output logic            blpre_n,
    output logic            sae,
    output logic            sdo,
    output logic            sdo_valid,
    output logic            busy,
    output logic            done        // held until the next start
);

  // STEP ACTIONS
  typedef enum logic [3:0] {
    HOLD,
    SKEW_LEFT_ON,
    SKEW_LEFT_OFF,
    SKEW_RIGHT_ON,
    SKEW_RIGHT_OFF,
    TRIGGER,
    PRECHARGE,
    WORD_LINE,
    SENSE,
    CAPTURE_LEFT,
    CAPTURE
  } action_t;

  localparam logic [3:0] NORMAL_LAST = 4'd7;
  localparam logic [3:0] TEST_LAST   = 4'd13;
  localparam logic [3:0] VOTE_LAST   = 4'd4;    // one generation, trig low one cycle between two

  // ROWS
  localparam int               ROW_W     = $clog2(ROWS);
  localparam logic [ROW_W-1:0] LAST_ROW  = ROW_W'(ROWS - 1);
  localparam logic [ROWS-1:0]  FIRST_ROW = ROWS'(1);

  // VOTE
  // Reads of a row in the vote modes: generations in the vote read, skew pairs in the screen.
  // Each counter holds at most N - 1, since the last read is added as it arrives.
  localparam int          N        = 5;
  localparam int          COUNT_W  = $clog2(N);
  localparam int          MAJORITY = (N + 1) / 2;
  localparam logic [COUNT_W-1:0] REP_LAST = COUNT_W'(N - 1);

  logic       running;             // rows still to generate
  logic       test_mode;
  logic       vote_mode;
  logic [COUNT_W-1:0] rep;         // generation or skew pair within the row in the vote modes
  logic [COUNT_W-1:0] rep_last;
  logic               last_rep;
  logic [7:0][COUNT_W-1:0] counts; // per column: ones (vote read) or differing pairs (screen)
  logic [7:0]         read_bits;     // this read: q, or q XOR the left read in test mode
  logic [7:0]         row_bits;      // the row's result, as loaded into the shifter
  logic               count_read;
  logic [ROW_W-1:0] row;
  logic [3:0] step;
  logic [3:0] last_step;
  action_t    action;
  logic [7:0] read_left;           // first test-mode read, skew left
  logic [7:0] shifter;
  logic [2:0] shifts_left;
  logic       load_shifter;

  // STEP DECODE
  // Each action is taken at the clock edge that ends its step.
  always_comb begin
    action = HOLD;
    if (test_mode) begin
      case (step)
        4'd0:        action = SKEW_LEFT_ON;
        4'd1, 4'd8:  action = TRIGGER;
        4'd2, 4'd9:  action = PRECHARGE;
        4'd3, 4'd10: action = WORD_LINE;
        4'd4, 4'd11: action = SENSE;
        4'd5:        action = CAPTURE_LEFT;
        4'd6:        action = SKEW_LEFT_OFF;
        4'd7:        action = SKEW_RIGHT_ON;
        4'd12:       action = CAPTURE;
        4'd13:       action = SKEW_RIGHT_OFF;
        default:     action = HOLD;
      endcase
    end else begin
      case (step)
        4'd0:    action = TRIGGER;
        4'd1:    action = PRECHARGE;
        4'd2:    action = WORD_LINE;
        4'd3:    action = SENSE;
        4'd4:    action = CAPTURE;
        default: action = HOLD;
      endcase
    end
  end

  assign last_step    = test_mode ? TEST_LAST : vote_mode ? VOTE_LAST : NORMAL_LAST;
  assign rep_last     = vote_mode ? REP_LAST : '0;
  assign last_rep     = rep == rep_last;
  assign count_read   = running && action == CAPTURE && !last_rep;
  assign load_shifter = running && action == CAPTURE && last_rep;
  assign sdo          = shifter[0];

  // ROW AND STEP COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running   <= 1'b0;
      test_mode <= 1'b0;
      vote_mode <= 1'b0;
      row       <= '0;
      step      <= 4'd0;
      rep       <= '0;
    end else if (start && !busy) begin
      running   <= 1'b1;
      test_mode <= test;
      vote_mode <= vote;
      row       <= '0;
      step      <= 4'd0;
      rep       <= '0;
    end else if (running) begin
      if (step == last_step) begin
        step <= 4'd0;
        if (last_rep) begin
          rep <= '0;
          row <= row + 1'b1;
          if (row == LAST_ROW)
            running <= 1'b0;
        end else begin
          rep <= rep + 1'b1;
        end
      end else begin
        step <= step + 4'd1;
      end
    end
  end

  // MACRO CONTROLS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trig      <= '0;
      skl_en    <= 1'b0;
      skr_en    <= 1'b0;
      wl_en     <= '0;
      blpre_n   <= 1'b1;
      sae       <= 1'b0;
      read_left <= 8'd0;
    end else if (running) begin
      case (action)
        SKEW_LEFT_ON:   skl_en <= 1'b1;
        SKEW_LEFT_OFF:  skl_en <= 1'b0;
        SKEW_RIGHT_ON:  skr_en <= 1'b1;
        SKEW_RIGHT_OFF: skr_en <= 1'b0;
        TRIGGER:        trig <= FIRST_ROW << row;
        PRECHARGE:      blpre_n <= 1'b0;
        WORD_LINE: begin
          blpre_n <= 1'b1;
          wl_en   <= FIRST_ROW << row;
        end
        SENSE:          sae <= 1'b1;
        CAPTURE_LEFT, CAPTURE: begin
          sae   <= 1'b0;
          wl_en <= '0;
          trig  <= '0;
          if (action == CAPTURE_LEFT)
            read_left <= q;
        end
        default: ;
      endcase
    end
  end

  // VOTE COUNTERS
  // The vote read counts each column's ones, the repeated screen the pairs whose reads differ.
  // The last read of the row is added combinationally: its majority, or the OR of the XORs
  // (a count above zero), goes to the shifter and the counters clear for the next row.
  assign read_bits = test_mode ? q ^ read_left : q;

  always_comb begin
    for (int c = 0; c < 8; c++) begin
      if (!vote_mode)
        row_bits[c] = read_bits[c];
      else if (test_mode)
        row_bits[c] = counts[c] != '0 || read_bits[c];
      else
        row_bits[c] = {1'b0, counts[c]} + (COUNT_W + 1)'(read_bits[c]) >= (COUNT_W + 1)'(MAJORITY);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int c = 0; c < 8; c++)
        counts[c] <= '0;
    end else if ((start && !busy) || load_shifter) begin
      for (int c = 0; c < 8; c++)
        counts[c] <= '0;
    end else if (count_read) begin
      for (int c = 0; c < 8; c++)
        counts[c] <= counts[c] + COUNT_W'(read_bits[c]);
    end
  end

  // SERIAL OUTPUT
  // Bits leave column 0 first. Zeros are shifted in, so sdo returns low after the last bit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shifter     <= 8'd0;
      shifts_left <= 3'd0;
      sdo_valid   <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
    end else begin
      if (start && !busy) begin
        busy <= 1'b1;
        done <= 1'b0;
      end

      if (load_shifter) begin
        shifter     <= row_bits;
        shifts_left <= 3'd7;
        sdo_valid   <= 1'b1;
      end else if (shifts_left != 3'd0) begin
        shifter     <= shifter >> 1;
        shifts_left <= shifts_left - 3'd1;
      end else if (sdo_valid) begin
        shifter   <= 8'd0;
        sdo_valid <= 1'b0;
        if (!running) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
