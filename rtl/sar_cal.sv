// sar_cal: power-up offset calibration of the Smirel receive equalizer.
//
// Five-bit successive-approximation search of the offset DAC, deciding with the
// comparator while the inputs are shorted (cal_short). Protocol, timing and
// reset: Smirel datasheet, section "Calibration".

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    input  logic       start_hold,    // an adaptation runs: a rising cal_en is ignored
    input  logic       slope_change,  // the slope code changes at this edge: the trim is void
    output logic [4:0] dac,
    output logic       cal_short,
    output logic       cal_done
);

  // The first decision comes 44-45 cycles after cal_en: 1.3 x the slowest bias start-up (0.321 us).
  localparam logic [5:0] SETTLE_CYCLES = 6'd42;
  localparam logic [5:0] BIT_SETTLE    = 6'd1;   // DAC and stage settle in << 10 ns
  localparam logic [5:0] CMP_LAT       = 6'd1;   // decision at edge n read at edge n+1

  // Two-flop synchroniser for cal_en; en_q holds the previous synchronised value.
  logic en_s1, en_s2, en_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1  <= 1'b0;
      en_s2  <= 1'b0;
      en_q   <= 1'b0;
    end else begin
      en_s1  <= cal_en;
      en_s2  <= en_s1;
      en_q   <= en_s2;
    end
  end

  wire start = en_s2 & ~en_q & ~start_hold;

  // Search state: running, the bit under test (one-hot), cycles since the bit
  // was set, and the first two votes.
  logic       busy;
  logic [4:0] bit_oh;
  logic [5:0] cnt;
  logic       vote1, vote2;

  // Cycles from setting the bit to its first decision: the long wait for bit 4.
  wire [5:0] wait_cycles = bit_oh[4] ? SETTLE_CYCLES : BIT_SETTLE;
  wire [5:0] t_vote1     = wait_cycles + CMP_LAT - 6'd1;  // cnt at the edge that reads decision 1
  wire       at_vote1    = (cnt == t_vote1);
  wire       at_vote2    = (cnt == t_vote1 + 6'd1);
  wire       at_vote3    = (cnt == t_vote1 + 6'd2);
  wire       keep        = (vote1 & vote2) | (vote1 & cmp) | (vote2 & cmp);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac       <= 5'b10000;
      cal_short <= 1'b0;
      cal_done  <= 1'b0;
      busy      <= 1'b0;
      bit_oh    <= 5'b10000;
      cnt       <= 6'd0;
      vote1     <= 1'b0;
      vote2     <= 1'b0;
    end else if (start) begin
      dac       <= 5'b10000;
      cal_short <= 1'b1;
      cal_done  <= 1'b0;
      busy      <= 1'b1;
      bit_oh    <= 5'b10000;
      cnt       <= 6'd0;
      vote1     <= 1'b0;
      vote2     <= 1'b0;
    end else if (slope_change) begin
      // Stop a search made partly at the old code; dac keeps its value.
      cal_short <= 1'b0;
      cal_done  <= 1'b0;
      busy      <= 1'b0;
    end else if (busy) begin
      cnt <= cnt + 6'd1;
      if (at_vote1) vote1 <= cmp;
      if (at_vote2) vote2 <= cmp;
      if (at_vote3) begin
        // Keep or clear the bit under test, then set the next one (or finish).
        dac    <= (keep ? dac : (dac & ~bit_oh)) | (bit_oh >> 1);
        bit_oh <= bit_oh >> 1;
        cnt    <= 6'd0;
        if (bit_oh[0]) begin
          busy      <= 1'b0;
          cal_short <= 1'b0;
          cal_done  <= 1'b1;
        end
      end
    end
  end

endmodule
