* sar_cosim: the calibration logic (rtl/sar_cal.sv) inside ngspice.
*
* The RTL runs in Icarus Verilog through XSPICE's d_cosim (simulation="ivlng"),
* compiled by `make rtl` to build/rtl/sar_cal.vvp ($ROOT is the project root).
* The logic is digital: this subcircuit is the bench's model of the synthesised
* block, not a part of the analog IP.
*
* Bridges, with every XSPICE delay set (they default to 1 ns):
*   in:  adc_bridge, threshold {vdd}/2, 10 ps delay (clk and cmp alike, so
*        their order at a clock edge is the analog one)
*   out: dac_bridge, 0 to {vdd} (follows the corner's supply), 100 ps edges,
*        so the DAC switches and the input short see the real logic level
*   d_cosim: outputs 300 ps after the clock edge, about the clock-to-output
*   of a sky130_fd_sc_hd flip-flop
*
* Ports: VDD VSS, then clk rst_n cal_en cmp in, dac4..dac0 cal_short cal_done
* out. Inputs are read and outputs driven across (node, VSS). VDD draws no
* current (the bridges are ideal), so the logic's supply current is not in any
* power figure; the output high level is the parameter vdd of the corner.
* Before the first rising clock edge the outputs are 0 (XSPICE's initial
* state); a clock edge with rst_n low sets dac = 10000 and clears the rest.
*
* The logic is rtl/tb/sar_cal_alone.sv: no power-down and no charge window. The
* search starts 3 clock edges after cal_en rises and takes its first decision
* the SAR's wait (SETTLE_CYCLES) after that: raise cal_en only once the bias has
* started up.
* The controller with both is benches/ctrl_cosim.spice.
*
* Module port order (inputs, then outputs, vector MSB first) must match the
* d_cosim instance: sar_cal_alone(clk, rst_n, cal_en, cmp, dac[4:0], cal_short,
* cal_done).

.subckt sar_cosim VDD VSS clk rst_n cal_en cmp dac4 dac3 dac2 dac1 dac0 cal_short cal_done

* Inputs: analog to digital, referred to VSS.
aclk   [%vd(clk VSS) %vd(rst_n VSS) %vd(cal_en VSS) %vd(cmp VSS)]
+      [d_clk d_rst_n d_cal_en d_cmp] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The logic.
alogic [d_clk d_rst_n d_cal_en d_cmp]
+      [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cal_short d_cal_done] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"] delay=300p

* Outputs: digital to analog, 0/{vdd} across (node, VSS), 100 ps edges.
aout   [d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cal_short d_cal_done]
+      [%vd(dac4 VSS) %vd(dac3 VSS) %vd(dac2 VSS) %vd(dac1 VSS) %vd(dac0 VSS)
+       %vd(cal_short VSS) %vd(cal_done VSS)] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_cosim
