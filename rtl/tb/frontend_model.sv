// frontend_model: the analog front end that sar_cal calibrates, as the logic sees it.
//
// Shorted inputs, equalizer, offset DAC and StrongARM comparator, reduced to the comparator's
// decision on the differential output at zero input, in mV input-referred:
//   v(code, cal_short) = os_mv + code_os_mv * slope
//                        - step_mv * (code + carry * [code >= 16] + half * [!cal_short] - 16)
// cmp = 1 when v > 0 (outp above outn: more DAC current is needed). The bench sets the
// variables below by name. wake is high while the front end is powered and pd is low (the bench
// drives rst_n & ~pd: its rst_n rises at the end of the supply ramp); chg is the controller's
// charge window.

`timescale 1ns / 1ps

module frontend_model (
    input  logic       clk,
    input  logic [2:0] slope,
    input  logic [4:0] dac,
    input  logic       cal_short,
    input  logic       wake,
    input  logic       chg,
    output logic       cmp
);

  real os_mv   = 0.0;   // offset of stage and comparator at code 16, search state
  real code_os_mv = 0.0; // offset change a slope code (the trim depends on the code)
  real step_mv = 2.5;   // DAC code step
  real half    = 0.5;   // half-step unit released by cal_short's fall, in steps
  real carry   = 0.0;   // step error at the major carry (15 to 16), in steps

  // Settling: the comparator sees a code only T_SETTLE after the logic drives it (d_cosim's
  // 0.3 ns, the DAC's switches and the stage, with margin). Transport delay: every change passes.
  localparam real T_SETTLE = 4.0;
  // Bias start-up: decisions taken within T_BIAS of wake's rise are wrong (worst case:
  // inverted), and so are those taken while wake is low. T_BIAS is 1.3 x the start-up target with
  // the charge path (0.2 us, Smirel architecture, section 11); with chg already low at wake's rise
  // the charge path is open, and the start-up is the slowest one without it (1.3 x 0.321 us).
  localparam real T_BIAS      = 260.0;
  localparam real T_BIAS_SLOW = 417.3;
  localparam real T_CMP       = 1.0;    // clock edge to the SR latch's new decision

  logic [4:0] dac_seen;
  logic       short_seen;
  always @(dac) dac_seen <= #(T_SETTLE) dac;
  always @(cal_short) short_seen <= #(T_SETTLE) cal_short;

  realtime t_wake = -1.0e9;        // when wake last rose
  real     t_up   = T_BIAS;         // the start-up that follows it
  always @(posedge wake) begin
    t_wake = $realtime;
    t_up   = (chg === 1'b1) ? T_BIAS : T_BIAS_SLOW;
  end

  // Noise flip: with flip_phase in 0..3, the decision at every edge n (counted from cal_short's
  // rise) with n % 4 == flip_phase is inverted: at most one decision in any three in a row.
  integer flip_phase = -1;
  integer n_edge     = 0;
  always @(posedge cal_short) n_edge = 0;

  integer decisions = 0;           // decisions taken (for the bench's count)

  function automatic real v_of(input logic [4:0] code, input logic shorted);
    real c;
    c = code;
    if (code >= 5'd16) c = c + carry;
    if (!shorted) c = c + half;
    return os_mv + code_os_mv * slope - step_mv * (c - 16.0);
  endfunction

  // Decide only while the inputs are shorted, the only time the logic reads this comparator.
  logic decision;
  initial cmp = 1'b0;
  always @(posedge clk) if (cal_short === 1'b1) begin
    decision = (v_of(dac_seen, short_seen) > 0.0);
    if (wake !== 1'b1 || ($realtime - t_wake) < t_up) decision = !decision;
    if (flip_phase >= 0 && (n_edge % 4) == flip_phase) decision = !decision;
    n_edge = n_edge + 1;
    decisions = decisions + 1;
    cmp <= #(T_CMP) decision;
  end

endmodule
