# olodac_ctrl on the stock OpenROAD flow

export DESIGN_NAME = olodac_ctrl
export DESIGN_NICKNAME = olodac_ctrl
export PLATFORM = ihp-sg13g2

export OLODAC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(OLODAC_FLOW_DIR)/../logic/olodac_ctrl.sv)
export SDC_FILE = $(OLODAC_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Drive lines
# Each drive bit is its own sg13g2_sdfbbp_1, placed beside its pin and joined to it by a
# net that no repair may buffer.
export SYNTH_CANONICALIZE_TCL = $(OLODAC_FLOW_DIR)/synth_drive.tcl
export IO_CONSTRAINTS = $(OLODAC_FLOW_DIR)/drive_lines.tcl

# Corners
# The flow repairs only the corners it is given, so it gets both extremes.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid, which the platform's tracks miss
export MAKE_TRACKS = $(OLODAC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(OLODAC_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, the tree's leaves and root too. At 100 um
# between buffers the H-tree's segments got none and the root drove all 16 branches.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair
# Repair after the tree runs in post_cts.tcl, once the port budgets can refer to the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OLODAC_FLOW_DIR)/post_cts.tcl
export OLODAC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed of the detailed router
export OR_SEED = 1
