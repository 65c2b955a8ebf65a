// smirel_ctrl_reset_tb: reset test of the controller with unknown inputs
//
// pd is unknown with the other inputs, toggles at random under one of the resets, and pulses
// while the controller idles. Prints "unknown_outputs = N" (output bits ever unknown once rst_n
// has fallen), the samples taken, the calibrations and adaptations completed, then "reset test
// finished".

`timescale 1ns / 1ps

module smirel_ctrl_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cal_en = 1'bx;
  logic       adapt_en = 1'bx;
  logic [2:0] slope_in = 3'bxxx;
  logic       cmp = 1'bx;
  logic       mon = 1'bx;
  logic       pd = 1'bx;
  logic [2:0] slope;
  logic [4:0] dac;
  logic       cal_short, cal_done;
  logic [5:0] thr;
  logic       mon_en, adapt_done;
  logic [6:0] eye_steps;
  logic       chg, kick;

  smirel_ctrl dut (.clk, .rst_n, .cal_en, .adapt_en, .slope_in, .cmp, .mon, .pd, .slope, .dac,
                   .cal_short, .cal_done, .thr, .mon_en, .adapt_done, .eye_steps, .chg, .kick);

  localparam int WIDTH = 27;
  wire [WIDTH-1:0] outs = {slope, dac, cal_short, cal_done, thr, mon_en, adapt_done, eye_steps, chg, kick};
  logic [WIDTH-1:0] ever_unknown = '0;
  logic watching = 1'b0;
  int   samples = 0;

  // Check every change of an output, and every 0.5 ns, once rst_n has fallen.
  always @(outs or watching) if (watching) note();
  always #0.5 if (watching) note();

  function automatic string name_of(input int i);
    if (i >= 24) return $sformatf("slope[%0d]", i - 24);
    if (i >= 19) return $sformatf("dac[%0d]", i - 19);
    if (i == 18) return "cal_short";
    if (i == 17) return "cal_done";
    if (i >= 11) return $sformatf("thr[%0d]", i - 11);
    if (i == 10) return "mon_en";
    if (i == 9) return "adapt_done";
    if (i >= 2) return $sformatf("eye_steps[%0d]", i - 2);
    if (i == 1) return "chg";
    return "kick";
  endfunction

  task automatic note();
    samples++;
    if (!$isunknown(outs)) return;
    for (int i = 0; i < WIDTH; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!ever_unknown[i])
          $display("UNKNOWN %s: %b at %0.1f ns", name_of(i), outs[i], $realtime);
        ever_unknown[i] = 1'b1;
      end
  endtask

  bit clk_run = 1'b0;
  always #5 if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  // Comparators once they run: fixed pseudo-random decisions, changing after edges.
  logic [7:0] lfsr = 8'hA5;
  bit cmp_run = 1'b0;
  always @(posedge clk) if (cmp_run) begin
    lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    cmp <= #1 lfsr[0];
    mon <= #1 lfsr[3] ^ lfsr[6];
  end

  // pd at random under reset: a new value 2 ns after each edge, from its own sequence.
  logic [7:0] pd_lfsr = 8'h3C;
  bit pd_run = 1'b0;
  always @(posedge clk) if (pd_run) begin
    pd_lfsr <= {pd_lfsr[6:0], pd_lfsr[7] ^ pd_lfsr[5] ^ pd_lfsr[4] ^ pd_lfsr[3]};
    pd <= #2 pd_lfsr[0];
  end

  // A pd pulse of `n` cycles, from 2 ns after an edge.
  task automatic pd_pulse(input int n);
    @(posedge clk);
    #2 pd = 1'b1;
    repeat (n) @(posedge clk);
    #2 pd = 1'b0;
  endtask

  // The test must also have run the logic: count completed calibrations and adaptations.
  int dones = 0;
  int adaptations = 0;
  always @(posedge cal_done) if (watching) dones++;
  always @(posedge adapt_done) if (watching) adaptations++;

  task automatic inputs_unknown();
    cal_en = 1'bx;
    adapt_en = 1'bx;
    slope_in = 3'bxxx;
    cmp_run = 1'b0;
    cmp = 1'bx;
    mon = 1'bx;
    pd = 1'bx;
  endtask

  int n_unknown;

  initial begin
    // Power-on reset with everything else unknown; the clock starts under reset.
    #3;
    rst_n = 1'b0;
    #0.001 watching = 1'b1;
    #20;
    clk = 1'b0;
    clk_run = 1'b1;
    repeat (10) @(posedge clk);

    // Inputs driven, then a synchronous release; the comparators still unknown.
    #2 cal_en = 1'b0;
    adapt_en = 1'b0;
    slope_in = 3'd4;
    pd = 1'b0;
    @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    cmp_run = 1'b1;
    repeat (15) @(posedge clk);

    // A calibration, an adaptation, a pd pulse while idle, a calibration at its code.
    #2 cal_en = 1'b1;
    repeat (80) @(posedge clk);
    #2 cal_en = 1'b0;
    adapt_en = 1'b1;
    wait (adapt_done === 1'b1);
    repeat (5) @(posedge clk);
    #2 adapt_en = 1'b0;
    pd_pulse(7);
    repeat (30) @(posedge clk);
    #2 cal_en = 1'b1;
    repeat (80) @(posedge clk);
    #2 cal_en = 1'b0;
    repeat (5) @(posedge clk);

    // A calibration reset in its middle with the inputs unknown, released with cal_en high.
    #2 cal_en = 1'b1;
    repeat (30) @(posedge clk);
    #3.3 rst_n = 1'b0;
    inputs_unknown();
    repeat (10) @(posedge clk);
    #2 cal_en = 1'b1;
    adapt_en = 1'b0;
    slope_in = 3'd2;
    pd = 1'b0;
    @(posedge clk);
    #2 rst_n = 1'b1;
    cmp_run = 1'b1;
    repeat (100) @(posedge clk);

    // An adaptation reset in its middle (a probe) with the inputs unknown, released with
    // adapt_en high: it runs to the end.
    #2 adapt_en = 1'b1;
    wait (mon_en === 1'b1);
    repeat (50) @(posedge clk);
    #3.3 rst_n = 1'b0;
    inputs_unknown();
    pd_run = 1'b1;
    repeat (20) @(posedge clk);
    #1 pd_run = 1'b0;
    @(posedge clk);
    #2 cal_en = 1'b0;
    adapt_en = 1'b1;
    slope_in = 3'd6;
    pd = 1'b0;
    @(posedge clk);
    #2 rst_n = 1'b1;
    cmp_run = 1'b1;
    wait (adapt_done === 1'b1);
    repeat (20) @(posedge clk);
    #2;

    n_unknown = 0;
    for (int i = 0; i < WIDTH; i++) n_unknown += ever_unknown[i];
    $display("samples = %0d", samples);
    $display("calibrations_done = %0d", dones);
    $display("adaptations_done = %0d", adaptations);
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
