// Behavioural model of the Dhomark array, its columns and output latches, for simulation only.

`timescale 1ns / 1ps

module dh_array_model #(
    parameter int    ROWS  = 8,
    parameter string CELLS = ""     // +cells=PATH overrides; empty for the committed file of ROWS
) (
    input  logic [ROWS-1:0] trig,
    input  logic            skl_en,
    input  logic            skr_en,
    input  logic [ROWS-1:0] wl_en,
    input  logic            blpre_n,
    input  logic            sae,
    output logic [7:0]      q
);

  // Each cell holds READS bits for each skew state (0 none, 1 left, 2 right), bit g for the
  // generation g of its row in that state since the last rewind, counted modulo READS.
  localparam int READS = 5;
  localparam int CELL_COUNT = 8 * ROWS;
  logic [READS-1:0] reads [0:CELL_COUNT-1][0:2];
  int         generation [0:ROWS-1][0:2];  // generations of each row in each skew state
  logic [7:0] latched [0:ROWS-1];          // settled state of each row's cells
  realtime    skew_changed;        // time of the last skew enable change
  string      path;

  function automatic string trimmed(string line);
    int last;
    last = line.len() - 1;
    while (last >= 0 && (line[last] == " " || line[last] == "\t" || line[last] == "\n"
                         || line[last] == "\r"))
      last--;
    return line.substr(0, last);
  endfunction

  function automatic logic binary(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != "0" && text[i] != "1")
        return 1'b0;
    return 1'b1;
  endfunction

  // A data line is either three binary digits N L R, a steady cell, or three groups of READS
  // binary digits for none, left and right, each in generation order, with one blank between.
  function automatic logic well_formed(string line);
    string text;
    text = trimmed(line);
    if (text.len() == 3)
      return binary(text);
    if (text.len() != 3 * READS + 2 || text[READS] != " " || text[2 * READS + 1] != " ")
      return 1'b0;
    return binary({text.substr(0, READS - 1), text.substr(READS + 1, 2 * READS),
                   text.substr(2 * READS + 2, 3 * READS + 1)});
  endfunction

  function automatic void set_line(int i, string line);
    string text;
    text = trimmed(line);
    for (int s = 0; s < 3; s++)
      for (int g = 0; g < READS; g++)
        if (text.len() == 3)
          reads[i][s][g] = text[s] == "1";
        else
          reads[i][s][g] = text[s * (READS + 1) + g] == "1";
  endfunction

  // A steady cell from its bits N L R
  function automatic void set_cell(int i, logic [2:0] nlr);
    reads[i][0] = {READS{nlr[2]}};
    reads[i][1] = {READS{nlr[1]}};
    reads[i][2] = {READS{nlr[0]}};
  endfunction

  // The bench rewinds the generation counts at each accepted start.
  function automatic void rewind();
    for (int r = 0; r < ROWS; r++)
      for (int s = 0; s < 3; s++)
        generation[r][s] = 0;
  endfunction

  // CELL FILE
  function automatic void load(string file_path);
    int    file;
    int    lines;
    int    marginal;
    int    noisy;
    string line;

    file = $fopen(file_path, "r");
    if (file == 0)
      $fatal(1, "array model: cannot open the cell file %s", file_path);
    lines = 0;
    while ($fgets(line, file) > 0) begin
      if (line.substr(0, 1) == "//" || line == "\n")
        continue;
      if (!well_formed(line))
        $fatal(1, "array model: %s has a malformed line: %s", file_path, line);
      if (lines < CELL_COUNT)
        set_line(lines, line);
      lines++;
    end
    $fclose(file);
    if (lines != CELL_COUNT)
      $fatal(1, "array model: %s holds %0d data lines, %0d due", file_path, lines, CELL_COUNT);

    marginal = 0;
    noisy    = 0;
    for (int i = 0; i < CELL_COUNT; i++) begin
      if (left_bit(i) != right_bit(i))
        marginal++;
      for (int s = 0; s < 3; s++)
        if (reads[i][s] != '0 && reads[i][s] != '1) begin
          noisy++;
          break;
        end
    end
    rewind();
    $display("array model: %0d cells from %s, %0d marginal, %0d noisy", CELL_COUNT, file_path, marginal,
             noisy);
  endfunction

  initial begin
    if ($value$plusargs("cells=%s", path))
      ;
    else if (CELLS != "")
      path = CELLS;
    else
      path = ROWS == 8 ? "tests/cases/logic_array.mem" : "tests/cases/logic_array128.mem";
    load(path);
  end

  // Bit of cell i in skew state s at generation g
  function automatic logic read_bit(int i, int s, int g);
    return reads[i][s][g % READS];
  endfunction

  // Bits of the first generation, which are all an ID or a mask read sees after a rewind
  function automatic logic normal_bit(int i);
    return read_bit(i, 0, 0);
  endfunction

  function automatic logic left_bit(int i);
    return read_bit(i, 1, 0);
  endfunction

  function automatic logic right_bit(int i);
    return read_bit(i, 2, 0);
  endfunction

  // GENERATION
  // A cell settles within nanoseconds of its TRIG edge and then holds as a static latch, so the
  // skew at the rising edge sets the bit. A skew change in the same instant leaves the bit unknown,
  // as does a falling TRIG, which precharges the row.
  always @(skl_en or skr_en)
    skew_changed = $realtime;

  for (genvar r = 0; r < ROWS; r++) begin : rows
    always @(trig[r]) begin
      realtime rose;
      rose = $realtime;
      #0.01;
      if (trig[r] !== 1'b1 || skew_changed >= rose) begin
        latched[r] = 'x;
      end else begin
        int s;
        case ({skl_en, skr_en})
          2'b00:   s = 0;
          2'b10:   s = 1;
          2'b01:   s = 2;
          default: s = -1;
        endcase
        if (s < 0) begin
          latched[r] = 'x;
        end else begin
          for (int c = 0; c < 8; c++)
            latched[r][c] = read_bit(8 * r + c, s, generation[r][s]);
          generation[r][s]++;
        end
      end
    end
  end

  // READ
  // The sense amplifiers resolve the bitline split of the one selected row. With no row, two rows,
  // a row that is not generated or bitlines still in precharge, the split is undefined.
  always @(posedge sae) begin
    #0.01;
    if (blpre_n === 1'b1 && $onehot(wl_en) && (trig & wl_en) == wl_en) begin
      for (int r = 0; r < ROWS; r++)
        if (wl_en[r])
          q = latched[r];
    end else begin
      q = 'x;
    end
  end

endmodule
