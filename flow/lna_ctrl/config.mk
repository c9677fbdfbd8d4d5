# lna_ctrl on sky130hd

LNA_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LNA_CTRL_ROOT := $(abspath $(LNA_CTRL_DIR)/../..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lna_ctrl
export PLATFORM    = sky130hd

# Read the RTL with slang, because it is SystemVerilog
export VERILOG_FILES      = $(LNA_CTRL_ROOT)/rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LNA_CTRL_DIR)/constraint.sdc

# The SDC's period is in ns, so give ABC the 2 ns budget in ps directly
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Repair and report at the slow and the fast corner. These are the kit's
# nearest views to ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair 50 ps past zero, since the flow's slack and sign-off's can differ by 25 ps
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

export OR_SEED = 7

# Report setup and hold at each corner after the final report
export POST_FINAL_REPORT_TCL = $(LNA_CTRL_DIR)/corners.tcl
