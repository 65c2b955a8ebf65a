// sar_cal_tb: self-checking bench of the calibration logic around the front-end model.
//
// Each case sets the model (offset, step, half-step, carry error, noise flip), runs a
// calibration and compares the final code with the rounded search's answer, found here by a
// linear scan of the model. Prints "FAIL <case>: <what>" for each failed check, then
// "checks = M", "failures = N" and "logic bench finished".

`timescale 1ns / 1ps

module sar_cal_tb;

  localparam real PERIOD = 10.0;         // 100 MHz
  localparam int  CYCLES_MIN = 53;       // cal_en to cal_done, datasheet "Calibration"
  localparam int  CYCLES_MAX = 54;
  localparam real T_BUDGET = 550.0;      // ns, calibration within 55 cycles

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       cmp;
  logic [4:0] dac;
  logic       cal_short, cal_done;

  always #(PERIOD / 2) clk = ~clk;       // rising edges at 5, 15, 25 ... ns

  sar_cal dut (.clk, .rst_n, .cal_en, .cmp, .dac, .cal_short, .cal_done);
  frontend_model fe (.clk, .dac, .cal_short, .cmp);

  int checks = 0;
  int failures = 0;
  string case_name = "start";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  // Continuous protocol checks: never shorted and done together.
  always @(posedge clk) begin
    #0.9;
    if (rst_n && cal_short === 1'b1 && cal_done === 1'b1) begin
      failures++;
      $display("FAIL %s: cal_short and cal_done high together (at %0.1f ns)", case_name, $realtime);
    end
  end

  // Inputs change 2 ns after a rising edge unless a case says otherwise.
  task automatic after_edge(input real dt = 2.0);
    @(posedge clk);
    #(dt);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #2.0;
  endtask

  // The expected answer: the largest code whose search-state decision is 1 (the keep/clear
  // search's result on a monotonic DAC), 0 if there is none.
  function automatic logic [4:0] expected_code();
    logic [4:0] c;
    c = 5'd0;
    for (int k = 0; k < 32; k++)
      if (fe.v_of(k[4:0], 1'b1) > 0.0) c = k[4:0];
    return c;
  endfunction

  function automatic real abs_r(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  task automatic set_model(input real os, input real step, input real half, input real carry,
                           input int flip);
    fe.os_mv = os;
    fe.step_mv = step;
    fe.half = half;
    fe.carry = carry;
    fe.flip_phase = flip;
  endtask

  // Raise cal_en (after at least 3 cycles low) and wait for cal_done; returns the time from
  // cal_en's rise to cal_done's and the number of rising clock edges in between (0 on time-out).
  task automatic run_cal(output real t_cal, output int n_edges, input real phase = 2.0);
    realtime t0;
    int n;
    bit cleared;
    cal_en = 1'b0;
    cycles(3);
    @(posedge clk);
    #(phase);
    cal_en = 1'b1;
    t0 = $realtime;
    n = 0;
    t_cal = -1.0;
    n_edges = 0;
    cleared = 1'b0;
    while (n < 100 && t_cal < 0.0) begin
      @(posedge clk);
      n++;
      #0.9;
      if (cal_done === 1'b0) cleared = 1'b1;
      if (cleared && cal_done === 1'b1) begin
        t_cal = $realtime - 0.9 - t0;
        n_edges = n;
      end
    end
    check(cleared, "cal_done cleared after cal_en rose");
    check(t_cal >= 0.0, "cal_done within 100 cycles of cal_en");
  endtask

  // The state just after a start: dac = 10000, shorted, not done.
  task automatic check_started(input string when);
    check(dac === 5'b10000, {"dac reloaded to 10000 ", when});
    check(cal_short === 1'b1, {"cal_short high ", when});
    check(cal_done === 1'b0, {"cal_done cleared ", when});
  endtask

  // A fresh rise of cal_en (low for 3 cycles first), then k cycles into the search.
  task automatic raise_and_run(input int k);
    cal_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    cal_en = 1'b1;
    cycles(k);
  endtask

  // From a start (cal_en's rise or reset's release, "when"): started 4 cycles later, then done
  // within the cycle budget, and the rounded code.
  task automatic check_search_from(input string when);
    int n;
    cycles(4);
    check_started({"4 cycles after the ", when});
    n = 4;
    while (n < 100 && cal_done !== 1'b1) begin
      cycles(1);
      n++;
    end
    check(cal_done === 1'b1, {"cal_done after the ", when});
    check(n >= CYCLES_MIN && n <= CYCLES_MAX, $sformatf("cal_done %0d cycles after the %s", n, when));
    check_result(1'b1);
  endtask

  // Final state: the expected code, shorted no more, done held; with exact rounding the
  // residual is within half a step inside the DAC's range.
  task automatic check_result(input bit rounding);
    logic [4:0] want;
    real res;
    want = expected_code();
    res = fe.v_of(dac, 1'b0);
    check(dac === want, $sformatf("os %0.3f mV step %0.2f half %0.2f carry %0.2f flip %0d: code %0d, expected %0d",
                                  fe.os_mv, fe.step_mv, fe.half, fe.carry, fe.flip_phase, dac, want));
    check(cal_short === 1'b0, "cal_short low when done");
    check(cal_done === 1'b1, "cal_done high when done");
    if (rounding && want != 5'd0 && want != 5'd31)
      check(abs_r(res) <= 0.5 * fe.step_mv + 1e-9,
            $sformatf("os %0.3f mV: residual %0.3f mV beyond half a step", fe.os_mv, res));
  endtask

  task automatic check_timing(input real t_cal, input int n_edges);
    check(n_edges >= CYCLES_MIN && n_edges <= CYCLES_MAX,
          $sformatf("cal_done at clock edge %0d after cal_en, datasheet %0d-%0d", n_edges, CYCLES_MIN, CYCLES_MAX));
    check(t_cal <= T_BUDGET, $sformatf("calibration took %0.1f ns, budget %0.1f", t_cal, T_BUDGET));
  endtask

  task automatic one_case(input string name, input real os, input real step, input real half,
                          input real carry, input int flip, input bit rounding);
    real t;
    int n;
    case_name = name;
    set_model(os, step, half, carry, flip);
    run_cal(t, n);
    if (t >= 0.0) begin
      check_result(rounding);
      check_timing(t, n);
    end
  endtask

  task automatic do_reset();
    after_edge(3.3);
    rst_n = 1'b0;
    cycles(2);
    after_edge(2.0);
    rst_n = 1'b1;
  endtask

  real t;
  int n;
  logic [4:0] code0;

  initial begin
    // Power-up: reset low, released synchronously after a few cycles with cal_en low.
    cycles(3);
    after_edge(2.0);
    rst_n = 1'b1;
    cycles(3);

    // 1. Offsets over both signs and past both ends of the range, exact rounding.
    for (int i = -150; i <= 150; i++)
      one_case("sweep step 2.5", 0.3 * i + 0.0123, 2.5, 0.5, 0.0, -1, 1'b1);
    one_case("saturate high", 60.0, 2.5, 0.5, 0.0, -1, 1'b0);
    check(dac === 5'd31, "saturates at 31");
    one_case("saturate low", -60.0, 2.5, 0.5, 0.0, -1, 1'b0);
    check(dac === 5'd0, "saturates at 0");
    // Coarse step (ff_hot's 5 mV) with a step error at the major carry of either sign, and a
    // half-step unit off half a step.
    for (int i = -60; i <= 60; i++) begin
      one_case("carry -0.2", 1.37 * i + 0.05, 5.0, 0.5, -0.2, -1, 1'b0);
      one_case("carry +0.2", 1.37 * i + 0.05, 5.0, 0.5, 0.2, -1, 1'b0);
    end
    for (int i = -40; i <= 40; i++) begin
      one_case("half 0.43", 1.1 * i + 0.01, 2.5, 0.43, 0.0, -1, 1'b0);
      one_case("half 0.55", 1.1 * i + 0.01, 2.5, 0.55, 0.0, -1, 1'b0);
    end

    // 2. Majority: the comparator flips one decision in four (at most one of any three);
    // every phase, offsets over the range: the result must not change.
    for (int ph = 0; ph < 4; ph++)
      for (int i = -12; i <= 12; i++)
        one_case($sformatf("flip phase %0d", ph), 3.1 * i + 0.2, 2.5, 0.5, 0.0, ph, 1'b1);

    // 3. cal_done timing at several phases of cal_en against the clock.
    for (int k = 0; k < 4; k++) begin
      real ph;
      ph = (k == 0) ? 0.3 : (k == 1) ? 2.0 : (k == 2) ? 5.0 : 9.7;
      case_name = $sformatf("cal_en phase %0.1f ns", ph);
      set_model(7.3, 2.5, 0.5, 0.0, -1);
      run_cal(t, n, ph);
      if (t >= 0.0) begin
        check_result(1'b1);
        check_timing(t, n);
      end
    end

    // 4. cal_en re-raised in the middle of a search (low for 1 or 3 cycles), with a new offset:
    // reload 10000, cal_done cleared, a fresh search to the new offset's code.
    for (int lo = 1; lo <= 3; lo += 2) begin
      for (int k = 0; k < 11; k++) begin
        int at;
        at = (k == 0) ? 5 : (k == 1) ? 20 : (k == 2) ? 33 : (k == 3) ? 34 : (k == 4) ? 35 :
             (k == 5) ? 36 : (k == 6) ? 40 : (k == 7) ? 44 : (k == 8) ? 47 : (k == 9) ? 50 : 52;
        case_name = $sformatf("re-enable at cycle %0d, low %0d", at, lo);
        set_model(-23.4, 2.5, 0.5, 0.0, -1);
        raise_and_run(at);
        cal_en = 1'b0;
        fe.os_mv = 17.9;
        cycles(lo);
        cal_en = 1'b1;
        check_search_from("re-raise");
      end
    end

    // 5. cal_en falls in the middle of a search and stays low: the search goes on.
    case_name = "cal_en falls mid-search";
    set_model(-9.1, 2.5, 0.5, 0.0, -1);
    cal_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    cal_en = 1'b1;
    cycles(20);
    cal_en = 1'b0;
    cycles(40);
    check(cal_done === 1'b1, "done although cal_en fell");
    check_result(1'b1);

    // 6. After done: held high, nothing restarts; raised again, a fresh search.
    case_name = "held high after done";
    set_model(12.2, 2.5, 0.5, 0.0, -1);
    run_cal(t, n);
    code0 = dac;
    fe.os_mv = -30.0;
    cycles(200);
    check(cal_done === 1'b1 && cal_short === 1'b0 && dac === code0, "state held while cal_en stays high");
    case_name = "re-enable after done";
    cal_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    cal_en = 1'b1;
    cycles(4);
    check_started("4 cycles after cal_en");
    cycles(28);
    check(dac === 5'b10000 && cal_short === 1'b1, "middle code held while the bias settles");
    cycles(30);
    check_result(1'b1);

    // 7. Reset asserted asynchronously in every cycle of a search and after it; released
    // synchronously. Outputs take their reset values at once; nothing starts while cal_en is low;
    // the next rising cal_en gives a fresh, correct search.
    for (int k = 0; k <= 58; k++) begin
      realtime ta;
      case_name = $sformatf("reset at cycle %0d", k);
      set_model(-14.6, 2.5, 0.5, 0.0, -1);
      raise_and_run(k);
      #1.3;                              // 3.3 ns after the edge: between edges
      rst_n = 1'b0;
      ta = $realtime;
      #0.5;
      check(dac === 5'b10000 && cal_short === 1'b0 && cal_done === 1'b0,
            "outputs at their reset values 0.5 ns after rst_n falls");
      cal_en = 1'b0;
      cycles(3);
      check(dac === 5'b10000 && cal_short === 1'b0 && cal_done === 1'b0, "held in reset");
      after_edge(2.0);
      rst_n = 1'b1;
      cycles(10);
      check(dac === 5'b10000 && cal_short === 1'b0 && cal_done === 1'b0, "idle after release");
      fe.os_mv = 21.7 - 0.37 * k;
      run_cal(t, n);
      if (t >= 0.0) begin
        check_result(1'b1);
        check_timing(t, n);
      end
    end

    // 8. Release of reset with cal_en already high (the benches' power-up): a search starts.
    case_name = "release with cal_en high";
    set_model(4.4, 2.5, 0.5, 0.0, -1);
    after_edge(3.3);
    rst_n = 1'b0;
    cal_en = 1'b1;
    cycles(3);
    after_edge(2.0);
    rst_n = 1'b1;
    check_search_from("release");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic bench finished");
    $finish;
  end

  // A bench that hangs prints no end line.
  initial begin
    #5ms;
    $display("FAIL watchdog: the bench did not finish in 5 ms of simulated time");
    $finish;
  end

endmodule
