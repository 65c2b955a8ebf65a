// Known answer for tools/ctrl_timing.py (tests/test_ctrl_timing.py): the calibration's wait and
// synchroniser as sized and based literals.
module sar_cal;
  localparam logic [5:0] SETTLE_CYCLES  = 6'd14;
  localparam int         EN_SYNC_STAGES = 'h2;
  localparam logic [5:0] BIT_SETTLE     = 6'd1;
endmodule
