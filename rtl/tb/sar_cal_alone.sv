// sar_cal_alone: the calibration logic without the adaptation
//
// No power-down and no charge window (those are smirel_ctrl's): a cal_en raised with rst_n's
// release starts at once, and the first decision comes SETTLE_CYCLES after the start, so raise
// cal_en only once the bias has started up.

`timescale 1ns / 1ps

module sar_cal_alone (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [4:0] dac,
    output logic       cal_short,
    output logic       cal_done
);

  sar_cal calibration (
      .clk,
      .rst_n,
      .stop_n      (rst_n),
      .window      (1'b0),
      .cal_en,
      .cmp,
      .start_hold  (1'b0),
      .slope_change(1'b0),
      .dac,
      .cal_short,
      .cal_done
  );

endmodule
