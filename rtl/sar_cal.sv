// sar_cal: power-up offset calibration of the Smirel receive equalizer.
//
// Five-bit successive-approximation search of the offset DAC, deciding with the comparator while
// the inputs are shorted (cal_short). Protocol, timing and reset: Smirel datasheet, section
// "Calibration".
//
// stop_n (rst_n and not pd) clears the search's run state at once: cal_short falls, dac holds,
// and cal_done keeps its value, which is low during a search (a start clears it). So that a pd
// rising at any edge cannot leave cal_done high over a part-made code, an edge changes at most
// one of the kept outputs: a start clears cal_done and the next edge loads the middle code; bit
// 0's majority sets the last bit and the next edge raises cal_done.

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stop_n,        // low: reset or power-down, the search stops at once
    input  logic       window,        // the charge window (chg): a start waits for its end
    input  logic       cal_en,
    input  logic       cmp,
    input  logic       start_hold,    // an adaptation runs: a rising cal_en is ignored
    input  logic       slope_change,  // the slope code changes at this edge: the trim is void
    output logic [4:0] dac,
    output logic       cal_short,
    output logic       cal_done
);

  // First decision for cal_en raised with rst_n's release (the benches' power-up): the start edge
  // E0 comes max(CHARGE_CYCLES, EN_SYNC_STAGES) + 1 edges after the release (the charge window,
  // or cal_en's synchroniser if longer, then the edge that takes the start), and the first
  // decision at E0 + SETTLE_CYCLES: 14 + 1 + 12 = 27 cycles with the constants below and
  // smirel_ctrl's. For cal_en raised during pd, add PD_SYNC_STAGES to the count from pd's fall.
  // tools/ctrl_timing.py writes these counts for the analog benches.
  localparam logic [5:0] SETTLE_CYCLES  = 6'd12;  // 0.27 us in all: 1.3 x the 0.2 us start-up target and 1.9 x the 0.14 us measured
  localparam int         EN_SYNC_STAGES = 2;      // flops of cal_en's synchroniser
  localparam logic [5:0] BIT_SETTLE     = 6'd1;   // DAC and stage settle in << 10 ns
  localparam logic [5:0] CMP_LAT        = 6'd1;   // decision at edge n read at edge n+1

  // Synchroniser for cal_en; en_q holds the previous synchronised value.
  logic [EN_SYNC_STAGES-1:0] en_sync;
  logic                      en_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync <= '0;
      en_q    <= 1'b0;
    end else begin
      en_sync <= {en_sync[EN_SYNC_STAGES-2:0], cal_en};
      en_q    <= en_sync[EN_SYNC_STAGES-1];
    end
  end

  wire rise = en_sync[EN_SYNC_STAGES-1] & ~en_q;

  // Search state: running, the bit under test (one-hot), cycles since the bit was set, and the
  // first two votes. A rise during the charge window is kept (pend) until the window ends.
  logic       busy;
  logic       pend;
  logic [4:0] bit_oh;
  logic [5:0] cnt;
  logic       vote1, vote2;

  wire start = (rise | (pend & ~busy)) & ~window & ~start_hold;

  // Cycles from setting the bit to its first decision: the long wait for bit 4.
  wire [5:0] wait_cycles = bit_oh[4] ? SETTLE_CYCLES : BIT_SETTLE;
  wire [5:0] t_vote1     = wait_cycles + CMP_LAT - 6'd1;  // cnt at the edge that reads decision 1
  wire       at_vote1    = (cnt == t_vote1);
  wire       at_vote2    = (cnt == t_vote1 + 6'd1);
  wire       at_vote3    = (cnt == t_vote1 + 6'd2);
  wire       keep        = (vote1 & vote2) | (vote1 & cmp) | (vote2 & cmp);
  wire       load        = busy & bit_oh[4] & (cnt == 6'd0);  // the edge after the start
  wire       finish      = busy & (bit_oh == 5'd0);           // the edge after bit 0's majority

  // Run state: cleared at once by reset or power-down.
  always_ff @(posedge clk or negedge stop_n) begin
    if (!stop_n) begin
      cal_short <= 1'b0;
      busy      <= 1'b0;
      bit_oh    <= 5'b10000;
      cnt       <= 6'd0;
      vote1     <= 1'b0;
      vote2     <= 1'b0;
    end else if (start) begin
      cal_short <= 1'b1;
      busy      <= 1'b1;
      bit_oh    <= 5'b10000;
      cnt       <= 6'd0;
      vote1     <= 1'b0;
      vote2     <= 1'b0;
    end else if (slope_change || finish) begin
      // A code change stops a search made partly at the old code (dac keeps its value).
      cal_short <= 1'b0;
      busy      <= 1'b0;
    end else if (busy) begin
      cnt <= cnt + 6'd1;
      if (at_vote1) vote1 <= cmp;
      if (at_vote2) vote2 <= cmp;
      if (at_vote3) begin
        bit_oh <= bit_oh >> 1;
        cnt    <= 6'd0;
      end
    end
  end

  // Kept state: the code and its flag, through power-down; the kept start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac      <= 5'b10000;
      cal_done <= 1'b0;
      pend     <= 1'b0;
    end else begin
      if (rise && window) pend <= 1'b1;
      else if (busy || (!window && start_hold)) pend <= 1'b0;

      if (start || slope_change) cal_done <= 1'b0;
      else if (finish) cal_done <= 1'b1;
      else if (load) dac <= 5'b10000;
      else if (busy && at_vote3)
        // Keep or clear the bit under test, then set the next one.
        dac <= (keep ? dac : (dac & ~bit_oh)) | (bit_oh >> 1);
    end
  end

endmodule
