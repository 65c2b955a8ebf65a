// slope_adapt: slope code from the eye monitor
//
// stop_n (rst_n and not pd) ends a scan at once: mon_en and thr to 0, the state to IDLE. The
// result (adapt_done, with the code and opening behind it) is kept through power-down; a scan's
// start clears adapt_done, so an interrupted scan leaves it low. slope holds while hold is high,
// then follows the latched code or slope_in. Each edge changes at most one kept flag, and slope
// is derived again from the kept result, so a pd that rises at any edge leaves a consistent
// state.

`timescale 1ns / 1ps

module slope_adapt (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stop_n,        // low: reset or power-down, the scan stops at once
    input  logic       hold,          // pd, up to its synchronised fall: slope holds
    input  logic       window,        // the charge window (chg): a start waits for its end
    input  logic       adapt_en,
    input  logic       start_hold,    // a calibration runs: a rising adapt_en is ignored
    input  logic [2:0] slope_in,
    input  logic       cmp,
    input  logic       mon,
    output logic [2:0] slope,
    output logic       slope_change,  // slope changes, or a scan starts, at this edge
    output logic       active,        // a scan runs or starts at this edge
    output logic [5:0] thr,
    output logic       mon_en,
    output logic       adapt_done,
    output logic [6:0] eye_steps
);

  localparam logic [6:0] SETTLE_CYCLES = 7'd100;  // vslope and the common-mode loop after a code change
  localparam logic [6:0] THR_SETTLE    = 7'd4;    // threshold DAC, with mon_en low
  localparam logic [6:0] DECISIONS     = 7'd127;  // one PRBS7 period, every bit position once
  localparam logic [5:0] HALF          = 6'b100000;
  localparam int         EN_SYNC_STAGES = 2;       // flops of adapt_en's synchroniser

  typedef enum logic [2:0] {IDLE, SETTLE, ARM, PROBE, COMPARE, NEXT} state_t;

  // Synchronise adapt_en (en_q holds the previous synchronised value) and register slope_in.
  logic [EN_SYNC_STAGES-1:0] en_sync;
  logic                      en_q;
  logic [2:0]                slope_in_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= '0;
      en_q       <= 1'b0;
      slope_in_q <= 3'd0;
    end else begin
      en_sync    <= {en_sync[EN_SYNC_STAGES-2:0], adapt_en};
      en_q       <= en_sync[EN_SYNC_STAGES-1];
      slope_in_q <= slope_in;
    end
  end

  wire rise = en_sync[EN_SYNC_STAGES-1] & ~en_q;

  // Scan state. The searches run in offset binary (threshold + 32). The upper edge is the largest
  // value whose probe saw no decision between the two comparators; the lower edge is searched on
  // the complement, so that one keep-or-clear search serves both.
  state_t     state;
  logic [6:0] count;
  logic [2:0] code;
  logic       upper;
  logic [5:0] search;
  logic [5:0] bit_oh;
  logic [5:0] top_edge;
  logic       seen;
  logic [5:0] best_open;
  logic [2:0] best_code;
  logic       pend;        // a rise during the charge window, taken when it ends
  logic [2:0] res_code;    // the result, written while adapt_done is low
  logic [5:0] res_steps;

  wire start   = (rise | (pend & (state == IDLE))) & ~window & ~start_hold;
  wire latched = adapt_done & (res_steps != 6'd0);

  assign active    = start | (state != IDLE);
  assign eye_steps = adapt_done ? {1'b0, res_steps} : 7'd0;

  // Decisions between the comparators: under the upper edge cmp = 1 and mon = 0, above the lower
  // edge cmp = 0 and mon = 1.
  wire       hit   = upper ? (cmp & ~mon) : (~cmp & mon);
  wire       clean = ~(seen | hit);
  wire [5:0] kept  = clean ? search : (search & ~bit_oh);
  wire [5:0] next_search = kept | (bit_oh >> 1);

  function automatic logic [5:0] probe_thr(input logic [5:0] value, input logic is_upper);
    return (is_upper ? value : ~value) ^ HALF;
  endfunction

  // Opening of this code in steps, top_edge less the lower edge (63 - search), and the best so far;
  // only a strictly wider opening replaces, so the lower code wins a tie.
  wire signed [7:0] opening  = $signed({2'b00, top_edge}) + $signed({2'b00, search}) - 8'sd63;
  wire              wider    = opening > $signed({2'b00, best_open});
  wire [5:0]        new_open = wider ? opening[5:0] : best_open;
  wire [2:0]        new_code = wider ? code : best_code;

  // Next slope: the scan's code, then the best code or slope_in; when idle, the latched code,
  // else slope_in. It holds while hold is high.
  logic [2:0] slope_next;

  always_comb begin
    slope_next = slope;
    if (start)
      slope_next = 3'd0;
    else if (state == NEXT)
      slope_next = (code != 3'd7) ? code + 3'd1 : ((best_open != 6'd0) ? best_code : slope_in_q);
    else if (state == IDLE)
      slope_next = latched ? res_code : slope_in_q;
  end

  assign slope_change = ~hold & (start | (slope_next != slope));

  // Kept state: slope, the result and its flag, the kept start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slope      <= 3'd0;
      adapt_done <= 1'b0;
      res_code   <= 3'd0;
      res_steps  <= 6'd0;
      pend       <= 1'b0;
    end else begin
      if (!hold) slope <= slope_next;
      if (rise && window) pend <= 1'b1;
      else if (state != IDLE || (!window && start_hold)) pend <= 1'b0;
      if (start)
        adapt_done <= 1'b0;
      else if (state == COMPARE && code == 3'd7) begin
        // The last code compared: the result, one edge before adapt_done.
        res_code  <= new_code;
        res_steps <= new_open;
      end else if (state == NEXT && code == 3'd7)
        adapt_done <= 1'b1;
    end
  end

  // Scan state: cleared at once by reset or power-down.
  always_ff @(posedge clk or negedge stop_n) begin
    if (!stop_n) begin
      state      <= IDLE;
      count      <= 7'd0;
      code       <= 3'd0;
      upper      <= 1'b1;
      search     <= HALF;
      bit_oh     <= HALF;
      top_edge   <= 6'd0;
      seen       <= 1'b0;
      best_open  <= 6'd0;
      best_code  <= 3'd0;
      thr        <= 6'd0;
      mon_en     <= 1'b0;
    end else begin
      if (start) begin
        state      <= SETTLE;
        count      <= 7'd0;
        code       <= 3'd0;
        best_open  <= 6'd0;
        best_code  <= 3'd0;
        thr        <= 6'd0;
        mon_en     <= 1'b0;
      end else begin
        case (state)
          SETTLE: begin
            // Wait for the new code, then arm the first probe of the upper edge.
            count <= count + 7'd1;
            if (count == SETTLE_CYCLES - 7'd1) begin
              state  <= ARM;
              count  <= 7'd0;
              upper  <= 1'b1;
              search <= HALF;
              bit_oh <= HALF;
              thr    <= probe_thr(HALF, 1'b1);
            end
          end

          ARM: begin
            // Let the threshold settle, then release the monitor.
            count <= count + 7'd1;
            if (count == THR_SETTLE - 7'd1) begin
              state  <= PROBE;
              count  <= 7'd0;
              seen   <= 1'b0;
              mon_en <= 1'b1;
            end
          end

          PROBE: begin
            // Decisions of edges 1..127 after mon_en rose, each read one edge later.
            count <= count + 7'd1;
            if (count != 7'd0) seen <= seen | hit;
            if (count == DECISIONS) begin
              mon_en <= 1'b0;
              count  <= 7'd0;
              state  <= ARM;
              if (!bit_oh[0]) begin
                search <= next_search;
                bit_oh <= bit_oh >> 1;
                thr    <= probe_thr(next_search, upper);
              end else if (upper) begin
                top_edge <= kept;
                upper    <= 1'b0;
                search   <= HALF;
                bit_oh   <= HALF;
                thr      <= probe_thr(HALF, 1'b0);
              end else begin
                search <= kept;
                thr    <= 6'd0;
                state  <= COMPARE;
              end
            end
          end

          COMPARE: begin
            // Keep the wider opening.
            best_open <= new_open;
            best_code <= new_code;
            state     <= NEXT;
          end

          NEXT: begin
            // Move to the next code, or finish.
            count <= 7'd0;
            if (code != 3'd7) begin
              code  <= code + 3'd1;
              state <= SETTLE;
            end else
              state <= IDLE;  // adapt_done rises at this edge (kept state)
          end

          default: ;
        endcase
      end
    end
  end

endmodule
