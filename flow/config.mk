PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# DESIGN
export DESIGN_NAME = kayread_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/kayread_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# SDC_FILE is unset by the clock-tree step, so the post-CTS hook reads the SDC under this name.
export KAYREAD_SDC = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
# Timing repair sees the slow and the fast stdcell Liberty, not the typical view alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# FLOORPLAN
# 50 flops and about 310 cells after repair, in a core of about 100 um square.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# The Liberty's fanout limit of 8 holds on the clock nets too. Leaves are clustered by 8 at most, and the
# short buffer distance keeps the root within the limit (100 um left it driving 16 leaf buffers).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The port delays count from the built tree. The CTS step's own repair is skipped, and the post-CTS hook
# reads the SDC again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/hooks/post_cts.tcl

# ROUTING
# 'sh flow/run.sh' from the project root writes the three hooks into WORK_HOME, under $SIGNOFF_DIR or
# build/flow, before it runs the flow. The platform's tracks miss the cells' grid, so the hook lays them
# at 0.48 um in x and 0.42 um in y on Metal1 to Metal5. Global routing keeps 30% of each layer free.
export MAKE_TRACKS   = $(WORK_HOME)/hooks/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/hooks/fastroute.tcl

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
