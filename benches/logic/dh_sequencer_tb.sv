// Self-checking testbench of dh_sequencer around the behavioural array model.

`timescale 1ns / 1ps

module dh_sequencer_tb #(
    parameter int ROWS = 8
);

  localparam realtime PERIOD        = 1000.0;          // 1 MHz
  localparam int      CELLS         = 8 * ROWS;
  localparam int      ID_CYCLES     = 8 * ROWS + 5;    // accepting edge to the edge where busy falls
  localparam int      MASK_CYCLES   = 14 * ROWS + 7;
  localparam int      VOTE_CYCLES   = 25 * ROWS + 8;
  localparam int      SCREEN_CYCLES = 70 * ROWS + 7;
  localparam int      SPARE         = 50;              // cycles past its length before a read counts as hung
  localparam int      TEST_LIMIT    = 9000 * ROWS / 8; // cycles of the whole test
  localparam int      N             = 5;               // reads of a row in the vote modes

  // Resets in the middle of a read fall in this row, which sets the row counter's top bit at 16 rows.
  localparam int      RESET_ROW     = ROWS - 5;

  // Modes: bit 0 is test, bit 1 is vote
  localparam int ID = 0, MASK = 1, VOTE = 2, SCREEN = 3;

  // Cycles of a read in each mode, and trig rises of a row in one read
  function automatic int CYCLES(int mode);
    case (mode)
      ID:      return ID_CYCLES;
      MASK:    return MASK_CYCLES;
      VOTE:    return VOTE_CYCLES;
      default: return SCREEN_CYCLES;
    endcase
  endfunction

  function automatic int GENERATIONS(int mode);
    return mode == ID ? 1 : mode == MASK ? 2 : mode == VOTE ? N : 2 * N;
  endfunction

  logic            clk, rst_n, start, test, vote;
  logic [7:0]      q;
  logic [ROWS-1:0] trig, wl_en;
  logic            skl_en, skr_en, blpre_n, sae, sdo, sdo_valid, busy, done;

  int failures;
  int checks;
  string noisy_path;

  dh_sequencer #(.ROWS(ROWS)) sequencer (.*);
  dh_array_model #(.ROWS(ROWS)) array (.*);

  function automatic string skew_name(logic left, logic right);
    case ({left, right})
      2'b00:   return "none";
      2'b10:   return "left";
      2'b01:   return "right";
      2'b11:   return "both";
      default: return "unknown";
    endcase
  endfunction

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / PERIOD, message);
  endfunction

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
  // Cycle n of a read is the clock period after edge n, edge 0 being the edge that accepts start.
  logic  ref_active;
  int    ref_mode;                 // ID, MASK, VOTE or SCREEN
  logic  ref_done;
  int    ref_cycle;
  string ref_label;
  string read_label;               // set by the stimulus before each start
  logic  reset_seen;
  int    bits_expected;
  int    bits_matched;
  int    generations [0:ROWS-1];   // trig rises of each row in the read
  // The bench's own count of the reads of each cell in the vote modes: ones of the vote read,
  // pairs whose left and right reads differ in the screen, and reads seen
  int    ones [0:CELLS-1];
  int    reads_seen [0:CELLS-1];
  logic  left_read [0:CELLS-1];

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_active = 1'b0;
      ref_done   = 1'b0;
    end else if (ref_active) begin
      ref_cycle++;
      if (ref_cycle == CYCLES(ref_mode)) begin
        ref_active = 1'b0;
        ref_done   = 1'b1;
      end
    end else if (start) begin
      ref_active    = 1'b1;
      ref_mode      = {vote, test};
      ref_cycle     = 0;
      ref_done      = 1'b0;
      ref_label     = read_label;
      bits_expected = 0;
      bits_matched  = 0;
      for (int r = 0; r < ROWS; r++)
        generations[r] = 0;
      for (int i = 0; i < CELLS; i++) begin
        ones[i]       = 0;
        reads_seen[i] = 0;
      end
      array.rewind();
    end
  end

  // OWN COUNT
  // q of each read in the vote modes, once the model has driven it after sae rises. In the
  // screen, odd reads of a row are the left ones and even reads the right ones.
  always @(posedge sae) begin
    #0.1;
    if (ref_active && ref_mode >= VOTE && $onehot(wl_en))
      for (int r = 0; r < ROWS; r++)
        if (wl_en[r])
          for (int c = 0; c < 8; c++) begin
            int i;
            i = 8 * r + c;
            reads_seen[i]++;
            if (ref_mode == VOTE)
              ones[i] += q[c] === 1'b1;
            else if (reads_seen[i] % 2 == 1)
              left_read[i] = q[c];
            else
              ones[i] += (q[c] ^ left_read[i]) === 1'b1;
          end
  end

  // Bit of the row's result from the bench's own count: the majority of N reads, or the OR of N
  // XORs (any differing pair)
  function automatic logic counted_bit(int i);
    return ref_mode == VOTE ? 2 * ones[i] > N : ones[i] > 0;
  endfunction

  // The same from the cell file's reads
  function automatic logic file_bit(int mode, int i);
    int count;
    count = 0;
    for (int g = 0; g < N; g++)
      if (mode == VOTE)
        count += array.read_bit(i, 0, g);
      else
        count += array.read_bit(i, 1, g) ^ array.read_bit(i, 2, g);
    return mode == VOTE ? 2 * count > N : count > 0;
  endfunction

  function automatic logic mask_bit(int i);
    return array.left_bit(i) ^ array.right_bit(i);
  endfunction

  typedef struct packed {
    logic [ROWS-1:0] trig;
    logic [ROWS-1:0] wl_en;
    logic            skl_en;
    logic            skr_en;
    logic            blpre_n;
    logic            sae;
    logic            sdo;
    logic            sdo_valid;
    logic [7:0]      bit_index;
  } expected_t;

  // Idle: every output low but blpre_n
  function automatic expected_t expect_idle();
    expected_t e;
    e         = '0;
    e.blpre_n = 1'b1;
    return e;
  endfunction

  // ID read, after the cycle table of the sequencer's documentation
  function automatic expected_t expect_id(int n);
    expected_t e;
    int r, p;
    e = expect_idle();
    if (n >= 1 && n <= 8 * ROWS) begin
      r = (n - 1) / 8;
      p = n - 8 * r;
      e.trig    = ROWS'(p <= 4) << r;
      e.blpre_n = p != 2;
      e.wl_en   = ROWS'(p == 3 || p == 4) << r;
      e.sae     = p == 4;
    end
    if (n >= 5 && n <= CELLS + 4) begin
      e.bit_index = n - 5;
      e.sdo_valid = 1'b1;
      e.sdo       = array.normal_bit(n - 5);
    end
    return e;
  endfunction

  // mask read
  function automatic expected_t expect_mask(int n);
    expected_t e;
    int r, p, m;
    e = expect_idle();
    if (n >= 1 && n <= 14 * ROWS) begin
      r = (n - 1) / 14;
      p = n - 14 * r;
      e.skl_en  = p <= 6;
      e.skr_en  = p >= 8 && p <= 13;
      e.trig    = ROWS'((p >= 2 && p <= 5) || (p >= 9 && p <= 12)) << r;
      e.blpre_n = p != 3 && p != 10;
      e.wl_en   = ROWS'(p == 4 || p == 5 || p == 11 || p == 12) << r;
      e.sae     = p == 5 || p == 12;
    end
    m = n - 13;
    if (m >= 0 && m % 14 < 8 && m / 14 < ROWS) begin
      e.bit_index = 8 * (m / 14) + m % 14;
      e.sdo_valid = 1'b1;
      e.sdo       = mask_bit(e.bit_index);
    end
    return e;
  endfunction

  // vote read: each row is N generations of five steps, as steps 1 to 5 of the ID read
  function automatic expected_t expect_vote(int n);
    expected_t e;
    int r, p, m;
    e = expect_idle();
    if (n >= 1 && n <= 5 * N * ROWS) begin
      r = (n - 1) / (5 * N);
      p = (n - 1) % 5 + 1;
      e.trig    = ROWS'(p <= 4) << r;
      e.blpre_n = p != 2;
      e.wl_en   = ROWS'(p == 3 || p == 4) << r;
      e.sae     = p == 4;
    end
    m = n - 5 * N;
    if (m >= 0 && m % (5 * N) < 8 && m / (5 * N) < ROWS) begin
      e.bit_index = 8 * (m / (5 * N)) + m % (5 * N);
      e.sdo_valid = 1'b1;
      e.sdo       = counted_bit(e.bit_index);
    end
    return e;
  endfunction

  // repeated screen: each row is N pairs of skew-left and skew-right generations, each pair as
  // the 14 steps of the mask read
  function automatic expected_t expect_screen(int n);
    expected_t e;
    int r, p, m;
    e = expect_idle();
    if (n >= 1 && n <= ROWS * 14 * N) begin
      r = (n - 1) / (14 * N);
      p = (n - 1) % 14 + 1;
      e.skl_en  = p <= 6;
      e.skr_en  = p >= 8 && p <= 13;
      e.trig    = ROWS'((p >= 2 && p <= 5) || (p >= 9 && p <= 12)) << r;
      e.blpre_n = p != 3 && p != 10;
      e.wl_en   = ROWS'(p == 4 || p == 5 || p == 11 || p == 12) << r;
      e.sae     = p == 5 || p == 12;
    end
    m = n - (14 * N - 1);
    if (m >= 0 && m % (14 * N) < 8 && m / (14 * N) < ROWS) begin
      e.bit_index = 8 * (m / (14 * N)) + m % (14 * N);
      e.sdo_valid = 1'b1;
      e.sdo       = counted_bit(e.bit_index);
    end
    return e;
  endfunction

  function automatic void compare(string where, string name, logic actual, logic expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s: %s is %b, expected %b", where, name, actual, expected));
  endfunction

  function automatic void compare_row(string where, string name, logic [ROWS-1:0] actual,
                                      logic [ROWS-1:0] expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s: %s is %b, expected %b", where, name, actual, expected));
  endfunction

  function automatic void check_outputs();
    expected_t e;
    logic      e_busy, e_done;
    string     where;

    e      = expect_idle();
    e_busy = 1'b0;
    e_done = ref_done;
    where  = "idle";
    if (rst_n !== 1'b1)
      where = "in reset";
    if (ref_active) begin
      case (ref_mode)
        ID:      e = expect_id(ref_cycle);
        MASK:    e = expect_mask(ref_cycle);
        VOTE:    e = expect_vote(ref_cycle);
        default: e = expect_screen(ref_cycle);
      endcase
      e_busy = 1'b1;
      where  = $sformatf("%s, cycle %0d", ref_label, ref_cycle);
    end

    compare_row(where, "trig", trig, e.trig);
    compare_row(where, "wl_en", wl_en, e.wl_en);
    compare(where, "skl_en", skl_en, e.skl_en);
    compare(where, "skr_en", skr_en, e.skr_en);
    compare(where, "blpre_n", blpre_n, e.blpre_n);
    compare(where, "sae", sae, e.sae);
    compare(where, "sdo_valid", sdo_valid, e.sdo_valid);
    if (e.sdo_valid)
      compare($sformatf("%s, bit %0d", where, e.bit_index), "sdo", sdo, e.sdo);
    else
      compare(where, "sdo", sdo, e.sdo);
    compare(where, "busy", busy, e_busy);
    compare(where, "done", done, e_done);

    if (e.sdo_valid) begin
      bits_expected++;
      if (sdo_valid === 1'b1 && sdo === e.sdo)
        bits_matched++;
    end
  endfunction

  // Mid-cycle, and just after an asynchronous reset
  always @(negedge clk)
    if (reset_seen === 1'b1)
      check_outputs();

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    #1;
    check_outputs();
  end

  // CONTROL RULES
  // Checked at every change of a macro control, once the change has settled.
  logic [ROWS-1:0] was_trig;
  logic            was_skl, was_skr, was_blpre_n, was_sae;

  always @(trig or skl_en or skr_en or wl_en or blpre_n or sae) begin
    #0.1;
    if (reset_seen === 1'b1 && rst_n === 1'b1) begin
      if ((skl_en !== was_skl || skr_en !== was_skr) && (was_trig !== '0 || trig !== '0))
        fail($sformatf("skew went from %s to %s with trig %b before and %b after",
                       skew_name(was_skl, was_skr), skew_name(skl_en, skr_en), was_trig, trig));
      if (skl_en === 1'b1 && skr_en === 1'b1)
        fail("skl_en and skr_en both high");
      if ($countones(trig) > 1)
        fail($sformatf("trig %b has more than one row high", trig));
      if ((wl_en & ~trig) !== '0)
        fail($sformatf("wl_en %b outside trig %b", wl_en, trig));
      if (sae === 1'b1 && blpre_n !== 1'b1)
        fail("sae high while blpre_n is low");
      if (sae === 1'b1 && was_sae !== 1'b1 && was_blpre_n !== 1'b1)
        fail("sae rose in the same instant as blpre_n");
      if (sae === 1'b1 && was_sae !== 1'b1 && !$onehot(wl_en))
        fail($sformatf("sae rose with wl_en %b", wl_en));

      // Skew of each generation: none in the ID and vote reads, left then right in each pair of
      // the mask read and the screen
      for (int r = 0; r < ROWS; r++)
        if (trig[r] === 1'b1 && was_trig[r] !== 1'b1 && ref_active) begin
          generations[r]++;
          if (ref_mode % 2 == 0 && {skl_en, skr_en} !== 2'b00)
            fail($sformatf("row %0d generated with skew %s in an ID or vote read", r,
                           skew_name(skl_en, skr_en)));
          if (ref_mode % 2 == 1 && generations[r] % 2 == 1 && {skl_en, skr_en} !== 2'b10)
            fail($sformatf("row %0d, generation %0d with skew %s, expected left", r,
                           generations[r], skew_name(skl_en, skr_en)));
          if (ref_mode % 2 == 1 && generations[r] % 2 == 0 && {skl_en, skr_en} !== 2'b01)
            fail($sformatf("row %0d, generation %0d with skew %s, expected right", r,
                           generations[r], skew_name(skl_en, skr_en)));
          if (generations[r] > GENERATIONS(ref_mode))
            fail($sformatf("row %0d generated %0d times", r, generations[r]));
        end
    end
    was_trig    = trig;
    was_skl     = skl_en;
    was_skr     = skr_en;
    was_blpre_n = blpre_n;
    was_sae     = sae;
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

  // One read from start to the first drive point with busy low. rst_n is held low for two cycles
  // from reset_cycle, and a start with the other mode is raised in each of the extra_start cycles.
  // Cycle n here is the cycle of the reference, counted from the accepting edge.
  task automatic run_read(input int mode, input string label, input int reset_cycle = -1,
                          input int extra_start_1 = -1, input int extra_start_2 = -1,
                          input int extra_start_3 = -1);
    int n;
    int ended;

    read_label = label;
    start = 1'b1;
    {vote, test} = 2'(mode);
    ended = 0;
    for (n = 0; n <= CYCLES(mode) + SPARE; n++) begin
      next_cycle();
      start = 1'b0;
      {vote, test} = 2'(mode);
      if (n == extra_start_1 || n == extra_start_2 || n == extra_start_3) begin
        start = 1'b1;
        {vote, test} = ~2'(mode);
      end
      if (n == reset_cycle)
        rst_n = 1'b0;
      if (n == reset_cycle + 2)
        rst_n = 1'b1;
      if (busy === 1'b0 && rst_n === 1'b1 && n >= reset_cycle + 2) begin
        ended = 1;
        break;
      end
    end
    start = 1'b0;

    if (!ended) begin
      fail($sformatf("%s: busy still high after %0d cycles", label, CYCLES(mode) + SPARE));
      rst_n = 1'b0;
      next_cycle();
      rst_n = 1'b1;
    end else if (reset_cycle < 0) begin
      if (bits_expected != CELLS || bits_matched != CELLS)
        fail($sformatf("%s: %0d of %0d bits as expected, %0d due", label, bits_matched, bits_expected,
                       CELLS));
      for (int r = 0; r < ROWS; r++)
        if (generations[r] != GENERATIONS(mode))
          fail($sformatf("%s: row %0d generated %0d times", label, r, generations[r]));
      // The bench's own count against the cell file
      if (mode >= VOTE)
        for (int i = 0; i < CELLS; i++) begin
          checks++;
          if (reads_seen[i] != GENERATIONS(mode) || counted_bit(i) !== file_bit(mode, i))
            fail($sformatf("%s: cell %0d, %0d reads counted with result %b, the cell file gives %b",
                           label, i, reads_seen[i], counted_bit(i), file_bit(mode, i)));
        end
    end
    $display("%s: %0d of %0d bits as expected, %0d failures so far", label, bits_matched,
             bits_expected, failures);
    if (ended && reset_cycle < 0)
      $display("%s: busy fell at edge %0d", label, n);
  endtask

  // SECOND PATTERN
  // Distinct rows, each asymmetric about its middle column, and one to three marginal cells a row.
  task automatic load_pattern();
    logic [127:0] normal, marginal;
    normal   = 128'h8E71_6C59_473E_2B1D_F0E1_D2C3_B4A5_9687;
    marginal = 128'hC102_0408_1020_4080_8340_2010_0804_0201;
    for (int i = 0; i < CELLS; i++)
      array.set_cell(i, marginal[i] ? {normal[i], 2'b01} : {3{normal[i]}});
  endtask

  initial begin
    #(PERIOD / 4);
    rst_n = 1'b0;
    start = 1'b0;
    test  = 1'b0;
    vote  = 1'b0;
    idle(3);
    rst_n = 1'b1;
    idle(3);

    // NORMAL OPERATION
    run_read(1'b0, "ID read");
    idle(2);
    run_read(1'b1, "mask read");
    idle(2);

    // START WHILE BUSY
    run_read(1'b0, "ID read with starts while busy", -1, 3, 30, ID_CYCLES - 1);
    idle(2);
    run_read(1'b1, "mask read with starts while busy", -1, 7, 60, MASK_CYCLES - 1);
    idle(2);

    // RESET IN A READ
    run_read(1'b1, $sformatf("mask read reset in row %0d", RESET_ROW), 14 * RESET_ROW + 5);
    idle(3);
    run_read(1'b0, "ID read after a reset");
    idle(2);
    run_read(1'b0, $sformatf("ID read reset in row %0d", RESET_ROW), 8 * RESET_ROW + 3);
    idle(3);
    run_read(1'b1, "mask read after a reset");
    idle(2);
    run_read(1'b0, "ID read reset while shifting", ID_CYCLES - 3);
    idle(3);
    run_read(1'b0, "ID read after a reset while shifting");

    // BACK TO BACK
    run_read(1'b1, "mask read after an ID read");
    run_read(1'b0, "ID read after a mask read");
    idle(2);

    // SECOND PATTERN
    load_pattern();
    run_read(1'b0, "ID read of the second pattern");
    run_read(1'b1, "mask read of the second pattern");
    idle(3);

    // VOTE MODES ON NOISY CELLS
    // Cells whose reads differ from one generation to the next, from the noisy cell file
    if (!$value$plusargs("noisy=%s", noisy_path))
      $fatal(1, "no noisy cell file: pass +noisy=PATH");
    array.load(noisy_path);
    run_read(VOTE, "vote read");
    idle(2);
    run_read(SCREEN, "repeated screen");
    idle(2);
    run_read(VOTE, "vote read with starts while busy", -1, 3, 100, VOTE_CYCLES - 1);
    idle(2);
    run_read(SCREEN, $sformatf("repeated screen reset in row %0d", RESET_ROW), 70 * RESET_ROW + 20);
    idle(3);
    run_read(VOTE, $sformatf("vote read reset in row %0d", RESET_ROW), 25 * RESET_ROW + 5);
    idle(3);
    run_read(SCREEN, "repeated screen after a reset");
    run_read(ID, "ID read after a screen");
    run_read(VOTE, "vote read after an ID read");
    run_read(MASK, "mask read after a vote read");
    run_read(SCREEN, "repeated screen after a mask read");
    idle(3);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
