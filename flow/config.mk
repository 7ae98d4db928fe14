FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = rontemp_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCES)/../rtl/rontemp_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCES)/constraint.sdc

# One thread keeps the flow beside the ngspice runs on a shared machine.
export NUM_CORES = 1

# TIMING CORNERS
# The stock flow repairs a single corner unless it is given both.
export CORNERS = slow fast
# Hold is repaired with a quarter nanosecond in hand, because the flow repairs on its own
# nominal extraction while the fast corner is timed at the kit's minimum RC rules.
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too (signoff help closing, ihp-sg13g2).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' grid, which the platform's own tracks miss (signoff help closing, ihp-sg13g2).
export MAKE_TRACKS   = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Fillers without decap cells (signoff help closing, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
