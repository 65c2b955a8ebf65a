// smirel_ctrl_tb: self-checking bench of the controller
//
// Calibration cases run against the front-end model (transmitter idle), adaptation cases
// against the eye model (PRBS7 running). Expected codes come from linear scans of the models.
// The power-down cases check pd in every state of both searches, with rst_n, with the clock
// stopped, and starts kept through the charge window.
// Plusargs (tools/rtl_bench.py passes tools/ctrl_timing.py's reading of the RTL): +kick_cycles,
// +charge_cycles, +settle_cycles, +first_decision_cycles, +pd_sync_stages, +en_sync_stages;
// a missing one is a failure.
// Prints "FAIL <case>: <what>" for each failed check, then "checks = M", "failures = N",
// "adapt_cycles = N", "cal_cycles = N" and "logic bench finished".

`timescale 1ns / 1ps

module smirel_ctrl_tb;

  localparam real PERIOD = 10.0;          // 100 MHz
  localparam real T_BUDGET = 500.0;       // ns, calibration time (Smirel architecture, section 11)
  localparam int  ADAPT_MIN = 13490;      // adapt_en to adapt_done
  localparam int  ADAPT_MAX = 13491;
  localparam int  ADAPT_BUDGET = 14000;   // cycles, 140 us
  localparam int  PROBES = 96;            // 8 codes x 2 edges x 6 probes
  localparam int  PROBE_CYCLES = 128;     // mon_en high: 127 decisions read, one edge late
  localparam int  THR_SETTLE = 4;         // cycles of a still threshold before mon_en rises

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;           // power-on: unknown, then low at 0.5 ns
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
  logic       pd = 1'b0;
  logic       chg, kick;

  // Rising edges at 5, 15, 25 ... ns; with clk_run low the clock stops low, and it restarts on
  // the same grid.
  bit clk_run = 1'b1;
  always #(PERIOD / 2) if (clk_run || clk) clk = ~clk;

  smirel_ctrl dut (.clk, .rst_n, .cal_en, .adapt_en, .slope_in, .cmp, .mon, .pd, .slope, .dac,
                   .cal_short, .cal_done, .thr, .mon_en, .adapt_done, .eye_steps, .chg, .kick);

  // The comparator sees the shorted front end while the transmitter idles, the eye otherwise.
  logic cmp_idle, cmp_data;
  bit   tx_on = 1'b0;
  frontend_model fe (.clk, .slope, .dac, .cal_short, .wake(rst_n & ~pd), .chg, .cmp(cmp_idle));
  eye_model eye (.clk, .slope, .thr, .mon_en, .cmp(cmp_data), .mon);
  assign cmp = tx_on ? cmp_data : cmp_idle;

  int checks = 0;
  int failures = 0;
  string case_name = "start";
  int last_adapt_cycles = -1;
  int last_cal_cycles = -1;

  // The RTL's timing constants (plusargs) and the counts that follow from them.
  int kick_cycles, charge_cycles, settle_cycles, first_decision_cycles, pd_sync_stages, en_sync_stages;
  int cal_edges;    // clock edges from cal_en's rise to cal_done (start edge, wait, 5 bits, flag)
  int cycles_min, cycles_max;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  // ---- Protocol checks, on every change of the outputs concerned ----

  int      probes = 0;
  realtime t_thr = 0.0;
  realtime t_mon = 0.0;

  task automatic protocol_fail(input string what);
    failures++;
    $display("FAIL %s: %s (at %0.1f ns)", case_name, what, $realtime);
  endtask

  // Outputs change together at an edge: look 0.9 ns later.
  always @(posedge cal_short or posedge cal_done) begin
    #0.9;
    if (rst_n === 1'b1 && cal_short === 1'b1 && cal_done === 1'b1)
      protocol_fail("cal_short and cal_done high together");
  end

  always @(posedge mon_en or posedge cal_short or posedge adapt_done) begin
    #0.9;
    if (rst_n === 1'b1 && mon_en === 1'b1 && cal_short === 1'b1) protocol_fail("mon_en high during a calibration");
    if (rst_n === 1'b1 && mon_en === 1'b1 && adapt_done === 1'b1) protocol_fail("mon_en high after adapt_done");
  end

  always @(eye_steps or negedge adapt_done) begin
    #0.9;
    if (rst_n === 1'b1 && adapt_done !== 1'b1 && eye_steps !== 7'd0) protocol_fail("eye_steps set without adapt_done");
  end

  always @(slope) begin
    #0.9;
    if (rst_n === 1'b1 && cal_done !== 1'b0) protocol_fail("slope changed with cal_done high");
    if (rst_n === 1'b1 && cal_short !== 1'b0) protocol_fail("slope changed during a calibration");
  end

  // The monitor probes with a threshold that settled THR_SETTLE cycles, for PROBE_CYCLES cycles.
  always @(thr) begin
    t_thr = $realtime;
    #0.9;
    if (rst_n === 1'b1 && mon_en === 1'b1) protocol_fail("thr changed while mon_en high");
  end

  always @(posedge mon_en) begin
    t_mon = $realtime;
    if (rst_n === 1'b1 && $realtime - t_thr < THR_SETTLE * PERIOD - 0.5)
      protocol_fail($sformatf("mon_en rose %0.1f ns after thr changed", $realtime - t_thr));
  end

  always @(negedge mon_en) if (rst_n === 1'b1 && pd === 1'b0) begin
    int run;
    run = $rtoi(($realtime - t_mon) / PERIOD + 0.5);
    probes++;
    if (run != PROBE_CYCLES)
      protocol_fail($sformatf("mon_en high for %0d cycles, expected %0d", run, PROBE_CYCLES));
  end

  // ---- Stimulus helpers ----

  task automatic after_edge(input real dt = 2.0);
    @(posedge clk);
    #(dt);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #2.0;
  endtask

  task automatic do_reset();
    after_edge(3.3);
    rst_n = 1'b0;
    cycles(2);
    after_edge(2.0);
    rst_n = 1'b1;
  endtask

  function automatic real abs_r(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---- Calibration ----

  // The largest code whose search-state decision is 1 (the keep/clear search's result on a
  // monotonic DAC), 0 if there is none; at the slope code the model sees now.
  function automatic logic [4:0] expected_code();
    logic [4:0] c;
    c = 5'd0;
    for (int k = 0; k < 32; k++)
      if (fe.v_of(k[4:0], 1'b1) > 0.0) c = k[4:0];
    return c;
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
    if (t_cal >= 0.0) last_cal_cycles = n_edges;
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
    check(n >= cycles_min && n <= cycles_max, $sformatf("cal_done %0d cycles after the %s", n, when));
    check_result(1'b1);
  endtask

  // Final state: the expected code, shorted no more, done held; with exact rounding the
  // residual is within half a step inside the DAC's range.
  task automatic check_result(input bit rounding);
    logic [4:0] want;
    real res;
    want = expected_code();
    res = fe.v_of(dac, 1'b0);
    check(dac === want, $sformatf("os %0.3f mV step %0.2f half %0.2f carry %0.2f flip %0d slope %0d: code %0d, expected %0d",
                                  fe.os_mv, fe.step_mv, fe.half, fe.carry, fe.flip_phase, slope, dac, want));
    check(cal_short === 1'b0, "cal_short low when done");
    check(cal_done === 1'b1, "cal_done high when done");
    if (rounding && want != 5'd0 && want != 5'd31)
      check(abs_r(res) <= 0.5 * fe.step_mv + 1e-9,
            $sformatf("os %0.3f mV: residual %0.3f mV beyond half a step", fe.os_mv, res));
  endtask

  task automatic check_timing(input real t_cal, input int n_edges);
    check(n_edges >= cycles_min && n_edges <= cycles_max,
          $sformatf("cal_done at clock edge %0d after cal_en, datasheet %0d-%0d", n_edges, cycles_min, cycles_max));
    check(t_cal <= T_BUDGET, $sformatf("calibration took %0.1f ns, budget %0.1f", t_cal, T_BUDGET));
  endtask

  // A calibration run to its end, its result and timing checked (when it ended).
  task automatic cal_checked(input bit rounding);
    real t;
    int n;
    run_cal(t, n);
    if (t >= 0.0) begin
      check_result(rounding);
      check_timing(t, n);
    end
  endtask

  task automatic one_case(input string name, input real os, input real step, input real half,
                          input real carry, input int flip, input bit rounding);
    case_name = name;
    set_model(os, step, half, carry, flip);
    cal_checked(rounding);
  endtask

  // ---- Eyes ----

  bit prbs [0:126];
  int seed = 1;

  // Deterministic uniform numbers in [0, 1).
  function automatic real rnd();
    seed = seed * 1103515245 + 12345;
    return ((seed >>> 8) & 32'h00FF_FFFF) / 16777216.0;
  endfunction

  function automatic real rnd_in(input real lo, input real hi);
    return lo + (hi - lo) * rnd();
  endfunction

  // Ones from top_mv up, zeros from bot_mv down, each rail spread_mv wide; the first one and the
  // first zero sit exactly on the inner edges. top_mv <= bot_mv gives a closed eye.
  task automatic make_eye(input int code, input real top_mv, input real bot_mv, input real spread_mv);
    bit first_one, first_zero;
    first_one = 1'b1;
    first_zero = 1'b1;
    for (int p = 0; p < 127; p++) begin
      if (prbs[p]) begin
        eye.sample_mv[code][p] = top_mv + (first_one ? 0.0 : spread_mv * rnd());
        first_one = 1'b0;
      end else begin
        eye.sample_mv[code][p] = bot_mv - (first_zero ? 0.0 : spread_mv * rnd());
        first_zero = 1'b0;
      end
    end
  endtask

  // Every bit anywhere in [center - spread, center + spread]: closed.
  task automatic make_closed(input int code, input real center_mv, input real spread_mv);
    for (int p = 0; p < 127; p++) eye.sample_mv[code][p] = center_mv + spread_mv * (2.0 * rnd() - 1.0);
  endtask

  task automatic set_comparators(input real cmp_mv, input real mon_offset_mv, input real step_mv,
                                 input int first_position);
    eye.cmp_threshold_mv = cmp_mv;
    eye.set_linear_thresholds(mon_offset_mv, step_mv);
    eye.first_position = first_position;
  endtask

  // Opening of a code by a linear scan of every threshold. Over one PRBS7 period the monitor at
  // threshold th sees no decision with cmp = 1 and mon = 0 exactly when no sample lies in
  // (cmp threshold, th], none with cmp = 0 and mon = 1 when none lies in (th, cmp threshold]:
  // so the lowest sample above the data comparator's threshold and the highest one at or below
  // it decide every count.
  function automatic int opening_of(input int code);
    int top, bot;
    real s, c, th, lowest_one, highest_zero;
    bit any_one, any_zero;
    c = eye.cmp_threshold_mv;
    any_one = 1'b0;
    any_zero = 1'b0;
    lowest_one = 0.0;
    highest_zero = 0.0;
    for (int p = 0; p < 127; p++) begin
      s = eye.sample_mv[code][p];
      if (s > c) begin
        if (!any_one || s < lowest_one) lowest_one = s;
        any_one = 1'b1;
      end else begin
        if (!any_zero || s > highest_zero) highest_zero = s;
        any_zero = 1'b1;
      end
    end
    top = -32;
    bot = 31;
    for (int t = -32; t <= 31; t++) begin
      th = eye.mon_threshold_mv[t + 32];
      if (!(any_one && !(lowest_one > th))) top = t;
    end
    for (int t = 31; t >= -32; t--) begin
      th = eye.mon_threshold_mv[t + 32];
      if (!(any_zero && highest_zero > th)) bot = t;
    end
    return top - bot;
  endfunction

  // The widest opening, the lower code on a tie; slope_in and 0 when every code is closed.
  task automatic expected_adapt(input logic [2:0] fallback, output logic [2:0] want_code, output int want_steps);
    int o;
    want_code = fallback;
    want_steps = 0;
    for (int c = 0; c < 8; c++) begin
      o = opening_of(c);
      if (o > want_steps) begin
        want_steps = o;
        want_code = c[2:0];
      end
    end
  endtask

  // Raise adapt_en (after 3 cycles low) and wait for adapt_done. drop_at > 0 lowers adapt_en that
  // many cycles after its rise; cal_at > 0 raises cal_en then. Returns the clock edges from the
  // rise of adapt_en to adapt_done (0 on time-out).
  bit         watch_cal = 1'b0;
  bit         cal_quiet;
  logic [4:0] dac_held;

  always @(posedge cal_short or posedge cal_done or dac)
    if (watch_cal && (cal_short !== 1'b0 || cal_done !== 1'b0 || dac !== dac_held)) cal_quiet = 1'b0;

  task automatic run_adapt(output int n_edges, input int drop_at = 0, input int cal_at = 0);
    int probes0;
    bit cleared, done;
    realtime t0;
    adapt_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    adapt_en = 1'b1;
    t0 = $realtime;
    probes0 = probes;
    dac_held = dac;
    n_edges = 0;
    done = 1'b0;
    fork
      if (drop_at > 0) begin
        repeat (drop_at) @(posedge clk);
        #2.0 adapt_en = 1'b0;
      end
      if (cal_at > 0) begin
        repeat (cal_at) @(posedge clk);
        #2.0 cal_en = 1'b1;
      end
    join_none
    // From the fourth edge on: no calibration, cal_done low, dac held.
    repeat (4) @(posedge clk);
    #0.9;
    cleared = (adapt_done === 1'b0);
    cal_quiet = (cal_short === 1'b0 && cal_done === 1'b0 && dac === dac_held);
    watch_cal = 1'b1;
    fork : wait_done
      begin
        @(posedge adapt_done);
        done = 1'b1;
      end
      #(PERIOD * (ADAPT_BUDGET + 1000));
    join_any
    disable wait_done;
    watch_cal = 1'b0;
    #0.9;
    check(cleared, "adapt_done cleared after adapt_en rose");
    check(done, "adapt_done within the budget");
    check(cal_quiet, "no calibration and cal_done low from 4 cycles after adapt_en rose, dac held");
    check(probes - probes0 == PROBES, $sformatf("%0d probes, expected %0d", probes - probes0, PROBES));
    if (done) begin
      n_edges = $rtoi(($realtime - 0.9 - t0 + 2.0) / PERIOD + 0.5);
      check(n_edges >= ADAPT_MIN && n_edges <= ADAPT_MAX,
            $sformatf("adapt_done at clock edge %0d after adapt_en, designed %0d-%0d", n_edges, ADAPT_MIN, ADAPT_MAX));
      check(n_edges <= ADAPT_BUDGET, $sformatf("adaptation took %0d cycles, budget %0d", n_edges, ADAPT_BUDGET));
      last_adapt_cycles = n_edges;
    end
  endtask

  // After adapt_done: the expected code and opening, nothing else running.
  task automatic check_adapt(input logic [2:0] fallback);
    logic [2:0] want_code;
    int want_steps;
    expected_adapt(fallback, want_code, want_steps);
    check(slope === want_code && eye_steps === want_steps[6:0],
          $sformatf("slope %0d eye_steps %0d, expected %0d and %0d", slope, eye_steps, want_code, want_steps));
    check(adapt_done === 1'b1, "adapt_done high when done");
    check(cal_done === 1'b0 && cal_short === 1'b0, "cal_done and cal_short low when adapt_done rises");
    check(mon_en === 1'b0, "mon_en low when done");
  endtask

  task automatic adapt_case(input string name);
    int n;
    case_name = name;
    run_adapt(n);
    check_adapt(slope_in);
  endtask

  // Eyes whose widest code is 5, the next ones 4 and 6 a little narrower.
  task automatic eyes_code5();
    real half_mv [0:7];
    half_mv = '{55.0, 90.0, 130.0, 170.0, 205.0, 241.0, 190.0, 35.0};
    for (int c = 0; c < 8; c++) make_eye(c, half_mv[c] + 3.1, -half_mv[c] + 1.7, 90.0);
  endtask

  // Random eyes and comparators; about one code in five closed.
  task automatic eyes_random();
    real top, bot;
    set_comparators(rnd_in(-25.0, 25.0), rnd_in(-25.0, 25.0), rnd_in(11.7, 16.0), $rtoi(rnd_in(0.0, 126.99)));
    for (int c = 0; c < 8; c++) begin
      if (rnd() < 0.2) make_closed(c, rnd_in(-30.0, 30.0), rnd_in(20.0, 200.0));
      else begin
        top = rnd_in(-10.0, 400.0);
        bot = rnd_in(-400.0, 10.0);
        make_eye(c, top, bot, rnd_in(5.0, 150.0));
      end
    end
  endtask

  task automatic all_closed(input real center_mv);
    for (int c = 0; c < 8; c++) make_closed(c, center_mv + 3.0 * c, 60.0 + 10.0 * c);
  endtask

  // A reset between edges: every output at its reset value 0.5 ns later.
  task automatic reset_now(input string when);
    #1.3;
    rst_n = 1'b0;
    #0.5;
    check(slope === 3'd0 && dac === 5'b10000 && cal_short === 1'b0 && cal_done === 1'b0 &&
          thr === 6'd0 && mon_en === 1'b0 && adapt_done === 1'b0 && eye_steps === 7'd0 &&
          chg === 1'b1 && kick === 1'b1,
          {"outputs at their reset values 0.5 ns after rst_n falls ", when});
  endtask

  // ---- Power-down and the charge window ----

  // Clock edges since time 0, and the last edge at which the calibration read its first decision
  // (bit 4's first vote; sampled before the edge's updates). The decision was taken CMP_LAT
  // edges earlier.
  int      edge_no = 0;
  int      first_read_edge = -1;
  realtime first_read_time = 0.0;
  always @(posedge clk) begin
    edge_no++;
    if (dut.calibration.busy === 1'b1 && dut.calibration.bit_oh[4] === 1'b1 &&
        dut.calibration.at_vote1 === 1'b1) begin
      first_read_edge = edge_no;
      first_read_time = $realtime;
    end
  end

  function automatic int first_decision_edge();
    return first_read_edge - int'(dut.calibration.CMP_LAT);
  endfunction

  // The time of that decision's edge (the clock runs while the SAR waits).
  function automatic real first_decision_time();
    return first_read_time - PERIOD * int'(dut.calibration.CMP_LAT);
  endfunction

  // The charge window from a release between edges (rst_n's release; pd's fall with lead =
  // pd_sync_stages, or the clock's restart after a pd with the clock stopped): after edge n, kick
  // is high for n < lead + kick_cycles and chg for n < lead + charge_cycles, and no search starts
  // while chg is high. Returns 0.9 ns after edge lead + charge_cycles + 2.
  task automatic check_window(input int lead, input string what);
    for (int n = 1; n <= lead + charge_cycles + 2; n++) begin
      @(posedge clk);
      #0.9;
      check(kick === (n < lead + kick_cycles) && chg === (n < lead + charge_cycles),
            $sformatf("after edge %0d of the %s: kick %b chg %b, expected %b %b", n, what, kick, chg,
                      n < lead + kick_cycles, n < lead + charge_cycles));
      if (n <= lead + charge_cycles)
        check(cal_short === 1'b0 && mon_en === 1'b0,
              $sformatf("no search during the window, edge %0d of the %s", n, what));
    end
  endtask

  // pd raised 1.3 ns after the caller's time: 0.5 ns later chg and kick are high, cal_short,
  // mon_en and thr low, and dac, slope and the flags as they were.
  task automatic pd_rise(input string when);
    logic [4:0] dac0;
    logic [2:0] slope0;
    logic       done0, adone0;
    logic [6:0] steps0;
    #1.3;
    dac0 = dac;
    slope0 = slope;
    done0 = cal_done;
    adone0 = adapt_done;
    steps0 = eye_steps;
    pd = 1'b1;
    #0.5;
    check(chg === 1'b1 && kick === 1'b1, {"chg and kick high 0.5 ns after pd rose ", when});
    check(cal_short === 1'b0 && mon_en === 1'b0 && thr === 6'd0,
          {"cal_short, mon_en and thr low 0.5 ns after pd rose ", when});
    check(dac === dac0 && slope === slope0 && cal_done === done0 && adapt_done === adone0 &&
          eye_steps === steps0, {"dac, slope and the flags held at pd's rise ", when});
  endtask

  task automatic pd_fall();
    #1.3;
    pd = 1'b0;
  endtask

  // Stop the clock at its next falling edge; restart it 1 ns after a falling-edge slot, so that
  // its next rising edge lies on the grid.
  task automatic clock_stop();
    @(negedge clk);
    clk_run = 1'b0;
  endtask

  task automatic clock_start();
    real t;
    t = $realtime - PERIOD * $floor($realtime / PERIOD);
    #(PERIOD - t + 1.0);
    clk_run = 1'b1;
  endtask

  // Wait for cal_done (at most 100 cycles); the number of cycles waited.
  task automatic wait_cal_done(output int n);
    n = 0;
    while (n < 100 && cal_done !== 1'b1) begin
      cycles(1);
      n++;
    end
    check(cal_done === 1'b1, "cal_done within 100 cycles");
  endtask

  // Wait for adapt_done (at most the budget and 1000 cycles).
  task automatic wait_adapt_done();
    int n;
    n = 0;
    while (n < ADAPT_BUDGET + 1000 && adapt_done !== 1'b1) begin
      cycles(1);
      n++;
    end
    check(adapt_done === 1'b1, "adapt_done within the budget");
  endtask

  // Called as pd falls: the window from pd's synchronised fall, then the calibration whose start
  // was kept through pd or the window, its first decision pd_sync_stages + first_decision_cycles
  // edges after pd's fall and at least the model's T_BIAS after it, and its result.
  task automatic kept_cal_after_pd(input string kept_through);
    int      ref_edge, n;
    realtime t_fall;
    ref_edge = edge_no;
    t_fall = $realtime;
    first_read_edge = -1;
    check_window(pd_sync_stages, "window after pd's fall");
    check(cal_short === 1'b1 && cal_done === 1'b0,
          {"the start kept through ", kept_through, " taken when the window ended"});
    wait_cal_done(n);
    check(first_decision_edge() - ref_edge == pd_sync_stages + first_decision_cycles,
          $sformatf("first decision at edge %0d after pd's fall, expected %0d", first_decision_edge() - ref_edge,
                    pd_sync_stages + first_decision_cycles));
    check(first_decision_time() - t_fall >= fe.T_BIAS,
          $sformatf("first decision %0.1f ns after pd's fall, at least %0.1f", first_decision_time() - t_fall, fe.T_BIAS));
    check_result(1'b1);
  endtask

  // Run the scan until just after the edge at which it enters state st at slope code c (upper or
  // lower edge's search when st is ARM or PROBE), then extra more edges; 2 ns after that edge.
  // States: 1 SETTLE, 2 ARM, 3 PROBE, 4 COMPARE, 5 NEXT (slope_adapt's state_t).
  task automatic scan_to(input int st, input int c, input int up, input int extra);
    int n;
    n = 0;
    do begin
      @(posedge clk);
      #0.9;
      n++;
    end while (n < ADAPT_BUDGET && !(int'(dut.adaptation.state) == st && int'(dut.adaptation.code) == c &&
               (up < 0 || int'(dut.adaptation.upper) == up)));
    check(n < ADAPT_BUDGET, $sformatf("scan reached state %0d at code %0d", st, c));
    repeat (extra) @(posedge clk);
    #(extra > 0 ? 2.0 : 1.1);
  endtask

  real t;
  int n;
  logic [4:0] code0;
  logic [2:0] want_code;
  int want_steps;

  initial begin
    // The RTL's timing constants.
    if (!($value$plusargs("kick_cycles=%d", kick_cycles) && $value$plusargs("charge_cycles=%d", charge_cycles) &&
          $value$plusargs("settle_cycles=%d", settle_cycles) &&
          $value$plusargs("first_decision_cycles=%d", first_decision_cycles) &&
          $value$plusargs("pd_sync_stages=%d", pd_sync_stages) &&
          $value$plusargs("en_sync_stages=%d", en_sync_stages))) begin
      failures++;
      $display("FAIL plusargs: the timing constants are not all given");
    end
    // cal_en's rise to cal_done: the synchroniser and the start edge, the wait to the first
    // decision, bit 4's three decisions and their resolution, 4 edges for each of bits 3-0, and
    // the edge that raises cal_done.
    cal_edges = en_sync_stages + 1 + settle_cycles + 3 + 4 * 4 + 1;
    cycles_min = cal_edges - 1;
    cycles_max = cal_edges;

    // PRBS7, x^7 + x^6 + 1, from all ones.
    begin
      logic [6:0] lfsr;
      lfsr = 7'h7F;
      for (int p = 0; p < 127; p++) begin
        prbs[p] = lfsr[6];
        lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      end
    end

    // Power-up: reset low (chg and kick high), released synchronously after a few cycles with
    // cal_en low; the charge window from the release.
    case_name = "power-up";
    #0.5 rst_n = 1'b0;
    #0.5 check(chg === 1'b1 && kick === 1'b1, "chg and kick high 0.5 ns after rst_n falls");
    cycles(3);
    after_edge(2.0);
    rst_n = 1'b1;
    check_window(0, "release");
    case_name = "fixed code after reset";
    check(slope === slope_in && mon_en === 1'b0 && adapt_done === 1'b0, "slope = slope_in, monitor off");

    // ==== Calibration in fixed-code mode, transmitter idle ====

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
      for (int k = 0; k < 12; k++) begin
        int at;
        // In the wait, around bit 4's decisions (first at settle_cycles + 3), in bits 3-0, at
        // the last decisions and at the edge that raises cal_done.
        at = (k == 0) ? 5 : (k == 1) ? 8 : (k == 2) ? settle_cycles + 1 : (k == 3) ? settle_cycles + 2 :
             (k == 4) ? settle_cycles + 3 : (k == 5) ? settle_cycles + 4 : (k == 6) ? settle_cycles + 8 :
             (k == 7) ? settle_cycles + 12 : (k == 8) ? settle_cycles + 15 : (k == 9) ? settle_cycles + 18 :
             (k == 10) ? settle_cycles + 20 : settle_cycles + 21;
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
    cycles(50);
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
    cycles(settle_cycles + 1);
    check(dac === 5'b10000 && cal_short === 1'b1, "middle code held while the bias settles");
    cycles(30);
    check_result(1'b1);

    // 7. Reset asserted asynchronously in every cycle of a search and after it; released
    // synchronously. Outputs take their reset values at once; nothing starts while cal_en is low;
    // the next rising cal_en gives a fresh, correct search.
    for (int k = 0; k <= 68; k++) begin
      case_name = $sformatf("reset at cycle %0d", k);
      set_model(-14.6, 2.5, 0.5, 0.0, -1);
      raise_and_run(k);
      reset_now("in a calibration");
      cal_en = 1'b0;
      cycles(3);
      check(dac === 5'b10000 && cal_short === 1'b0 && cal_done === 1'b0, "held in reset");
      after_edge(2.0);
      rst_n = 1'b1;
      cycles(10);
      check(dac === 5'b10000 && cal_short === 1'b0 && cal_done === 1'b0 && slope === slope_in,
            "idle after release, slope = slope_in");
      cycles(charge_cycles);
      fe.os_mv = 21.7 - 0.37 * k;
      cal_checked(1'b1);
    end

    // 8. cal_en raised with the release of reset (the benches' power-up), and held high through
    // the reset: the search starts when the charge window ends, its first decision
    // first_decision_cycles edges after the release, cal_done 20 edges later, within the budget.
    for (int k = 0; k < 2; k++) begin
      realtime t0;
      int rel;
      case_name = k ? "release with cal_en high" : "cal_en raised with the release";
      set_model(4.4 - 3.1 * k, 2.5, 0.5, 0.0, -1);
      after_edge(3.3);
      rst_n = 1'b0;
      cal_en = k ? 1'b1 : 1'b0;
      cycles(3);
      after_edge(2.0);
      rst_n = 1'b1;
      cal_en = 1'b1;
      t0 = $realtime;
      rel = edge_no;
      first_read_edge = -1;
      check_window(0, "release");
      check(cal_short === 1'b1 && cal_done === 1'b0 && dac === 5'b10000,
            "started at the edge after the window, middle code at the next");
      wait_cal_done(n);
      check(first_decision_edge() - rel == first_decision_cycles,
            $sformatf("first decision at edge %0d after the release, first_decision_cycles = %0d",
                      first_decision_edge() - rel, first_decision_cycles));
      // The first decision at least 1.3 x the bias start-up after the release (the model's T_BIAS).
      check(first_decision_time() - t0 >= fe.T_BIAS,
            $sformatf("first decision %0.1f ns after the release, at least %0.1f", first_decision_time() - t0, fe.T_BIAS));
      check(edge_no - rel == first_decision_cycles + 20,
            $sformatf("cal_done at edge %0d after the release, expected %0d", edge_no - rel,
                      first_decision_cycles + 20));
      check($realtime - 2.0 - t0 <= T_BUDGET,
            $sformatf("calibration took %0.1f ns from the release, budget %0.1f", $realtime - 2.0 - t0, T_BUDGET));
      check_result(1'b1);
    end

    // 9. A new slope_in in fixed-code mode: slope follows two edges later (slope_in is
    // registered) and cal_done falls with it; during a search the search stops. The same code
    // written again changes nothing.
    case_name = "slope_in change after a calibration";
    set_model(5.5, 2.5, 0.5, 0.0, -1);
    fe.code_os_mv = 1.9;
    run_cal(t, n);
    code0 = dac;
    after_edge(2.0);
    slope_in = 3'd4;
    cycles(5);
    check(cal_done === 1'b1 && slope === 3'd4, "same slope_in: cal_done held");
    after_edge(2.0);
    slope_in = 3'd6;
    @(posedge clk);
    #0.9;
    check(slope === 3'd4 && cal_done === 1'b1, "slope_in registered first");
    @(posedge clk);
    #0.9;
    check(slope === 3'd6 && cal_done === 1'b0 && dac === code0, "slope follows, cal_done falls with it, dac held");
    cycles(100);
    check(cal_done === 1'b0 && cal_short === 1'b0, "cal_done stays low");
    run_cal(t, n);
    check_result(1'b1);
    case_name = "slope_in change mid-search";
    raise_and_run(30);
    slope_in = 3'd2;
    repeat (2) @(posedge clk);
    #0.9;
    check(slope === 3'd2 && cal_short === 1'b0 && cal_done === 1'b0, "search stopped at the code change");
    cycles(100);
    check(cal_short === 1'b0 && cal_done === 1'b0, "no search resumes");
    run_cal(t, n);
    check_result(1'b1);
    slope_in = 3'd4;
    fe.code_os_mv = 0.0;
    cycles(3);

    // ==== Adaptation, transmitter running ====
    tx_on = 1'b1;

    // 10. Code 5 the widest, comparators with unequal offsets, several clock phases.
    for (int k = 0; k < 3; k++) begin
      set_comparators(-4.1 + 6.0 * k, 7.3 - 9.0 * k, 12.7 + k, 17 + 40 * k);
      eyes_code5();
      expected_adapt(slope_in, want_code, want_steps);
      case_name = $sformatf("code 5 widest, phase %0d", k);
      check(want_code == 3'd5 && want_steps > 0, "case built as intended");
      adapt_case(case_name);
    end

    // 11. Ties: codes 2 and 6 equal and the widest: the lower code wins. Then code 6 one step
    // wider: code 6 wins.
    set_comparators(2.3, -3.9, 13.1, 5);
    for (int c = 0; c < 8; c++) make_eye(c, 80.0 + 5.0 * c, -70.0 - 5.0 * c, 60.0);
    make_eye(2, 251.0, -240.5, 70.0);
    for (int p = 0; p < 127; p++) eye.sample_mv[6][p] = eye.sample_mv[2][p];
    expected_adapt(slope_in, want_code, want_steps);
    case_name = "tie of codes 2 and 6";
    check(want_code == 3'd2 && opening_of(6) == opening_of(2), "case built as intended");
    adapt_case(case_name);
    for (int p = 0; p < 127; p++) if (prbs[p]) eye.sample_mv[6][p] = eye.sample_mv[2][p] + 13.1;
    expected_adapt(slope_in, want_code, want_steps);
    case_name = "code 6 one step wider than code 2";
    check(want_code == 3'd6 && opening_of(6) == opening_of(2) + 1, "case built as intended");
    adapt_case(case_name);
    // Every code alike and wider than the threshold range: code 0 and 63 steps.
    for (int c = 0; c < 8; c++) make_eye(c, 470.0, -480.0, 30.0);
    case_name = "every code beyond the range";
    expected_adapt(slope_in, want_code, want_steps);
    check(want_code == 3'd0 && want_steps == 63, "case built as intended");
    adapt_case(case_name);

    // 12. Every code closed: slope stays slope_in and eye_steps 0, with the comparators'
    // offsets apart either way, and with either comparator beyond the threshold range.
    for (int k = 0; k < 4; k++) begin
      real cmp_mv, mon_mv;
      cmp_mv = (k == 0) ? 21.0 : (k == 1) ? -19.5 : (k == 2) ? -450.0 : 450.0;
      mon_mv = (k == 0) ? -6.0 : (k == 1) ? 8.0 : 0.0;
      set_comparators(cmp_mv, mon_mv, 12.2, 11 * k);
      if (k < 2) all_closed(0.5 * (cmp_mv + mon_mv));
      else for (int c = 0; c < 8; c++) make_eye(c, 300.0, -300.0, 100.0);
      slope_in = (k % 2) ? 3'd6 : 3'd3;
      cycles(2);
      case_name = $sformatf("every code closed, comparators %0.1f and %0.1f mV", cmp_mv, mon_mv);
      expected_adapt(slope_in, want_code, want_steps);
      check(want_steps == 0, "case built as intended");
      adapt_case(case_name);
      check(slope === slope_in, "slope = slope_in");
    end
    // Closed, with slope_in changed mid-scan: the fallback is the new slope_in.
    case_name = "every code closed, slope_in changed mid-scan";
    set_comparators(21.0, -6.0, 12.2, 3);
    all_closed(7.0);
    slope_in = 3'd1;
    fork
      run_adapt(n);
      begin
        cycles(4000);
        slope_in = 3'd7;
      end
    join
    check_adapt(3'd7);
    // Back in fixed-code mode: slope follows slope_in.
    after_edge(2.0);
    slope_in = 3'd2;
    cycles(2);
    check(slope === 3'd2, "after a closed scan slope follows slope_in");
    slope_in = 3'd4;
    cycles(2);

    // 13. Random eyes.
    seed = 20261221;
    for (int k = 0; k < 16; k++) begin
      eyes_random();
      slope_in = $rtoi(rnd_in(0.0, 7.99));
      cycles(2);
      adapt_case($sformatf("random eyes %0d", k));
    end
    slope_in = 3'd4;
    cycles(2);

    // 14. Calibration after an adaptation: calibrated at slope_in, then an adaptation (cal_done
    // falls), the transmitter idles, cal_en: the calibration runs at the adapted code, which stays.
    case_name = "calibration after adaptation";
    tx_on = 1'b0;
    set_model(6.2, 2.5, 0.5, 0.0, -1);
    fe.code_os_mv = -3.1;
    run_cal(t, n);
    check_result(1'b1);
    code0 = dac;
    tx_on = 1'b1;
    set_comparators(-4.1, 7.3, 12.7, 17);
    eyes_code5();
    adapt_case("calibration after adaptation, the scan");
    check(dac === code0, "trim kept through the adaptation");
    case_name = "calibration after adaptation, the calibration";
    tx_on = 1'b0;
    check(expected_code() != code0, "case built as intended: the adapted code needs another trim");
    run_cal(t, n);
    check_result(1'b1);
    check_timing(t, n);
    check(slope === 3'd5 && adapt_done === 1'b1 && eye_steps !== 7'd0, "adapted code, adapt_done and eye_steps held");

    // 15. adapt_en falls after done: nothing changes, a new slope_in is ignored, cal_done holds.
    case_name = "adapt_en falls after done";
    want_steps = eye_steps;
    after_edge(2.0);
    adapt_en = 1'b0;
    slope_in = 3'd1;
    cycles(3000);
    check(slope === 3'd5 && adapt_done === 1'b1 && eye_steps === want_steps && cal_done === 1'b1 &&
          mon_en === 1'b0, "code latched, adapt_done, eye_steps and cal_done held");
    slope_in = 3'd4;
    fe.code_os_mv = 0.0;
    tx_on = 1'b1;

    // adapt_en falls mid-scan, at several points: the scan goes on to the same answer.
    for (int k = 0; k < 4; k++) begin
      int at;
      at = (k == 0) ? 50 : (k == 1) ? 700 : (k == 2) ? 6000 : 13480;
      case_name = $sformatf("adapt_en falls at cycle %0d", at);
      set_comparators(3.3, -2.2, 14.0, 7 * k);
      eyes_random();
      run_adapt(n, at);
      check_adapt(slope_in);
      cycles(500);
      check(adapt_done === 1'b1 && mon_en === 1'b0, "nothing restarts");
    end

    // 16. cal_en raised during an adaptation: ignored, also once the scan ends; the next rise
    // calibrates at the adapted code.
    for (int k = 0; k < 3; k++) begin
      int at;
      at = (k == 0) ? 1 : (k == 1) ? 2000 : 13000;
      case_name = $sformatf("cal_en at cycle %0d of an adaptation", at);
      cal_en = 1'b0;
      eyes_random();
      run_adapt(n, 0, at);
      check_adapt(slope_in);
      cycles(200);
      check(cal_short === 1'b0 && cal_done === 1'b0, "no calibration after the scan either");
    end
    case_name = "cal_en after an adaptation";
    tx_on = 1'b0;
    set_model(-3.3, 2.5, 0.5, 0.0, -1);
    code0 = slope;
    run_cal(t, n);
    check_result(1'b1);
    check(slope === code0, "adapted code held");
    tx_on = 1'b1;

    // 17. adapt_en raised during a calibration: ignored, also once it ends.
    for (int k = 0; k < 3; k++) begin
      int at;
      logic adapt_done0;
      logic [6:0] steps0;
      at = (k == 0) ? 1 : (k == 1) ? settle_cycles + 5 : cal_edges - 4;
      case_name = $sformatf("adapt_en at cycle %0d of a calibration", at);
      tx_on = 1'b0;
      set_model(8.8 - 4.0 * k, 2.5, 0.5, 0.0, -1);
      adapt_en = 1'b0;
      code0 = slope;
      adapt_done0 = adapt_done;
      steps0 = eye_steps;
      cycles(3);
      raise_and_run(at);
      adapt_en = 1'b1;
      cycles(70 - at);
      check_result(1'b1);
      cycles(300);
      check(slope === code0 && adapt_done === adapt_done0 && eye_steps === steps0 && mon_en === 1'b0 &&
            cal_done === 1'b1, "no scan, calibration held");
      adapt_en = 1'b0;
    end
    tx_on = 1'b1;

    // 18. cal_en and adapt_en rise together: the adaptation runs, the calibration does not.
    case_name = "cal_en and adapt_en together";
    eyes_random();
    cal_en = 1'b0;
    adapt_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    cal_en = 1'b1;
    adapt_en = 1'b1;
    cycles(3);
    check(adapt_done === 1'b0 && slope === 3'd0, "scan started");
    n = 3;
    code0 = 5'd0;
    while (n < ADAPT_BUDGET + 1000 && adapt_done !== 1'b1) begin
      @(posedge clk);
      #0.9;
      if (cal_short !== 1'b0) code0 = 5'd1;
      n++;
    end
    check(code0 == 5'd0, "no calibration ran");
    check_adapt(slope_in);
    cal_en = 1'b0;

    // 19. A second adaptation after done: slope back to code 0, adapt_done and eye_steps cleared
    // at the start, then the new answer.
    case_name = "second adaptation";
    eyes_code5();
    run_adapt(n);
    check_adapt(slope_in);
    for (int c = 0; c < 8; c++) make_eye(c, 60.0 + 20.0 * (c == 2) * 5, -60.0 - 20.0 * (c == 2) * 5, 50.0);
    adapt_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    adapt_en = 1'b1;
    cycles(3);
    check(slope === 3'd0 && adapt_done === 1'b0 && eye_steps === 7'd0 && cal_done === 1'b0,
          "scan started: code 0, adapt_done and eye_steps cleared");
    n = 3;
    while (n < ADAPT_BUDGET + 1000 && adapt_done !== 1'b1) begin
      cycles(1);
      n++;
    end
    check_adapt(slope_in);
    check(slope === 3'd2, "the new widest code");

    // 20. Reset in the middle of a scan: outputs at their reset values at once, fixed-code mode
    // after the release, and a fresh adaptation gives the answer.
    for (int k = 0; k < 6; k++) begin
      int at;
      at = (k == 0) ? 3 : (k == 1) ? 150 : (k == 2) ? 1234 : (k == 3) ? 1340 : (k == 4) ? 7000 : 13487;
      case_name = $sformatf("reset at cycle %0d of an adaptation", at);
      eyes_random();
      adapt_en = 1'b0;
      cycles(3);
      after_edge(2.0);
      adapt_en = 1'b1;
      cycles(at);
      reset_now("in an adaptation");
      adapt_en = 1'b0;
      cycles(3);
      after_edge(2.0);
      rst_n = 1'b1;
      cycles(2);
      check(slope === slope_in && mon_en === 1'b0 && adapt_done === 1'b0, "fixed-code mode after release");
      cycles(300);
      check(slope === slope_in && mon_en === 1'b0 && adapt_done === 1'b0 && thr === 6'd0, "idle");
      run_adapt(n);
      check_adapt(slope_in);
    end
    // Release with adapt_en high: a scan starts.
    case_name = "release with adapt_en high";
    eyes_code5();
    after_edge(3.3);
    rst_n = 1'b0;
    adapt_en = 1'b1;
    cycles(3);
    after_edge(2.0);
    rst_n = 1'b1;
    n = 0;
    while (n < ADAPT_BUDGET + 1000 && adapt_done !== 1'b1) begin
      cycles(1);
      n++;
    end
    check_adapt(slope_in);

    // ==== Power-down ====

    // 21. pd in every cycle of a calibration and after it, the clock running: the search stops
    // at once (cal_short low, dac held), cal_done stays low when the search was interrupted and
    // high when it had finished; the window runs from pd's synchronised fall and nothing restarts,
    // except a rise of cal_en not yet taken when pd rose, which starts when the window ends. Then
    // a fresh calibration gives the code.
    tx_on = 1'b0;
    adapt_en = 1'b0;
    slope_in = 3'd4;
    cycles(3);
    for (int k = 0; k <= cal_edges + 3; k++) begin
      logic [4:0] dac_at;
      logic       done_at, want_done;
      bit         started, finished;
      case_name = $sformatf("pd at cycle %0d of a calibration", k);
      set_model(-14.6 + 0.83 * k, 2.5, 0.5, 0.0, -1);
      raise_and_run(k);
      started = (k > en_sync_stages);   // the start edge is edge en_sync_stages + 1
      finished = (k >= cal_edges);
      dac_at = dac;
      done_at = cal_done;
      want_done = finished ? 1'b1 : (started ? 1'b0 : done_at);
      pd_rise("in a calibration");
      check(cal_done === want_done, $sformatf("cal_done %b at pd's rise, expected %b", cal_done, want_done));
      cycles(6);
      check(dac === dac_at && cal_short === 1'b0 && cal_done === want_done && chg === 1'b1 && kick === 1'b1,
            "dac, cal_short and cal_done held through pd, chg and kick high");
      pd_fall();
      check_window(pd_sync_stages, "window after pd's fall");
      if (!started) begin
        check(cal_short === 1'b1 && cal_done === 1'b0, "the kept start taken when the window ended");
        wait_cal_done(n);
        check_result(1'b1);
      end else begin
        check(cal_short === 1'b0 && dac === dac_at && cal_done === want_done,
              "no restart after the window: dac held, cal_done as at pd's rise");
        cycles(cal_edges + 5);
        check(cal_short === 1'b0 && dac === dac_at && cal_done === want_done, "still idle");
        cal_checked(1'b1);
      end
    end

    // 22. pd with rst_n.
    // rst_n falls during pd and is released while pd is high: outputs at their reset values,
    // chg high; the window runs from pd's synchronised fall, and the cal_en raised under reset
    // starts then.
    case_name = "reset during pd";
    set_model(9.3, 2.5, 0.5, 0.0, -1);
    cal_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    pd_rise("before a reset");
    cycles(2);
    reset_now("during pd");
    cycles(3);
    cal_en = 1'b1;
    cycles(2);
    after_edge(2.0);
    rst_n = 1'b1;
    cycles(5);
    check(chg === 1'b1 && kick === 1'b1 && cal_short === 1'b0 && cal_done === 1'b0 && dac === 5'b10000,
          "released under pd: window held, nothing started");
    pd_fall();
    kept_cal_after_pd("reset and pd");

    // pd rises and falls under reset (the clock running), a cycle and more before the release:
    // the window runs from the release.
    case_name = "pd within a reset";
    reset_now("idle");
    cycles(1);
    after_edge(2.0);
    pd = 1'b1;
    #0.5 check(chg === 1'b1 && kick === 1'b1, "chg and kick high under reset and pd");
    cycles(3);
    after_edge(2.0);
    pd = 1'b0;
    cycles(3);
    after_edge(2.0);
    rst_n = 1'b1;
    check_window(0, "release after pd within reset");
    check(cal_short === 1'b1, "cal_en held high through the reset: a search starts after the window");
    wait_cal_done(n);
    check_result(1'b1);

    // pd falls at the instant of the release: the window runs from pd's synchronised fall.
    case_name = "pd falls with the release";
    cal_en = 1'b0;
    reset_now("idle");
    after_edge(2.0);
    pd = 1'b1;
    cycles(3);
    after_edge(2.0);
    rst_n = 1'b1;
    pd = 1'b0;
    check_window(pd_sync_stages, "release with pd's fall");
    check(cal_done === 1'b0 && dac === 5'b10000 && slope === slope_in, "idle after the window");

    // A reset inside the window after pd: the window runs again from the release.
    case_name = "reset in the window after pd";
    after_edge(2.0);
    pd_rise("idle");
    cycles(4);
    pd_fall();
    cycles(pd_sync_stages + 5);
    check(chg === 1'b1 && kick === 1'b1, "in the window");
    reset_now("in the window after pd");
    cycles(2);
    after_edge(2.0);
    rst_n = 1'b1;
    check_window(0, "release in the window after pd");
    cycles(2);
    run_cal(t, n);
    check_result(1'b1);
    check_timing(t, n);

    // 23. pd with the clock stopped.
    // A pulse in mid-calibration with the clock stopped: chg from pd's rise, the search stopped;
    // the full window runs once the clock returns, and nothing restarts.
    case_name = "pd pulse with the clock stopped, mid-calibration";
    set_model(-6.4, 2.5, 0.5, 0.0, -1);
    raise_and_run(20);
    clock_stop();
    begin
      logic [4:0] dac_at;
      dac_at = dac;
      #3.0;
      pd_rise("with the clock stopped");
      #50.0;
      pd_fall();
      #200.0;
      check(chg === 1'b1 && kick === 1'b1 && cal_short === 1'b0 && cal_done === 1'b0 && dac === dac_at,
            "after the pulse, clock stopped: chg and kick high, search stopped, dac held");
      clock_start();
      check_window(pd_sync_stages, "window after the clock's restart");
      check(cal_short === 1'b0 && cal_done === 1'b0 && dac === dac_at, "no restart, cal_done low, dac held");
      cycles(cal_edges + 5);
      check(cal_short === 1'b0 && cal_done === 1'b0, "still idle");
    end
    run_cal(t, n);
    check_result(1'b1);
    check_timing(t, n);

    // pd with the clock stopped, cal_en raised during it, the clock back before pd falls: chg
    // high throughout, the window from pd's synchronised fall, then the kept calibration.
    case_name = "clock back before pd falls";
    set_model(3.9, 2.5, 0.5, 0.0, -1);
    cal_en = 1'b0;
    cycles(3);
    clock_stop();
    #3.0;
    pd_rise("with the clock stopped");
    #100.0;
    cal_en = 1'b1;
    #100.0;
    clock_start();
    cycles(10);
    check(chg === 1'b1 && kick === 1'b1 && cal_short === 1'b0 && cal_done === 1'b1,
          "clock back under pd: chg and kick high, nothing started, cal_done kept");
    pd_fall();
    kept_cal_after_pd("pd");

    // 24. cal_en raised two cycles before, with, and two cycles after pd falls: the start is kept
    // and taken when the window ends; the first decision pd_sync_stages + first_decision_cycles
    // edges after pd's fall. Then a rise that falls again inside the window, kept as well.
    for (int off = -2; off <= 4; off += 2) begin
      if (off < 4) case_name = $sformatf("cal_en %0d cycles from pd's fall", off);
      else case_name = "cal_en pulse in the window";
      set_model(-11.2 + 5.3 * off, 2.5, 0.5, 0.0, -1);
      cal_en = 1'b0;
      cycles(3);
      after_edge(2.0);
      pd_rise("idle, calibrated");
      cycles(6);
      if (off < 0) begin
        #1.3 cal_en = 1'b1;
        cycles(-off);
        pd_fall();
      end else if (off == 0) begin
        #1.3 cal_en = 1'b1;
        pd = 1'b0;
      end else
        pd_fall();
      fork
        kept_cal_after_pd((off < 0) ? "pd" : "the window");
        if (off > 0) begin
          cycles(2);
          #1.3 cal_en = 1'b1;
          if (off == 4) begin
            cycles(3);
            cal_en = 1'b0;
          end
        end
      join
    end

    // cal_en and adapt_en both raised during pd: when the window ends the adaptation runs, and
    // the calibration does not, also once the scan ends.
    case_name = "cal_en and adapt_en during pd";
    tx_on = 1'b1;
    eyes_random();
    cal_en = 1'b0;
    adapt_en = 1'b0;
    cycles(3);
    after_edge(2.0);
    pd_rise("idle");
    cycles(3);
    cal_en = 1'b1;
    adapt_en = 1'b1;
    cycles(3);
    pd_fall();
    check_window(pd_sync_stages, "window after pd's fall");
    check(slope === 3'd0 && adapt_done === 1'b0 && cal_short === 1'b0, "the scan started, no calibration");
    code0 = 5'd0;
    n = 0;
    while (n < ADAPT_BUDGET + 1000 && adapt_done !== 1'b1) begin
      @(posedge clk);
      #0.9;
      if (cal_short !== 1'b0) code0 = 5'd1;
      n++;
    end
    check_adapt(slope_in);
    cycles(200);
    check(code0 == 5'd0 && cal_short === 1'b0 && cal_done === 1'b0, "no calibration ran");
    cal_en = 1'b0;

    // 25. pd in every state of the adaptation: before the start (kept, the scan runs after the
    // window), SETTLE, ARM, PROBE on either edge, COMPARE and NEXT at inner codes and at code 7,
    // and IDLE after done. An interrupted scan leaves adapt_done and eye_steps low, slope held
    // through pd and then slope_in; an idle pd keeps everything. Then a fresh adaptation.
    for (int k = 0; k < 12; k++) begin
      logic [2:0] slope_at;
      logic [6:0] steps_at;
      logic       adone_at;
      int         st, c, up, extra;
      // state, slope code, edge's search (1 upper, 0 lower, -1 either), edges into the state
      st = (k == 1 || k == 7) ? 1 : (k == 2 || k == 8) ? 2 : (k == 3 || k == 4) ? 3 :
           (k == 5 || k == 9) ? 4 : (k == 6 || k == 10) ? 5 : 0;
      c = (k == 1 || k == 2 || k == 3) ? 0 : (k == 4) ? 3 : (k == 5) ? 2 : (k == 6) ? 4 : (k == 7) ? 5 :
          (k == 8) ? 6 : 7;
      up = (k == 3) ? 1 : (k == 4 || k == 8) ? 0 : -1;
      extra = (k == 1) ? 10 : (k == 3 || k == 4) ? 60 : (k == 8) ? 2 : 0;
      if (k == 0) case_name = "pd before an adaptation's start";
      else if (k == 11) case_name = "pd after an adaptation";
      else case_name = $sformatf("pd in adaptation state %0d at code %0d", st, c);
      eyes_random();
      slope_in = 3'd1 + k[2:0] % 3'd6;
      adapt_en = 1'b0;
      cycles(3);
      after_edge(2.0);
      adapt_en = 1'b1;
      if (k == 0)
        cycles(1);
      else if (k == 11) begin
        cycles(4);
        wait_adapt_done();
        cycles(3);
      end else
        scan_to(st, c, up, extra);
      slope_at = slope;
      steps_at = eye_steps;
      adone_at = adapt_done;
      check(adone_at === (k == 0 || k == 11), "case built as intended: adapt_done high before the start or after done");
      pd_rise("in an adaptation");
      cycles(6);
      check(slope === slope_at && mon_en === 1'b0 && thr === 6'd0 && chg === 1'b1,
            "slope held through pd, the monitor off");
      check(adapt_done === adone_at && eye_steps === steps_at,
            "adapt_done and eye_steps low when interrupted, kept when idle or not yet started");
      pd_fall();
      check_window(pd_sync_stages, "window after pd's fall");
      if (k == 0) begin
        check(slope === 3'd0 && adapt_done === 1'b0, "the kept start taken when the window ended");
        wait_adapt_done();
        check_adapt(slope_in);
      end else if (k == 11) begin
        check(slope === slope_at && adapt_done === 1'b1 && eye_steps === steps_at && mon_en === 1'b0,
              "idle pd: slope, adapt_done and eye_steps kept");
      end else begin
        check(slope === slope_in && adapt_done === 1'b0 && eye_steps === 7'd0 && mon_en === 1'b0 &&
              thr === 6'd0 && cal_done === 1'b0, "interrupted: slope_in, adapt_done low, monitor off");
        cycles(500);
        check(slope === slope_in && adapt_done === 1'b0 && mon_en === 1'b0, "nothing restarts");
        run_adapt(n);
        check_adapt(slope_in);
      end
    end

    // An idle pd keeps both flags: calibrated at the adapted code, then pd with the clock running
    // and with the clock stopped (back after pd falls).
    for (int k = 0; k < 2; k++) begin
      logic [4:0] dac_at;
      logic [2:0] slope_at;
      logic [6:0] steps_at;
      case_name = k ? "idle pd with the clock stopped" : "idle pd, both flags";
      tx_on = 1'b0;
      set_model(-2.7 + 4.0 * k, 2.5, 0.5, 0.0, -1);
      run_cal(t, n);
      check_result(1'b1);
      check(adapt_done === 1'b1 && cal_done === 1'b1, "case built as intended: both flags high");
      dac_at = dac;
      slope_at = slope;
      steps_at = eye_steps;
      if (k) begin
        clock_stop();
        #3.0;
        pd_rise("idle, clock stopped");
        #80.0;
        pd_fall();
        #120.0;
        clock_start();
      end else begin
        after_edge(2.0);
        pd_rise("idle");
        cycles(7);
        pd_fall();
      end
      check_window(pd_sync_stages, k ? "window after the clock's restart" : "window after pd's fall");
      cycles(50);
      check(cal_done === 1'b1 && adapt_done === 1'b1 && dac === dac_at && slope === slope_at &&
            eye_steps === steps_at && cal_short === 1'b0 && mon_en === 1'b0,
            "cal_done, adapt_done, dac, slope and eye_steps kept");
    end
    tx_on = 1'b1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("adapt_cycles = %0d", last_adapt_cycles);
    $display("cal_cycles = %0d", last_cal_cycles);
    $display("logic bench finished");
    $finish;
  end

  // A bench that hangs prints no end line.
  initial begin
    #50ms;
    $display("FAIL watchdog: the bench did not finish in 50 ms of simulated time");
    $finish;
  end

endmodule
