// sar_cal_alone: the calibration logic without the adaptation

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
      .cal_en,
      .cmp,
      .start_hold  (1'b0),
      .slope_change(1'b0),
      .dac,
      .cal_short,
      .cal_done
  );

endmodule
