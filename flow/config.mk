# katsar_ctrl on the stock ihp-sg13g2 platform

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = katsar_ctrl
export DESIGN_NICKNAME = katsar_ctrl
export PLATFORM        = ihp-sg13g2

# RTL without the d_cosim wrapper
export VERILOG_FILES      = $(filter-out %/katsar_cosim.sv,$(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Repair at both corners, hold to a 0.1 ns margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The kit's Liberty allows a fanout of 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Figures at both corners after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

# Routing tracks on the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
