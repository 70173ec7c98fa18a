# lna_ctrl on ihp-sg13g2

LNA_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LNA_CTRL_ROOT := $(abspath $(LNA_CTRL_DIR)/../..)

export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = ihp-sg13g2

# Read the SystemVerilog with Yosys's own read_slang
export VERILOG_FILES      = $(LNA_CTRL_ROOT)/rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LNA_CTRL_DIR)/constraint.sdc
export LNA_CTRL_SDC       = $(LNA_CTRL_DIR)/constraint.sdc

# Time both corners
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep the die small
# The stock grid's TopMetal straps need a core of about 54 um each way.
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY     = 0.6

# Buffer the outputs alone
# An input buffer would leak in power-down like any other gate, and the
# inputs drive few loads, so only the outputs get one.
export BUFFER_PORTS_ARGS = -outputs

# Build the tree within the fanout limit of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Keep the clock hold's cells through the repairs
export PRE_FLOORPLAN_TCL = $(LNA_CTRL_DIR)/pre_floorplan.tcl

# Repair timing once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LNA_CTRL_DIR)/post_cts.tcl

# Route on the cells' own grid
export MAKE_TRACKS   = $(LNA_CTRL_DIR)/tracks.tcl
export FASTROUTE_TCL = $(LNA_CTRL_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
