PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = siblna_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/siblna_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/siblna_cal/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# about 20 flops: a 60 um core, wide enough for two straps of the stock grid
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# repair at both corners that the bench times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the SDC is read again after the tree, so that port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/siblna_cal/post_cts.tcl
export SIBLNA_SDC = $(SDC_FILE)
