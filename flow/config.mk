# smirel_ctrl on sky130hd: the stock ORFS flow's design configuration (flow/run.sh passes it).
export DESIGN_NAME     = smirel_ctrl
export DESIGN_NICKNAME = smirel_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SMIREL_ROOT)/rtl/sar_cal.sv $(SMIREL_ROOT)/rtl/slope_adapt.sv $(SMIREL_ROOT)/rtl/smirel_ctrl.sv
export SDC_FILE      = $(SMIREL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# About 590 cells after synthesis (102 flip-flops): a fixed die with room for the 37 pins and
# timing repair.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 5 5 125 125
export PLACE_DENSITY = 0.50

# Repair both timing corners (the kit's slow and fast Liberty), with hold margin.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
