# =============================================================
# config.mk  ORFS settings of the March C- engine
# =============================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -------------------------------------------------------------
# Design
# -------------------------------------------------------------
export DESIGN_NAME            = diem_bist
export DESIGN_NICKNAME        = diem_bist
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(abspath $(FLOW_DIR)/../rtl/diem_bist.sv)
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The flow erases SDC_FILE before CTS, and the post-CTS hook of
# bist_flow.tcl reads the constraints again under this name.
export BIST_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# -------------------------------------------------------------
# Corners
# -------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -------------------------------------------------------------
# Floorplan and repair
# -------------------------------------------------------------
# Hold is repaired to 0.1 ns so that routing and extraction leave it
# positive. Repair after CTS runs in the post-CTS hook instead of the
# flow's own step.
export CORE_UTILIZATION       = 40
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export OR_SEED                = 42
