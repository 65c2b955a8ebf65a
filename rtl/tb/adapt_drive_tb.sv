// adapt_drive_tb: one adaptation on measured eyes and thresholds
//
// +samples=PATH     8 lines (slope codes 0..7) of 127 numbers: comparator input in mV at the
//                   clock's phase for PRBS7 bit positions 0..126
// +thresholds=PATH  the data comparator's threshold in mV, then 64 lines "code threshold_mv"
//                   for the monitor's codes -32..31 in order
// +slope_in=N       fixed-code input during the scan (default 4)
// Prints "adapted_code = N", "eye_steps = N", "adapt_cycles = N" (clock edges from the rise of
// adapt_en to adapt_done), then "adapt drive finished". Stops with $fatal on a missing, short
// or garbled file.

`timescale 1ns / 1ps

module adapt_drive_tb;

  localparam int CYCLE_LIMIT = 20000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       adapt_en = 1'b0;
  logic [2:0] slope_in = 3'd4;
  logic       cmp, mon;
  logic [2:0] slope;
  logic [4:0] dac;
  logic       cal_short, cal_done;
  logic [5:0] thr;
  logic       mon_en, adapt_done;
  logic [6:0] eye_steps;
  logic       chg, kick;

  always #5 clk = ~clk;

  smirel_ctrl dut (.clk, .rst_n, .cal_en, .adapt_en, .slope_in, .cmp, .mon, .pd(1'b0), .slope, .dac,
                   .cal_short, .cal_done, .thr, .mon_en, .adapt_done, .eye_steps, .chg, .kick);
  eye_model eye (.clk, .slope, .thr, .mon_en, .cmp, .mon);

  // ---- Reading ----

  string tokens[$];

  // Split a line at blanks into tokens.
  task automatic split(input string line);
    string word;
    byte ch;
    tokens.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      ch = line[i];
      if (ch == " " || ch == "\t" || ch == "\n" || ch == "\r") begin
        if (word.len() > 0) tokens.push_back(word);
        word = "";
      end else begin
        word = {word, string'(ch)};
      end
    end
    if (word.len() > 0) tokens.push_back(word);
  endtask

  // A number made of digits, sign, point and exponent only, read whole and finite.
  function automatic real number_of(input string word, input string where);
    real value;
    string rest;
    byte ch;
    for (int i = 0; i < word.len(); i++) begin
      ch = word[i];
      if (!((ch >= "0" && ch <= "9") || ch == "+" || ch == "-" || ch == "." || ch == "e" || ch == "E"))
        $fatal(1, "adapt drive: %s: '%s' is not a number", where, word);
    end
    if ($sscanf(word, "%f%s", value, rest) != 1)
      $fatal(1, "adapt drive: %s: '%s' is not a number", where, word);
    if (value != value || value > 1.0e9 || value < -1.0e9)
      $fatal(1, "adapt drive: %s: '%s' is out of range", where, word);
    return value;
  endfunction

  // The next line that is not blank, split into tokens; found = 0 at the end of the file.
  task automatic next_line(input int fd, inout int line_no, output bit found);
    string line;
    found = 1'b0;
    while (!found && !$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;
      split(line);
      found = (tokens.size() > 0);
    end
  endtask

  task automatic read_samples(input string path);
    int fd, line_no;
    bit found;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "adapt drive: cannot open samples file '%s'", path);
    line_no = 0;
    for (int code = 0; code < 8; code++) begin
      next_line(fd, line_no, found);
      if (!found)
        $fatal(1, "adapt drive: %s: %0d lines of samples, expected 8", path, code);
      if (tokens.size() != 127)
        $fatal(1, "adapt drive: %s line %0d: %0d numbers, expected 127", path, line_no, tokens.size());
      for (int p = 0; p < 127; p++)
        eye.sample_mv[code][p] = number_of(tokens[p], $sformatf("%s line %0d", path, line_no));
    end
    next_line(fd, line_no, found);
    if (found)
      $fatal(1, "adapt drive: %s line %0d: more than 8 lines of samples", path, line_no);
    $fclose(fd);
  endtask

  task automatic read_thresholds(input string path);
    int fd, line_no;
    bit found;
    real code;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "adapt drive: cannot open thresholds file '%s'", path);
    line_no = 0;
    next_line(fd, line_no, found);
    if (!found) $fatal(1, "adapt drive: %s is empty", path);
    if (tokens.size() != 1)
      $fatal(1, "adapt drive: %s line %0d: %0d numbers, expected the data comparator's threshold",
             path, line_no, tokens.size());
    eye.cmp_threshold_mv = number_of(tokens[0], $sformatf("%s line %0d", path, line_no));
    for (int k = 0; k < 64; k++) begin
      next_line(fd, line_no, found);
      if (!found)
        $fatal(1, "adapt drive: %s: %0d monitor thresholds, expected 64", path, k);
      if (tokens.size() != 2)
        $fatal(1, "adapt drive: %s line %0d: %0d numbers, expected 'code threshold_mv'", path, line_no,
               tokens.size());
      code = number_of(tokens[0], $sformatf("%s line %0d", path, line_no));
      if (code != k - 32)
        $fatal(1, "adapt drive: %s line %0d: code %s, expected %0d", path, line_no, tokens[0], k - 32);
      eye.mon_threshold_mv[k] = number_of(tokens[1], $sformatf("%s line %0d", path, line_no));
    end
    next_line(fd, line_no, found);
    if (found)
      $fatal(1, "adapt drive: %s line %0d: more than 64 monitor thresholds", path, line_no);
    $fclose(fd);
  endtask

  // ---- Run ----

  string samples_path, thresholds_path;
  int    slope_arg, n;

  initial begin
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "adapt drive: no +samples=PATH");
    if (!$value$plusargs("thresholds=%s", thresholds_path)) $fatal(1, "adapt drive: no +thresholds=PATH");
    if (!$value$plusargs("slope_in=%d", slope_arg)) slope_arg = 4;
    if (slope_arg < 0 || slope_arg > 7) $fatal(1, "adapt drive: slope_in %0d out of 0..7", slope_arg);
    slope_in = slope_arg[2:0];

    // Comparators as measured: decision k at edge k on position (20 k) mod 127, no settling.
    eye.first_position = 0;
    eye.slope_settle_ns = 0.0;
    eye.thr_settle_ns = 0.0;
    read_samples(samples_path);
    read_thresholds(thresholds_path);

    // Reset, release, the charge window, then one adaptation.
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    n = 0;
    while (n < CYCLE_LIMIT && chg !== 1'b0) begin
      @(posedge clk);
      n++;
      #1;
    end
    if (chg !== 1'b0) $fatal(1, "adapt drive: chg still high %0d cycles after the release", CYCLE_LIMIT);
    repeat (5) @(posedge clk);
    #2 adapt_en = 1'b1;
    n = 0;
    while (n < CYCLE_LIMIT && adapt_done !== 1'b1) begin
      @(posedge clk);
      n++;
      #1;
    end
    if (adapt_done !== 1'b1) $fatal(1, "adapt drive: no adapt_done within %0d cycles", CYCLE_LIMIT);

    $display("adapted_code = %0d", slope);
    $display("eye_steps = %0d", eye_steps);
    $display("adapt_cycles = %0d", n);
    $display("adapt drive finished");
    $finish;
  end

endmodule
