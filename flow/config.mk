# temtoa_logic on ihp-sg13g2, for OpenROAD-flow-scripts

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = temtoa_logic
export DESIGN_NICKNAME = temtoa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/temtoa_logic.sv
export SDC_FILE = $(FLOW_DIR)/temtoa_logic.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
# Synthesis maps against the slow library, the corner the flow repairs at.
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '$$1 == "set" && $$2 == "period(slow)" {print $$3 * 1000}' $(SDC_FILE))

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring sits in the 20 um between core and die. Rows and cells then
# fall on the 0.48 um and 0.42 um track grids from the die's origin.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.60

# clock tree
# Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 42

# Decap cells break the M1.b rule in the kit's DRC, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
