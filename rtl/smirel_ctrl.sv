// smirel_ctrl: calibration and adaptive slope

`timescale 1ns / 1ps

module smirel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       adapt_en,
    input  logic [2:0] slope_in,
    input  logic       cmp,
    input  logic       mon,
    output logic [2:0] slope,
    output logic [4:0] dac,
    output logic       cal_short,
    output logic       cal_done,
    output logic [5:0] thr,
    output logic       mon_en,
    output logic       adapt_done,
    output logic [6:0] eye_steps
);

  logic adapt_active;
  logic slope_change;

  // A scan holds off a calibration (and wins when both start on one edge); a running
  // calibration (cal_short high) holds off a scan.
  sar_cal calibration (
      .clk,
      .rst_n,
      .cal_en,
      .cmp,
      .start_hold  (adapt_active),
      .slope_change,
      .dac,
      .cal_short,
      .cal_done
  );

  slope_adapt adaptation (
      .clk,
      .rst_n,
      .adapt_en,
      .start_hold  (cal_short),
      .slope_in,
      .cmp,
      .mon,
      .slope,
      .slope_change,
      .active      (adapt_active),
      .thr,
      .mon_en,
      .adapt_done,
      .eye_steps
  );

endmodule
