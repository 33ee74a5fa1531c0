# Counter flow settings

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))

export DESIGN_NAME = fcount
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/fcount.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/fcount.sdc

# Map the clock gate to the ICG cell
export SYNTH_CANONICALIZE_TCL = $(FLOW_CONFIG_DIR)/clock_gate.tcl
export CLOCK_GATE_PATTERN = $(FLOW_CONFIG_DIR)/clock_gate.v

# Repair and time both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, with a lighter routing adjustment
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner slack and the constraints as timed
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_report.tcl
