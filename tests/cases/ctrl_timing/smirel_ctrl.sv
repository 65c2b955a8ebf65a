// Known answer for tools/ctrl_timing.py (tests/test_ctrl_timing.py): the charge window's
// constants in the forms the RTL writes them, among others and comments.
module smirel_ctrl;
  localparam int KICK_CYCLES    = 12;   // not = 99;
  /* localparam int CHARGE_CYCLES = 5; a commented-out value */
  localparam int CHARGE_CYCLES  = 2_0;
  localparam int PD_SYNC_STAGES = 3;
  localparam int WIN_BITS       = $clog2(CHARGE_CYCLES + 1);
endmodule
