# ============================================================================
# config.mk           ORFS design settings of the column logic
# ============================================================================

COLUMN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = column_logic
export DESIGN_NICKNAME    = column_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(COLUMN_ROOT)/rtl/clock_gate.sv $(COLUMN_ROOT)/rtl/column_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COLUMN_ROOT)/flow/column_logic.sdc

# POST_CTS_TCL sources the SDC again, when SDC_FILE is no longer set.
export COLUMN_SDC         = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# The tree at 10 MHz needs no clkbuf_16, whose clock power would dominate
# the block's own.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Timing repair runs after the tree in POST_CTS_TCL instead, once the port
# budgets have been set against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(COLUMN_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
