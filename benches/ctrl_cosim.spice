* ctrl_cosim: the controller (rtl/smirel_ctrl.sv) inside ngspice.
*
* The RTL runs in Icarus Verilog through XSPICE's d_cosim (simulation="ivlng"),
* compiled by `make rtl` to build/rtl/smirel_ctrl.vvp ($ROOT is the project root).
* The logic is digital: this subcircuit is the bench's model of the synthesised
* block, not a part of the analog IP.
*
* Bridges, with every XSPICE delay set (they default to 1 ns):
*   in:  adc_bridge, threshold {vdd}/2, 10 ps delay (clk, cmp and mon alike, so
*        their order at a clock edge is the analog one; pd alike)
*   out: dac_bridge, 0 to {vdd} (follows the corner's supply), 100 ps edges
*   d_cosim: outputs 300 ps after the clock edge, about the clock-to-output
*   of a sky130_fd_sc_hd flip-flop
*
* Inputs are read and outputs driven across (node, VSS). VDD draws no current
* (the bridges are ideal), so the logic's supply current is not in any power
* figure; the output high level is the parameter vdd of the corner. chg and
* kick rise at once (d_cosim's 0.3 ns) while rst_n is low or pd high, with or
* without the clock, and a rise of pd stops a search as fast. The other outputs
* are 0 (XSPICE's initial state) until the first rising clock edge, at which
* rst_n low sets dac = 10000 and clears the rest.
*
* Timing in clock cycles (charge window, the SAR's wait, first decision):
* build/rtl/ctrl_timing.spice, written by `make rtl` from the RTL's constants.
*
* Module port order (inputs, then outputs, vector MSB first) must match the
* d_cosim instance: smirel_ctrl(clk, rst_n, cal_en, adapt_en, slope_in[2:0],
* cmp, mon, pd, slope[2:0], dac[4:0], cal_short, cal_done, thr[5:0], mon_en,
* adapt_done, eye_steps[6:0], chg, kick).

.subckt ctrl_cosim VDD VSS clk rst_n cal_en adapt_en slope_in2 slope_in1 slope_in0 cmp mon pd
+ slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cal_done
+ thr5 thr4 thr3 thr2 thr1 thr0 mon_en adapt_done eye6 eye5 eye4 eye3 eye2 eye1 eye0 chg kick

* Inputs: analog to digital, referred to VSS.
ain    [%vd(clk VSS) %vd(rst_n VSS) %vd(cal_en VSS) %vd(adapt_en VSS)
+       %vd(slope_in2 VSS) %vd(slope_in1 VSS) %vd(slope_in0 VSS) %vd(cmp VSS) %vd(mon VSS)
+       %vd(pd VSS)]
+      [d_clk d_rst_n d_cal_en d_adapt_en d_slope_in2 d_slope_in1 d_slope_in0 d_cmp d_mon d_pd]
+      ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The logic.
alogic [d_clk d_rst_n d_cal_en d_adapt_en d_slope_in2 d_slope_in1 d_slope_in0 d_cmp d_mon d_pd]
+      [d_slope2 d_slope1 d_slope0 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cal_short d_cal_done
+       d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_mon_en d_adapt_done
+       d_eye6 d_eye5 d_eye4 d_eye3 d_eye2 d_eye1 d_eye0 d_chg d_kick] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/smirel_ctrl.vvp"] delay=300p

* Outputs: digital to analog, 0/{vdd} across (node, VSS), 100 ps edges.
aout   [d_slope2 d_slope1 d_slope0 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cal_short d_cal_done
+       d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_mon_en d_adapt_done
+       d_eye6 d_eye5 d_eye4 d_eye3 d_eye2 d_eye1 d_eye0 d_chg d_kick]
+      [%vd(slope2 VSS) %vd(slope1 VSS) %vd(slope0 VSS)
+       %vd(dac4 VSS) %vd(dac3 VSS) %vd(dac2 VSS) %vd(dac1 VSS) %vd(dac0 VSS)
+       %vd(cal_short VSS) %vd(cal_done VSS)
+       %vd(thr5 VSS) %vd(thr4 VSS) %vd(thr3 VSS) %vd(thr2 VSS) %vd(thr1 VSS) %vd(thr0 VSS)
+       %vd(mon_en VSS) %vd(adapt_done VSS)
+       %vd(eye6 VSS) %vd(eye5 VSS) %vd(eye4 VSS) %vd(eye3 VSS) %vd(eye2 VSS) %vd(eye1 VSS)
+       %vd(eye0 VSS) %vd(chg VSS) %vd(kick VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends ctrl_cosim
