export DESIGN_NAME = tick_ctrl
export PLATFORM = ihp-sg13g2

FLOW_INPUTS := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_INPUTS)/tick_ctrl.sv
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc

# CORNERS
# VDDD is 1.08 V at the slow corner and 1.32 V at the fast one, as in the kit's Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock grid's TopMetal2 straps need a core about 60 um wide, far more than the cells fill,
# so the core is fixed on the site grid (134 sites, 16 rows) inside the stock ring.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.76 18.9 82.08 79.38
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl

# PORTS
# Port buffers would leak more than the wrapper's logic gates, and every port sees one pin.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well. The smallest buffer, no dummy loads and
# no insertion delay keep the tree to three buffers, because the AND of the clock gate then
# shares the registers' tree instead of getting one of its own. Skew hardly matters at 1 kHz.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 \
    -repair_clock_nets -buf_list sg13g2_buf_1 -dont_use_dummy_load -no_insertion_delay

# ROUTING
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
