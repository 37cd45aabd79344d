FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = phonoramp_ctrl
export DESIGN_NICKNAME = phonoramp_ctrl

# the netlist of make synth, the same one that the active bench simulates as SPICE
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/synth/phonoramp_ctrl.v
export SDC_FILE = $(FLOW_SOURCES)/phonoramp_ctrl.sdc

# corners
# CORNERS, SLOW_LIB_FILES and FAST_LIB_FILES come from run_flow.py, which times the routed block
# on the same Liberty.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl

# clock tree
# Liberty allows a fanout of 8, which binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
# Each gated group is a tree of its own with 8 to 25 sinks, so small buffers carry it and draw
# far less of the controller's current than the default sg13g2_buf_4 and sg13g2_buf_8.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
