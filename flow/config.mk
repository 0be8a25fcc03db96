# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the SAR logic
# ----------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = arolla_sar
export DESIGN_NICKNAME    = arolla_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/arolla_sar.sv
export SDC_FILE           = $(FLOW_DIR)arolla_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# 1.60 V at 100 C and 1.95 V at -40 C are the kit's nearest views outside the
# supply and temperature range (1.62 to 1.98 V, 0 to 105 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# power only, read by arolla/logic_power.py
export TYP_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
export PLACE_DENSITY = 0.55

# The macro's kit buffers sit at every port already.
export DONT_BUFFER_PORTS = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# A tree for clk alone, then none: flow/cts_post.tcl takes its buffers out again
# and leaves clk on the port's driver. The gated clocks each drive a few registers
# straight from their gate.
export CTS_ARGS     = -clk_nets clk -dont_use_dummy_load
export POST_CTS_TCL = $(FLOW_DIR)cts_post.tcl

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100

export NUM_CORES = 2
