// Self-checking testbench of dh_logic's time-slot generator: two nodes, each dh_logic beside its own
// array model, on one clock and one radio (shared SYNC and FRAME).

`timescale 1ns / 1ps

module dh_logic_tb #(
    parameter int ROWS = 8
);

  localparam realtime PERIOD     = 1000.0;              // 1 MHz
  localparam int      NODES      = 2;
  localparam int      STATES     = 511;                 // states of the PRBS9 cycle
  localparam int      SEED_BITS  = 17;                  // s, bits 0 to 8, and d, bits 9 to 16
  localparam int      FRAME_GAP  = 257;                 // the least spacing of FRAMEs, 1 + 255 steps and one clock
  localparam int      SHORT_GAP  = 8;                   // FRAME spacing in the cycle with d = 0, whose hop takes one clock
  localparam int      READ_LIMIT = 70 * ROWS + 60;      // cycles a read may take (repeated screen 70 ROWS + 7)
  localparam int      TEST_LIMIT = 250000;              // cycles of the whole test
  localparam int      N          = 5;                   // reads of a row in the vote modes

  // Modes: bit 0 is test, bit 1 is vote
  localparam int ID = 0, MASK = 1, VOTE = 2, SCREEN = 3;

  logic                  clk, rst_n, test, vote, sync, frame;
  logic [NODES-1:0]      start;
  wire  [NODES-1:0]      busy, done, sdo, sdo_valid, slot_valid, slot_err, seeded;
  wire  [NODES-1:0][8:0] slot, seed_s;
  wire  [NODES-1:0][7:0] seed_d;

  int failures;
  int checks;
  string noisy_path;

  for (genvar n = 0; n < NODES; n++) begin : nodes
    wire [7:0]      q;
    wire [ROWS-1:0] trig, wl_en;
    wire            skl_en, skr_en, blpre_n, sae;

    dh_logic #(.ROWS(ROWS)) node (
        .clk, .rst_n, .start(start[n]), .test, .vote, .q, .sync, .frame,
        .trig, .skl_en, .skr_en, .wl_en, .blpre_n, .sae,
        .sdo(sdo[n]), .sdo_valid(sdo_valid[n]), .busy(busy[n]), .done(done[n]),
        .slot(slot[n]), .slot_valid(slot_valid[n]), .slot_err(slot_err[n])
    );
    dh_array_model #(.ROWS(ROWS)) array (.trig, .skl_en, .skr_en, .wl_en, .blpre_n, .sae, .q);

    // The seed register has no port; the bench reads it to check the capture.
    assign seed_s[n] = node.slotgen.seed_s;
    assign seed_d[n] = node.slotgen.seed_d;
    assign seeded[n] = node.slotgen.seeded;
  end

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / PERIOD, message);
  endfunction

  function automatic void expect_that(logic ok, string message);
    checks++;
    if (ok !== 1'b1)
      fail(message);
  endfunction

  // ARRAY MODELS, BY NODE
  function automatic logic cell_read(int n, int i, int s, int g);
    return n == 0 ? nodes[0].array.read_bit(i, s, g) : nodes[1].array.read_bit(i, s, g);
  endfunction

  function automatic void set_cell(int n, int i, logic [2:0] nlr);
    if (n == 0)
      nodes[0].array.set_cell(i, nlr);
    else
      nodes[1].array.set_cell(i, nlr);
  endfunction

  function automatic void rewind(int n);
    if (n == 0)
      nodes[0].array.rewind();
    else
      nodes[1].array.rewind();
  endfunction

  // Bit i of a whole read in each mode, from the cell file's reads: the first normal read (ID), the
  // first left XOR right (mask read), the majority of N normal reads (vote read), or the OR of N
  // left XOR right pairs (repeated screen)
  function automatic logic array_bit(int n, int mode, int i);
    int count;
    count = 0;
    case (mode)
      ID:   return cell_read(n, i, 0, 0);
      MASK: return cell_read(n, i, 1, 0) ^ cell_read(n, i, 2, 0);
      VOTE: begin
        for (int g = 0; g < N; g++)
          count += cell_read(n, i, 0, g);
        return 2 * count > N;
      end
      default: begin
        for (int g = 0; g < N; g++)
          count += cell_read(n, i, 1, g) ^ cell_read(n, i, 2, g);
        return count > 0;
      end
    endcase
  endfunction

  // THE POLYNOMIAL'S SEQUENCE
  // Worked apart from the RTL's shift register: the bits b(k) of x^9 + x^5 + 1 obey
  // b(k) = b(k - 5) ^ b(k - 9), and the state after k steps from `first` holds b(k) to b(k + 8), b(k)
  // in its MSB and b(k + 8) in its LSB, so that b(0) to b(8) are first[8] down to first[0].
  logic [8:0] ref_seq [0:NODES-1][0:STATES-1];

  function automatic logic [8:0] state_after(int steps, logic [8:0] first);
    logic       b [0:2 * STATES + 9];
    logic [8:0] state;
    for (int i = 0; i < 9; i++)
      b[i] = first[8 - i];
    for (int k = 9; k < steps + 9; k++)
      b[k] = b[k - 5] ^ b[k - 9];
    for (int j = 0; j < 9; j++)
      state[j] = b[steps + 8 - j];
    return state;
  endfunction

  function automatic void fill_sequence(int n, logic [8:0] first);
    logic       b [0:STATES + 8];
    logic [8:0] state;
    for (int i = 0; i < 9; i++)
      b[i] = first[8 - i];
    for (int k = 9; k < STATES + 9; k++)
      b[k] = b[k - 5] ^ b[k - 9];
    for (int k = 0; k < STATES; k++) begin
      for (int j = 0; j < 9; j++)
        state[j] = b[k + 8 - j];
      ref_seq[n][k] = state;
    end
  endfunction

  // Steps from `first` until it returns, and the distinct non-zero states met on the way
  task automatic reference_cycle(input logic [8:0] first, output int period, output int distinct);
    logic       b [0:2 * STATES + 9];
    logic       seen [0:511];
    logic [8:0] state;
    for (int v = 0; v < 512; v++)
      seen[v] = 1'b0;
    for (int i = 0; i < 9; i++)
      b[i] = first[8 - i];
    for (int k = 9; k < 2 * STATES + 9; k++)
      b[k] = b[k - 5] ^ b[k - 9];
    period   = 0;
    distinct = 0;
    for (int k = 0; k < 2 * STATES && period == 0; k++) begin
      for (int j = 0; j < 9; j++)
        state[j] = b[k + 8 - j];
      if (k > 0 && state == first)
        period = k;
      else if (state != 9'd0 && !seen[state]) begin
        seen[state] = 1'b1;
        distinct++;
      end
    end
  endtask

  // CLOCK AND TIME LIMIT
  // Stimulus changes a quarter period after each rising edge, so nothing races the clock.
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    #(TEST_LIMIT * PERIOD);
    $display("time-out: the test ran past %0d cycles", TEST_LIMIT);
    $fatal(1, "time-out");
  end

  // REFERENCE
  // The generator's ports after each rising edge, from its documentation: the seed of each read
  // from the bits the bench collects from sdo, SYNC loading state 0 of the polynomial's sequence
  // from s (0x1FF for s = 0), and after frame f the state f (1 + d) of that sequence, taken 1 + d
  // edges after the edge that saw the FRAME.
  longint               edges;                        // rising edges out of reset
  logic [SEED_BITS-1:0] collected      [0:NODES-1];   // bits 0 to 16 of the node's read, from sdo
  int                   collected_bits [0:NODES-1];
  logic                 ref_due        [0:NODES-1];   // the read in progress seeds at its done
  logic                 ref_seeded     [0:NODES-1];
  logic [SEED_BITS-1:0] ref_seed       [0:NODES-1];   // {d, s}
  logic                 ref_valid      [0:NODES-1];
  logic                 ref_err        [0:NODES-1];
  logic [8:0]           ref_slot       [0:NODES-1];
  logic [7:0]           ref_d          [0:NODES-1];   // d of the last SYNC
  int                   ref_frames     [0:NODES-1];   // FRAMEs taken since the last SYNC
  longint               ref_change     [0:NODES-1];   // edge at which SLOT takes its next state, -1 for none
  logic [SEED_BITS-1:0] seed_at_start  [0:NODES-1];   // the node's seed register at its last accepted start
  logic                 seeded_at_start[0:NODES-1];
  logic                 reset_seen;

  function automatic void reference_reset();
    edges = 0;
    for (int n = 0; n < NODES; n++) begin
      collected_bits[n] = SEED_BITS;
      ref_due[n]        = 1'b0;
      ref_seeded[n]     = 1'b0;
      ref_seed[n]       = '0;
      ref_valid[n]      = 1'b0;
      ref_err[n]        = 1'b0;
      ref_slot[n]       = 9'd0;
      ref_d[n]          = 8'd0;
      ref_frames[n]     = 0;
      ref_change[n]     = -1;
    end
  endfunction

  function automatic logic [8:0] loaded_state(logic [8:0] s);
    return s == 9'd0 ? 9'h1FF : s;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference_reset();
    end else begin
      edges++;
      for (int n = 0; n < NODES; n++) begin
        logic stepping;
        stepping = ref_change[n] >= edges;
        if (sync) begin
          if (ref_seeded[n]) begin
            fill_sequence(n, loaded_state(ref_seed[n][8:0]));
            ref_slot[n]   = ref_seq[n][0];
            ref_d[n]      = ref_seed[n][16:9];
            ref_valid[n]  = 1'b1;
            ref_err[n]    = frame;
            ref_frames[n] = 0;
            ref_change[n] = -1;
          end else begin
            ref_err[n] = 1'b1;
          end
        end else begin
          if (frame && (!ref_valid[n] || stepping))
            ref_err[n] = 1'b1;
          if (stepping && ref_change[n] == edges) begin
            ref_slot[n]   = ref_seq[n][(ref_frames[n] * (1 + ref_d[n])) % STATES];
            ref_change[n] = -1;
          end
          if (frame && ref_valid[n] && !stepping) begin
            ref_frames[n]++;
            ref_change[n] = edges + 1 + ref_d[n];
          end
        end

        // The seed register takes the read's bits at the first edge that sees done high, after SLOT
        // has been served, so a SYNC at that edge still loads the previous seed.
        if (ref_due[n] && done[n] === 1'b1) begin
          ref_seed[n]   = collected[n];
          ref_seeded[n] = 1'b1;
        end
        if (start[n] && busy[n] === 1'b0) begin
          ref_due[n]         = !test;
          collected_bits[n]  = 0;
          seed_at_start[n]   = {seed_d[n], seed_s[n]};
          seeded_at_start[n] = seeded[n];
          rewind(n);
        end else if (done[n] === 1'b1) begin
          ref_due[n] = 1'b0;
        end
      end
    end
  end

  // The bench's own capture: sdo in the middle of each of the first 17 cycles with sdo_valid high
  always @(negedge clk)
    if (rst_n === 1'b1)
      for (int n = 0; n < NODES; n++)
        if (sdo_valid[n] === 1'b1 && collected_bits[n] < SEED_BITS) begin
          logic [SEED_BITS-1:0] bits;
          bits                    = collected[n];
          bits[collected_bits[n]] = sdo[n];
          collected[n]            = bits;
          collected_bits[n]++;
        end

  // Every port of the generator and its seed register, mid-cycle and just after a reset
  function automatic void check_outputs();
    for (int n = 0; n < NODES; n++) begin
      checks++;
      if (slot[n] !== ref_slot[n] || slot_valid[n] !== ref_valid[n] || slot_err[n] !== ref_err[n])
        fail($sformatf("node %0d: SLOT %h SLOT_VALID %b SLOT_ERR %b, expected %h %b %b", n, slot[n],
                       slot_valid[n], slot_err[n], ref_slot[n], ref_valid[n], ref_err[n]));
      checks++;
      if (seeded[n] !== ref_seeded[n] || (ref_seeded[n] && {seed_d[n], seed_s[n]} !== ref_seed[n]))
        fail($sformatf("node %0d: seed register s %h d %h present %b, expected s %h d %h present %b", n,
                       seed_s[n], seed_d[n], seeded[n], ref_seed[n][8:0], ref_seed[n][16:9], ref_seeded[n]));
    end
  endfunction

  always @(negedge clk)
    if (reset_seen === 1'b1)
      check_outputs();

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    #1;
    check_outputs();
  end

  // STIMULUS
  // Every task below starts and ends at a drive point, a quarter period after a rising edge.
  task automatic next_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) next_cycle();
  endtask

  task automatic pulse_sync();
    sync = 1'b1;
    next_cycle();
    sync = 1'b0;
  endtask

  task automatic pulse_frame();
    frame = 1'b1;
    next_cycle();
    frame = 1'b0;
  endtask

  task automatic reset();
    rst_n = 1'b0;
    idle(2);
    rst_n = 1'b1;
    idle(1);
  endtask

  function automatic void expect_ports(int n, string label, logic valid, logic err, logic [8:0] value);
    expect_that(slot_valid[n] === valid && slot_err[n] === err && slot[n] === value,
                $sformatf("%s, node %0d: SLOT %h SLOT_VALID %b SLOT_ERR %b, expected %h %b %b", label, n,
                          slot[n], slot_valid[n], slot_err[n], value, valid, err));
  endfunction

  function automatic void expect_seed(int n, string label, logic present, logic [SEED_BITS-1:0] seed);
    expect_that(seeded[n] === present && (!present || {seed_d[n], seed_s[n]} === seed),
                $sformatf("%s, node %0d: seed s %h d %h present %b, expected s %h d %h present %b", label, n,
                          seed_s[n], seed_d[n], seeded[n], seed[8:0], seed[16:9], present));
  endfunction

  // Reset's state: no seed, SLOT 0, SLOT_VALID and SLOT_ERR low
  function automatic void expect_cleared(string label);
    for (int n = 0; n < NODES; n++) begin
      expect_ports(n, label, 1'b0, 1'b0, 9'd0);
      expect_seed(n, label, 1'b0, '0);
    end
  endfunction

  // Cells 0 to 16 of node n: steady, with bits `bits` in a normal read and `marked` in a mask read
  // (the skew left reads the normal bit, the skew right its inverse where marked)
  function automatic void seed_cells(int n, logic [SEED_BITS-1:0] bits, logic [SEED_BITS-1:0] marked = '0);
    for (int i = 0; i < SEED_BITS; i++)
      set_cell(n, i, {bits[i], bits[i], bits[i] ^ marked[i]});
  endfunction

  // After a whole read of node n: the bench's 17 bits against the array, and the seed register
  // against them (ID and vote read) or against its value at the start (mask read and screen).
  function automatic void check_capture(int n, int mode, string label);
    logic [SEED_BITS-1:0] expected;
    for (int i = 0; i < SEED_BITS; i++)
      expected[i] = array_bit(n, mode, i);
    expect_that(collected_bits[n] == SEED_BITS && collected[n] === expected,
                $sformatf("%s, node %0d: the bench collected %0d bits %h from sdo, the array gives %h", label, n,
                          collected_bits[n], collected[n], expected));
    if (mode == ID || mode == VOTE) begin
      expect_seed(n, $sformatf("%s, seed from the collected bits", label), 1'b1, collected[n]);
    end else begin
      expect_seed(n, $sformatf("%s, seed as before the read", label), seeded_at_start[n], seed_at_start[n]);
      // The read's own bits differ from the seed, so a capture would have shown.
      expect_that(!seeded_at_start[n] || collected[n] !== seed_at_start[n],
                  $sformatf("%s, node %0d: the read's bits %h equal the seed, so the case shows nothing", label,
                            n, collected[n]));
    end
  endfunction

  // One read of each node in `who` in the given mode, to two edges after busy has fallen on both.
  task automatic read(input logic [NODES-1:0] who, input int mode, input string label);
    int n;
    start        = who;
    {vote, test} = 2'(mode);
    next_cycle();
    start = '0;
    for (n = 0; n < READ_LIMIT && (busy & who) !== '0; n++)
      next_cycle();
    if (n == READ_LIMIT)
      fail($sformatf("%s: busy still high after %0d cycles", label, READ_LIMIT));
    idle(2);
    for (int i = 0; i < NODES; i++)
      if (who[i])
        check_capture(i, mode, label);
  endtask

  // One FRAME and the gap to the drive point of the next, `gap` cycles on. Each node in `hops`
  // must change SLOT exactly once, 1 + d clocks after the edge that saw the FRAME, to the state
  // f (1 + d) of its sequence; every other node must hold SLOT. FRAMEs are raised again before
  // edges `again_1` and `again_2` of the gap, and node `reader` starts a read in `mode` before edge
  // `read_at`.
  task automatic frame_gap(input string label, input logic [NODES-1:0] hops, input int again_1 = -1,
                           input int again_2 = -1, input int reader = -1, input int read_at = -1,
                           input int mode = ID, input int gap = FRAME_GAP);
    logic [NODES-1:0][8:0] was;
    int                    changes [0:NODES-1];
    int                    at [0:NODES-1];
    was = slot;
    for (int n = 0; n < NODES; n++) begin
      changes[n] = 0;
      at[n]      = 0;
    end
    pulse_frame();
    for (int k = 1; k < gap; k++) begin
      if (k == again_1 || k == again_2)
        frame = 1'b1;
      if (k == read_at) begin
        start[reader] = 1'b1;
        {vote, test}  = 2'(mode);
      end
      next_cycle();
      frame = 1'b0;
      start = '0;
      for (int n = 0; n < NODES; n++)
        if (slot[n] !== was[n]) begin
          changes[n]++;
          at[n]  = k;
          was[n] = slot[n];
        end
    end
    for (int n = 0; n < NODES; n++)
      if (hops[n])
        expect_that(changes[n] == 1 && at[n] == 1 + ref_d[n]
                    && slot[n] === ref_seq[n][(ref_frames[n] * (1 + ref_d[n])) % STATES],
                    $sformatf("%s, node %0d, frame %0d with d = %0d: SLOT changed %0d times, last after %0d clocks, to %h; expected once after %0d clocks, to %h",
                              label, n, ref_frames[n], ref_d[n], changes[n], at[n], slot[n], 1 + ref_d[n],
                              ref_seq[n][(ref_frames[n] * (1 + ref_d[n])) % STATES]));
      else
        expect_that(changes[n] == 0, $sformatf("%s, node %0d: SLOT changed %0d times, expected none", label, n,
                                               changes[n]));
  endtask

  // SEEDS
  // {d, s} of cells 0 to 16, and the cells that a mask read marks, which differ from the seed
  localparam logic [16:0] SEED_A = {8'h5C, 9'h0B5};
  localparam logic [16:0] SEED_B = {8'hA3, 9'h14A};
  localparam logic [16:0] MARK_A = 17'h0_0421;
  localparam logic [16:0] MARK_B = 17'h1_0810;

  initial begin
    int period, distinct, visits;
    logic seen [0:NODES-1][0:511];
    logic [8:0] firsts [0:3];

    #(PERIOD / 4);
    rst_n = 1'b0;
    start = '0;
    test  = 1'b0;
    vote  = 1'b0;
    sync  = 1'b0;
    frame = 1'b0;
    idle(3);
    rst_n = 1'b1;
    idle(2);

    // THE REFERENCE SEQUENCE
    // The bench's own sequence runs through all 511 non-zero states from any of them and returns.
    firsts = '{9'h001, 9'h1FF, 9'h0B5, 9'h100};
    foreach (firsts[i]) begin
      reference_cycle(firsts[i], period, distinct);
      expect_that(period == STATES && distinct == STATES,
                  $sformatf("reference from %h: period %0d with %0d distinct non-zero states, expected 511",
                            firsts[i], period, distinct));
    end
    $display("reference: period 511 from each of 001, 1FF, 0B5 and 100, with all 511 non-zero states");

    // BAD INPUT BEFORE ANY SEED
    expect_cleared("after reset");
    pulse_sync();
    for (int n = 0; n < NODES; n++) begin
      expect_ports(n, "SYNC before any seed", 1'b0, 1'b1, 9'd0);
      expect_seed(n, "SYNC before any seed", 1'b0, '0);
    end
    reset();
    expect_cleared("reset after SYNC before any seed");
    pulse_frame();
    for (int n = 0; n < NODES; n++) begin
      expect_ports(n, "FRAME before any seed", 1'b0, 1'b1, 9'd0);
      expect_seed(n, "FRAME before any seed", 1'b0, '0);
    end
    reset();
    expect_cleared("reset after FRAME before any seed");

    // CAPTURE
    seed_cells(0, SEED_A, MARK_A);
    seed_cells(1, SEED_B, MARK_B);
    read(2'b11, ID, "ID read");
    expect_seed(0, "ID read", 1'b1, SEED_A);
    expect_seed(1, "ID read", 1'b1, SEED_B);
    pulse_frame();
    for (int n = 0; n < NODES; n++) begin
      expect_ports(n, "FRAME before SYNC with a seed", 1'b0, 1'b1, 9'd0);
      expect_seed(n, "FRAME before SYNC with a seed", 1'b1, n == 0 ? SEED_A : SEED_B);
    end
    idle(2);
    pulse_sync();
    expect_ports(0, "SYNC after the ID read", 1'b1, 1'b0, SEED_A[8:0]);
    expect_ports(1, "SYNC after the ID read", 1'b1, 1'b0, SEED_B[8:0]);
    read(2'b11, MASK, "mask read");
    read(2'b11, SCREEN, "repeated screen");
    expect_ports(0, "after the mask read and the screen", 1'b1, 1'b0, SEED_A[8:0]);
    expect_ports(1, "after the mask read and the screen", 1'b1, 1'b0, SEED_B[8:0]);

    // Noisy cells, whose majority of five reads can differ from their first read
    if (!$value$plusargs("noisy=%s", noisy_path))
      $fatal(1, "no noisy cell file: pass +noisy=PATH");
    nodes[0].array.load(noisy_path);
    nodes[1].array.load(noisy_path);
    seed_cells(1, SEED_A);
    read(2'b11, VOTE, "vote read");
    begin
      int differ;
      differ = 0;
      for (int i = 0; i < SEED_BITS; i++)
        differ += array_bit(0, VOTE, i) != array_bit(0, ID, i);
      $display("vote read: %0d of node 0's bits 0 to 16 differ from its first read", differ);
    end
    expect_seed(1, "vote read of steady cells", 1'b1, SEED_A);
    pulse_sync();
    expect_ports(0, "SYNC after the vote read", 1'b1, 1'b0, loaded_state(ref_seed[0][8:0]));
    expect_ports(1, "SYNC after the vote read", 1'b1, 1'b0, SEED_A[8:0]);

    // PERIOD
    // With d = 0, 511 FRAMEs take each node once round the cycle and back to s. Each hop is one step,
    // so the FRAMEs come SHORT_GAP clocks apart here; the hops with d up to 255 below keep 257.
    seed_cells(0, {8'd0, 9'h0B5});
    seed_cells(1, {8'd0, 9'h100});
    read(2'b11, ID, "ID read with d = 0");
    pulse_sync();
    for (int n = 0; n < NODES; n++)
      for (int v = 0; v < 512; v++)
        seen[n][v] = 1'b0;
    for (int f = 1; f <= STATES; f++) begin
      frame_gap("cycle with d = 0", 2'b11, -1, -1, -1, -1, ID, SHORT_GAP);
      for (int n = 0; n < NODES; n++)
        seen[n][slot[n]] = 1'b1;
    end
    for (int n = 0; n < NODES; n++) begin
      visits = 0;
      for (int v = 1; v < 512; v++)
        visits += seen[n][v];
      expect_that(visits == STATES && !seen[n][0] && slot[n] === (n == 0 ? 9'h0B5 : 9'h100),
                  $sformatf("cycle with d = 0, node %0d: %0d distinct non-zero states in 511 FRAMEs, zero %s, back at %h, expected 511 and %h",
                            n, visits, seen[n][0] ? "seen" : "never seen", slot[n], n == 0 ? 9'h0B5 : 9'h100));
    end
    $display("cycle with d = 0: 511 FRAMEs");

    // ZERO RULE
    // s = 0 loads 0x1FF, so a node with s = 0 walks with one whose s is 0x1FF.
    seed_cells(0, {8'd3, 9'h000});
    seed_cells(1, {8'd3, 9'h1FF});
    read(2'b11, ID, "ID read with s = 0");
    pulse_sync();
    expect_ports(0, "SYNC with s = 0", 1'b1, 1'b0, 9'h1FF);
    expect_ports(1, "SYNC with s = 1FF", 1'b1, 1'b0, 9'h1FF);
    repeat (4) begin
      frame_gap("hop from s = 0", 2'b11);
      expect_that(slot[0] === slot[1], $sformatf("hop from s = 0: SLOT %h, the node with s = 1FF %h", slot[0],
                                                 slot[1]));
    end

    // HOP COUNT
    // d = 0 and 255, then 1 and 128: SLOT changes once, 1 + d clocks after the FRAME.
    seed_cells(0, {8'd0, 9'h0A7});
    seed_cells(1, {8'd255, 9'h133});
    read(2'b11, ID, "ID read with d = 0 and 255");
    pulse_sync();
    repeat (3) frame_gap("hop with d = 0 and 255", 2'b11);
    seed_cells(0, {8'd1, 9'h0A7});
    seed_cells(1, {8'd128, 9'h133});
    read(2'b11, ID, "ID read with d = 1 and 128");
    pulse_sync();
    repeat (3) frame_gap("hop with d = 1 and 128", 2'b11);

    // FRAME WHILE STEPPING
    // Both nodes at d = 255 take 256 steps. FRAMEs 100 and 256 clocks after the first fall in the
    // stepping, the second at its last edge: both are dropped and raise SLOT_ERR, and the hop lands
    // once, at 256 clocks. The FRAME 257 clocks after the first is taken, with SLOT_ERR still high.
    seed_cells(0, {8'd255, 9'h0F0});
    seed_cells(1, {8'd255, 9'h133});
    read(2'b11, ID, "ID read with d = 255 at both nodes");
    pulse_sync();
    frame_gap("hop with FRAMEs while stepping", 2'b11, 100, 256);
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "after FRAMEs while stepping", 1'b1, 1'b1, ref_seq[n][256]);
    frame_gap("hop after dropped FRAMEs", 2'b11);
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "after the hop that follows dropped FRAMEs", 1'b1, 1'b1, ref_seq[n][512 % STATES]);
    pulse_sync();
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "SYNC after dropped FRAMEs", 1'b1, 1'b0, n == 0 ? 9'h0F0 : 9'h133);

    // SYNC WHILE STEPPING, AND WITH A FRAME
    // SYNC abandons the steps: SLOT shows s from the next edge and stays there.
    frame_gap("hop before a SYNC while stepping", 2'b11);
    pulse_frame();
    idle(49);
    pulse_sync();
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "SYNC while stepping", 1'b1, 1'b0, n == 0 ? 9'h0F0 : 9'h133);
    idle(FRAME_GAP);
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "after a SYNC while stepping", 1'b1, 1'b0, n == 0 ? 9'h0F0 : 9'h133);
    // A FRAME in the SYNC's clock is dropped and raises SLOT_ERR, and no steps follow.
    sync  = 1'b1;
    frame = 1'b1;
    next_cycle();
    sync  = 1'b0;
    frame = 1'b0;
    idle(FRAME_GAP);
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "after a SYNC and a FRAME in one clock", 1'b1, 1'b1, n == 0 ? 9'h0F0 : 9'h133);
    pulse_sync();
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "SYNC after a SYNC with a FRAME", 1'b1, 1'b0, n == 0 ? 9'h0F0 : 9'h133);
    frame_gap("hop after a SYNC with a FRAME", 2'b11);

    // S1: READS THAT END IN DIFFERENT FRAMES, BEFORE THE FIRST SYNC
    // Node 0 reads in one frame, node 1 three frames later with the longer vote read. No FRAME
    // moves either node before the SYNC; after it, each follows its own seed's sequence in step.
    reset();
    seed_cells(0, {8'd17, 9'h02D});
    seed_cells(1, {8'd90, 9'h1C6});
    frame_gap("before SYNC, node 0 reads", 2'b00, -1, -1, 0, 10, ID);
    frame_gap("before SYNC", 2'b00);
    frame_gap("before SYNC", 2'b00);
    frame_gap("before SYNC, node 1 reads", 2'b00, -1, -1, 1, 10, VOTE);
    frame_gap("before SYNC", 2'b00);
    frame_gap("before SYNC", 2'b00);
    check_capture(0, ID, "ID read three frames before the other node's");
    check_capture(1, VOTE, "vote read three frames after the other node's");
    pulse_sync();
    expect_ports(0, "one SYNC after reads in different frames", 1'b1, 1'b0, 9'h02D);
    expect_ports(1, "one SYNC after reads in different frames", 1'b1, 1'b0, 9'h1C6);
    repeat (12) frame_gap("in step after one SYNC", 2'b11);

    // S1 AND A NEW READ: READS WHILE HOPPING CHANGE ONLY THE SEED
    // Both nodes hop on their seeds while node 0 reads new cells in one frame and node 1 three
    // frames later; their slots follow the old seeds until one SYNC loads both new ones.
    seed_cells(0, {8'd200, 9'h111});
    seed_cells(1, {8'd73, 9'h0C4});
    frame_gap("hopping, node 0 reads", 2'b11, -1, -1, 0, 10, ID);
    frame_gap("hopping on the old seed", 2'b11);
    frame_gap("hopping on the old seed", 2'b11);
    frame_gap("hopping, node 1 reads", 2'b11, -1, -1, 1, 10, VOTE);
    frame_gap("hopping on the old seed", 2'b11);
    frame_gap("hopping on the old seed", 2'b11);
    check_capture(0, ID, "ID read while hopping");
    check_capture(1, VOTE, "vote read while hopping");
    expect_that(slot[0] === state_after((18 * 18) % STATES, 9'h02D)
                && slot[1] === state_after((91 * 18) % STATES, 9'h1C6),
                $sformatf("hopping on the old seeds after 18 frames: SLOT %h and %h, expected %h and %h",
                          slot[0], slot[1], state_after((18 * 18) % STATES, 9'h02D),
                          state_after((91 * 18) % STATES, 9'h1C6)));
    pulse_sync();
    expect_ports(0, "one SYNC after reads while hopping", 1'b1, 1'b0, 9'h111);
    expect_ports(1, "one SYNC after reads while hopping", 1'b1, 1'b0, 9'h0C4);
    for (int f = 1; f <= 12; f++) begin
      frame_gap("in step on the new seeds", 2'b11);
      expect_that(slot[0] === state_after((201 * f) % STATES, 9'h111)
                  && slot[1] === state_after((74 * f) % STATES, 9'h0C4),
                  $sformatf("in step on the new seeds, frame %0d: SLOT %h and %h, expected %h and %h", f,
                            slot[0], slot[1], state_after((201 * f) % STATES, 9'h111),
                            state_after((74 * f) % STATES, 9'h0C4)));
    end

    // RESET WHILE STEPPING WITH SLOT_ERR HIGH
    frame = 1'b1;
    next_cycle();
    next_cycle();
    frame = 1'b0;
    idle(20);
    for (int n = 0; n < NODES; n++)
      expect_that(slot_err[n] === 1'b1, $sformatf("FRAME in the first step, node %0d: SLOT_ERR %b, expected 1", n,
                                                  slot_err[n]));
    rst_n = 1'b0;
    #1;
    expect_cleared("reset while stepping with SLOT_ERR high");
    idle(2);
    rst_n = 1'b1;
    idle(FRAME_GAP);
    expect_cleared("a hop's length after a reset while stepping");
    pulse_sync();
    for (int n = 0; n < NODES; n++)
      expect_ports(n, "SYNC after a reset", 1'b0, 1'b1, 9'd0);
    idle(3);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
