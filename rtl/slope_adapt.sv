// slope_adapt: slope code from the eye monitor

`timescale 1ns / 1ps

module slope_adapt (
    input  logic       clk,
    input  logic       rst_n,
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

  typedef enum logic [2:0] {IDLE, SETTLE, ARM, PROBE, COMPARE, NEXT} state_t;

  // Synchronise adapt_en (en_q holds the previous synchronised value) and register slope_in.
  logic       en_s1, en_s2, en_q;
  logic [2:0] slope_in_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1      <= 1'b0;
      en_s2      <= 1'b0;
      en_q       <= 1'b0;
      slope_in_q <= 3'd0;
    end else begin
      en_s1      <= adapt_en;
      en_s2      <= en_s1;
      en_q       <= en_s2;
      slope_in_q <= slope_in;
    end
  end

  wire start = en_s2 & ~en_q & ~start_hold;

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
  logic       latched;

  assign active = start | (state != IDLE);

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

  // Next slope: the scan's code, then the best code or slope_in; slope_in whenever not latched.
  logic [2:0] slope_next;

  always_comb begin
    slope_next = slope;
    if (start)
      slope_next = 3'd0;
    else if (state == NEXT)
      slope_next = (code != 3'd7) ? code + 3'd1 : ((best_open != 6'd0) ? best_code : slope_in_q);
    else if (state == IDLE && !latched)
      slope_next = slope_in_q;
  end

  assign slope_change = start | (slope_next != slope);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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
      latched    <= 1'b0;
      slope      <= 3'd0;
      thr        <= 6'd0;
      mon_en     <= 1'b0;
      adapt_done <= 1'b0;
      eye_steps  <= 7'd0;
    end else begin
      slope <= slope_next;
      if (start) begin
        state      <= SETTLE;
        count      <= 7'd0;
        code       <= 3'd0;
        best_open  <= 6'd0;
        best_code  <= 3'd0;
        latched    <= 1'b0;
        thr        <= 6'd0;
        mon_en     <= 1'b0;
        adapt_done <= 1'b0;
        eye_steps  <= 7'd0;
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
            end else begin
              state      <= IDLE;
              latched    <= (best_open != 6'd0);
              adapt_done <= 1'b1;
              eye_steps  <= {1'b0, best_open};
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
