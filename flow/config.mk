# Counter on sg13g2_stdcell, stock OpenROAD flow
FLOW_FILES := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT := $(patsubst %/,%,$(dir $(FLOW_FILES)))

export DESIGN_NAME = sine_counter
export DESIGN_NICKNAME = sine_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/sine_counter.sv
export SDC_FILE = $(FLOW_FILES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners, with margin for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Keep clock tree fanout within the Liberty limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_FILES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl
