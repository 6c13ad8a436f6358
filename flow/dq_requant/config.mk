export DESIGN_NAME = dq_requant
export DESIGN_NICKNAME = dq_requant
export PLATFORM = ihp-sg13g2

export LOGIC_HOME ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(LOGIC_HOME)/rtl/dq_requant.sv
export SDC_FILE = $(LOGIC_HOME)/flow/dq_requant/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# BOTH CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well. With the chop sequence's registers
# (85 in all) a distance of 100 um left the root driving 16 leaf buffers, and 50 um adds a
# level between them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
# The platform's tracks miss the cells' grid, so tracks and layer adjustment are our own.
export MAKE_TRACKS = $(LOGIC_HOME)/flow/dq_requant/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_HOME)/flow/dq_requant/fastroute.tcl

# Decap cells placed before detailed routing break it, so only plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
