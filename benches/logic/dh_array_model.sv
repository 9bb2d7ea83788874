// Behavioural model of the Dhomark array, its columns and output latches, for simulation only.

`timescale 1ns / 1ps

module dh_array_model #(
    parameter string CELLS = "tests/cases/logic_array.mem"  // +cells=PATH overrides
) (
    input  logic [7:0] trig,
    input  logic       skl_en,
    input  logic       skr_en,
    input  logic [7:0] wl_en,
    input  logic       blpre_n,
    input  logic       sae,
    output logic [7:0] q
);

  // One line a cell, bits N L R: the bit of a normal read, with the skew left, with the skew right
  logic [2:0] cells [0:63];
  logic [7:0] latched [0:7];       // settled state of each row's cells
  realtime    skew_changed;        // time of the last skew enable change
  string      path;

  // A data line is three binary digits, with nothing after them but blanks
  function automatic logic well_formed(string line);
    int last;
    last = line.len() - 1;
    while (last >= 0 && (line[last] == " " || line[last] == "\t" || line[last] == "\n"
                         || line[last] == "\r"))
      last--;
    if (last != 2)
      return 1'b0;
    for (int i = 0; i <= 2; i++)
      if (line[i] != "0" && line[i] != "1")
        return 1'b0;
    return 1'b1;
  endfunction

  // CELL FILE
  // $readmemb neither fails on a missing file nor notices extra or long lines, so the lines are
  // checked first.
  initial begin
    int    file;
    int    lines;
    int    marginal;
    string line;

    if (!$value$plusargs("cells=%s", path))
      path = CELLS;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "array model: cannot open the cell file %s", path);
    lines = 0;
    while ($fgets(line, file) > 0) begin
      if (line.substr(0, 1) == "//" || line == "\n")
        continue;
      if (!well_formed(line))
        $fatal(1, "array model: %s has a malformed line: %s", path, line);
      lines++;
    end
    $fclose(file);
    if (lines != 64)
      $fatal(1, "array model: %s holds %0d data lines, 64 due", path, lines);

    $readmemb(path, cells);
    marginal = 0;
    for (int i = 0; i < 64; i++) begin
      if ($isunknown(cells[i]))
        $fatal(1, "array model: %s has no valid line for cell %0d", path, i);
      if (cells[i][1] != cells[i][0])
        marginal++;
    end
    $display("array model: 64 cells from %s, %0d marginal", path, marginal);
  end

  function automatic logic normal_bit(int i);
    return cells[i][2];
  endfunction

  function automatic logic left_bit(int i);
    return cells[i][1];
  endfunction

  function automatic logic right_bit(int i);
    return cells[i][0];
  endfunction

  // GENERATION
  // A cell settles within nanoseconds of its TRIG edge and then holds as a static latch, so the
  // skew at the rising edge sets the bit. A skew change in the same instant leaves the bit unknown,
  // as does a falling TRIG, which precharges the row.
  always @(skl_en or skr_en)
    skew_changed = $realtime;

  for (genvar r = 0; r < 8; r++) begin : rows
    always @(trig[r]) begin
      realtime rose;
      rose = $realtime;
      #0.01;
      if (trig[r] !== 1'b1 || skew_changed >= rose)
        latched[r] = 'x;
      else
        for (int c = 0; c < 8; c++)
          case ({skl_en, skr_en})
            2'b00:   latched[r][c] = normal_bit(8 * r + c);
            2'b10:   latched[r][c] = left_bit(8 * r + c);
            2'b01:   latched[r][c] = right_bit(8 * r + c);
            default: latched[r][c] = 1'bx;
          endcase
    end
  end

  // READ
  // The sense amplifiers resolve the bitline split of the one selected row. With no row, two rows,
  // a row that is not generated or bitlines still in precharge, the split is undefined.
  always @(posedge sae) begin
    #0.01;
    if (blpre_n === 1'b1 && $onehot(wl_en) && (trig & wl_en) == wl_en) begin
      for (int r = 0; r < 8; r++)
        if (wl_en[r])
          q = latched[r];
    end else begin
      q = 'x;
    end
  end

endmodule
