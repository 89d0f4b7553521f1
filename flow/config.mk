PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# DESIGN
export DESIGN_NAME = timba_ctrl
export PLATFORM = ihp-sg13g2

# The package comes first because every module that reads the trim table imports it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/timba_trim_pkg.sv \
	$(filter-out $(PROJECT_ROOT)/rtl/timba_trim_pkg.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(PROJECT_ROOT)/flow/timba_ctrl.sdc

# CORNERS
# The flow repairs at both corners, with a hold margin that covers the 5% derate of the final timing
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# FLOORPLAN
# The power ring sits in the 20 um between core and die
export DIE_AREA = 0 0 360 360
export CORE_AREA = 20 20 340 340
export PLACE_DENSITY = 0.65
# A free site on either side of every cell speeds up pin access in both routers
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty limits every driver to a fanout of 8, clock buffers included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export TIMBA_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
# Fillers without decap cells, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
