// sar_cal_reset_tb: reset test of the calibration logic in Icarus.
//
// rst_n is held low with cmp and cal_en unknown (x), as they are at power-up (cmp comes from
// the comparator's latch, cal_en from outside), first with the clock unknown too, then running.
// From the moment rst_n falls, every output bit must be 0 or 1: through the release, a few
// hundred cycles with inputs driven (two calibrations) and a second reset in mid-search with the
// inputs unknown again. Prints "unknown_outputs = N" (output bits ever unknown after reset) and
// "reset test finished".

`timescale 1ns / 1ps

module sar_cal_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cal_en = 1'bx;
  logic       cmp = 1'bx;
  logic [4:0] dac;
  logic       cal_short, cal_done;

  sar_cal dut (.clk, .rst_n, .cal_en, .cmp, .dac, .cal_short, .cal_done);

  wire [6:0] outs = {dac, cal_short, cal_done};
  logic [6:0] ever_unknown = 7'b0;
  logic       watching = 1'b0;
  int         samples = 0;

  // Every change of an output, and a sample every 0.5 ns, once rst_n has fallen.
  always @(outs or watching) if (watching) note();
  always #0.5 if (watching) note();

  function automatic string name_of(input int i);
    string s;
    if (i >= 2) s = $sformatf("dac[%0d]", i - 2);
    else if (i == 1) s = "cal_short";
    else s = "cal_done";
    return s;
  endfunction

  task automatic note();
    samples++;
    for (int i = 0; i < 7; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!ever_unknown[i])
          $display("UNKNOWN %s: %b at %0.1f ns", name_of(i), outs[i], $realtime);
        ever_unknown[i] = 1'b1;
      end
  endtask

  bit clk_run = 1'b0;
  always #5 if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  // A comparator's decisions once it runs: a fixed pseudo-random sequence, changing after edges.
  logic [7:0] lfsr = 8'hA5;
  bit cmp_run = 1'b0;
  always @(posedge clk) if (cmp_run) begin
    lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    cmp <= #1 lfsr[0];
  end

  int n_unknown;

  // The test must also have run the logic: count completed calibrations.
  int dones = 0;
  always @(posedge cal_done) if (watching) dones++;

  initial begin
    #3;
    rst_n = 1'b0;                        // power-on reset, everything else unknown
    #0.001 watching = 1'b1;
    #20;
    clk = 1'b0;                          // the clock starts under reset
    clk_run = 1'b1;
    repeat (10) @(posedge clk);
    #2 cal_en = 1'b0;                    // inputs driven, then a synchronous release
    @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (10) @(posedge clk);          // idle: cmp still unknown, cal_en low
    cmp_run = 1'b1;
    repeat (5) @(posedge clk);
    #2 cal_en = 1'b1;                    // first calibration
    repeat (70) @(posedge clk);
    #2 cal_en = 1'b0;
    repeat (5) @(posedge clk);
    #2 cal_en = 1'b1;                    // second one, reset in its middle with inputs unknown
    repeat (30) @(posedge clk);
    #3.3 rst_n = 1'b0;
    cal_en = 1'bx;
    cmp_run = 1'b0;
    cmp = 1'bx;
    repeat (10) @(posedge clk);
    #2 cal_en = 1'b1;                    // released with cal_en high: a search starts
    @(posedge clk);
    #2 rst_n = 1'b1;
    cmp_run = 1'b1;
    repeat (200) @(posedge clk);
    #2;
    n_unknown = 0;
    for (int i = 0; i < 7; i++) n_unknown += ever_unknown[i];
    $display("samples = %0d", samples);
    $display("calibrations_done = %0d", dones);
    $display("unknown_outputs = %0d", n_unknown);
    $display("reset test finished");
    $finish;
  end

  initial begin
    #1ms;
    $display("watchdog: the reset test did not finish");
    $finish;
  end

endmodule
