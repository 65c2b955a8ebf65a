# smirel_ctrl timing constraints: 100 MHz, ports as the analog neighbours see them.
current_design smirel_ctrl

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]    ;# bench clock jitter and skew to the comparator
set_clock_transition 0.15 [get_clocks clk]     ;# 100 ps edges through 50 ohm

# cmp and mon: the SR latches of the StrongARM and the eye slicer, clocked by the same clk; they
# hold the new decision about 1 ns after the edge (slower at ss_cold), never before the edge.
set_input_delay -max 3.0 -clock clk [get_ports {cmp mon}]
set_input_delay -min 0.2 -clock clk [get_ports {cmp mon}]
# cal_en, adapt_en, slope_in and rst_n come from the chip's control logic on the same clock.
set_input_delay -max 2.0 -clock clk [get_ports {cal_en adapt_en slope_in[*] rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {cal_en adapt_en slope_in[*] rst_n}]
# pd is asynchronous: it sets and clears flops directly, and its fall reaches the logic only
# through the two-flop synchroniser, whose second flop and every flop it releases hold their set or
# clear value at the edges after the release. Its paths are not timed.
set_input_delay 0.0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {cmp mon cal_en adapt_en slope_in[*] rst_n pd}]

# dac[4:0], cal_short, slope[2:0], thr[5:0], mon_en, chg and kick drive the DACs' switch drivers,
# the input short, the eye slicer's reset and the offset DAC's start-up path; each must settle
# before the comparators' next edge, so they get half the period. cal_done, adapt_done and
# eye_steps go to the chip's logic alike.
set outputs [get_ports {dac[*] cal_short cal_done slope[*] thr[*] mon_en adapt_done eye_steps[*] chg kick}]
set_output_delay -max 5.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs  ;# driver gates and about 100 um of wire

# 5 % derate on every delay: late paths 5 % slower, early ones 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
