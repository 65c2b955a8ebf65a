// eye_model: data comparator and eye monitor on a PRBS7 eye

`timescale 1ns / 1ps

module eye_model (
    input  logic       clk,
    input  logic [2:0] slope,
    input  logic [5:0] thr,
    input  logic       mon_en,
    output logic       cmp,
    output logic       mon
);

  // Comparator input in mV at each slope code and PRBS7 bit position, at the clock's phase.
  real sample_mv [0:7][0:126];

  // Data comparator's threshold, and the monitor's at each code (index code + 32), in mV.
  real cmp_threshold_mv = 0.0;
  real mon_threshold_mv [0:63];

  // Bit position sampled at clock edge 0; every edge moves 20 positions on (the 100 MHz clock
  // takes one bit in 20 of the 2 Gb/s data).
  integer first_position = 0;

  // Settling after a change of slope (vslope and the common-mode loop) and of thr (the
  // threshold DAC). Transport delays: the comparators see the old value until then.
  real slope_settle_ns = 900.0;
  real thr_settle_ns   = 30.0;
  localparam real T_CMP = 1.0;     // clock edge to the SR latches' new decisions

  logic [2:0] slope_seen = 3'd0;
  logic [5:0] thr_seen = 6'd0;
  always @(slope) slope_seen <= #(slope_settle_ns) slope;
  always @(thr) thr_seen <= #(thr_settle_ns) thr;

  integer edges = 0;                // clock edges so far (decision k at edge k)
  integer mon_decisions = 0;        // decisions of the monitor (mon_en high at the edge)

  // Set the monitor's thresholds to offset + code x step.
  task automatic set_linear_thresholds(input real offset_mv, input real step_mv);
    for (int k = 0; k < 64; k++) mon_threshold_mv[k] = offset_mv + (k - 32) * step_mv;
  endtask

  function automatic real threshold_of(input logic [5:0] code);
    return mon_threshold_mv[$signed(code) + 32];
  endfunction

  function automatic integer position_at(input integer edge_index);
    return (first_position + 20 * edge_index) % 127;
  endfunction

  initial begin
    cmp = 1'b0;
    mon = 1'b0;
    set_linear_thresholds(0.0, 12.0);
  end

  // Both comparators decide on the same edge; the monitor only while mon_en is high, and holds
  // its last decision otherwise.
  always @(posedge clk) begin
    real s;
    s = sample_mv[slope_seen][position_at(edges)];
    cmp <= #(T_CMP) (s > cmp_threshold_mv);
    if (mon_en === 1'b1) begin
      mon <= #(T_CMP) (s > threshold_of(thr_seen));
      mon_decisions = mon_decisions + 1;
    end
    edges = edges + 1;
  end

endmodule
