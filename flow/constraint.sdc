# sar_cal timing constraints: 100 MHz, ports as the analog neighbours see them.
current_design sar_cal

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]    ;# bench clock jitter and skew to the comparator
set_clock_transition 0.15 [get_clocks clk]     ;# 100 ps edges through 50 ohm

# cmp: the StrongARM's SR latch, clocked by the same clk; it holds the new decision
# about 1 ns after the edge (slower at ss_cold), never before the edge.
set_input_delay -max 3.0 -clock clk [get_ports cmp]
set_input_delay -min 0.2 -clock clk [get_ports cmp]
# cal_en and rst_n come from the chip's control logic on the same clock.
set_input_delay -max 2.0 -clock clk [get_ports {cal_en rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {cal_en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {cmp cal_en rst_n}]

# dac[4:0] and cal_short drive the offset DAC's switch drivers and the input short; the DAC and
# the stage must settle before the comparator's next edge, so they get half the period.
set_output_delay -max 5.0 -clock clk [get_ports {dac[*] cal_short cal_done}]
set_output_delay -min 0.0 -clock clk [get_ports {dac[*] cal_short cal_done}]
set_load 0.02 [get_ports {dac[*] cal_short cal_done}]  ;# driver gates and about 100 um of wire

# 5 % derate on every delay: late paths 5 % slower, early ones 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
