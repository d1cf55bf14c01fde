# conversion control on the stock ORFS flow, ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export BARMETA_SDC = $(SDC_FILE)

# synthesis for delay: the register clocked by DONE drives the switch lines late in the cycle
export ABC_CLOCK_PERIOD_IN_PS = 400
export MATCH_CELL_FOOTPRINT = 0

# floorplan
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_done_path.tcl
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the tree too. Repair after the tree runs
# in POST_CTS_TCL, with the constraints read again.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
