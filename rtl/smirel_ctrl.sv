// smirel_ctrl: calibration, adaptive slope, power-down and the start-up charge window
//
// pd is asynchronous, like rst_n: its rise stops both searches at once (cal_short and mon_en
// low, dac and slope held) and raises chg and kick; its fall passes a synchroniser, and the
// charge window counts from the synchronised fall, so it runs in full once the clock runs again.
// Smirel architecture, section 11.

`timescale 1ns / 1ps

module smirel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       adapt_en,
    input  logic [2:0] slope_in,
    input  logic       cmp,
    input  logic       mon,
    input  logic       pd,
    output logic [2:0] slope,
    output logic [4:0] dac,
    output logic       cal_short,
    output logic       cal_done,
    output logic [5:0] thr,
    output logic       mon_en,
    output logic       adapt_done,
    output logic [6:0] eye_steps,
    output logic       chg,
    output logic       kick
);

  // Charge window of the offset DAC's start-up path, in clock cycles after rst_n's release or
  // pd's synchronised fall (kick: the offset DAC's shadow joined to its chain; chg: Rbg bypassed
  // and the shadow's branches on). Set with the start-up bench (benches/startup.sp, sweep at
  // ss_cold in the design notes); CHARGE_CYCLES > KICK_CYCLES.
  localparam int KICK_CYCLES    = 11;  // 0.11 us at 100 MHz: vpf, vbu with vbg and vcas at their levels at ss_cold
  localparam int CHARGE_CYCLES  = 14;  // the kick, then 3 cycles for vbg to follow vbu through the bypass
  localparam int PD_SYNC_STAGES = 2;   // flops from pd's fall to the window's first count
  localparam int WIN_BITS       = $clog2(CHARGE_CYCLES + 1);

  // stop_n: low while reset or power-down holds; it clears the searches' run state at once.
  wire stop_n = rst_n & ~pd;

  // pd's synchroniser: set at once by pd, released by clock edges. A pd that ends before rst_n's
  // release leaves no hold (cleared by the edges under reset).
  logic [PD_SYNC_STAGES-1:0] pd_sync;

  always_ff @(posedge clk or posedge pd) begin
    if (pd)
      pd_sync <= '1;
    else if (!rst_n)
      pd_sync <= '0;
    else
      pd_sync <= {pd_sync[PD_SYNC_STAGES-2:0], 1'b0};
  end

  wire hold = pd_sync[PD_SYNC_STAGES-1];  // pd, stretched to its synchronised fall

  // Charge window: chg and kick high through reset and power-down, then for CHARGE_CYCLES and
  // KICK_CYCLES clock edges after the release; the count restarts while hold is high.
  logic [WIN_BITS-1:0] win;

  always_ff @(posedge clk or negedge stop_n) begin
    if (!stop_n) begin
      win  <= '0;
      chg  <= 1'b1;
      kick <= 1'b1;
    end else if (hold) begin
      win  <= '0;
      chg  <= 1'b1;
      kick <= 1'b1;
    end else if (chg) begin
      win <= win + 1'b1;
      if (win == WIN_BITS'(KICK_CYCLES - 1)) kick <= 1'b0;
      if (win == WIN_BITS'(CHARGE_CYCLES - 1)) chg <= 1'b0;
    end
  end

  logic adapt_active;
  logic slope_change;

  // A scan holds off a calibration (and wins when both start on one edge); a running
  // calibration (cal_short high) holds off a scan. Starts that come during the window wait for
  // its end.
  sar_cal calibration (
      .clk,
      .rst_n,
      .stop_n,
      .window      (chg),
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
      .stop_n,
      .hold,
      .window      (chg),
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
