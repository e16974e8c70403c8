# KEYRAM_ROOT, KEYRAM_RTL and WORK_HOME come from scripts/flow_bench.py
export DESIGN_NAME = keyram_seq
export PLATFORM = ihp-sg13g2

export KEYRAM_RTL ?= $(KEYRAM_ROOT)/rtl/keyram_seq.sv
export VERILOG_FILES = $(KEYRAM_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KEYRAM_ROOT)/flow/keyram_seq.sdc

# SDC_FILE is unset by the clock tree stage, so the post-tree script reads the constraints under this name
export KEYRAM_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KEYRAM_ROOT)/flow/make_tracks.tcl

# clock tree
# the Liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KEYRAM_ROOT)/flow/post_cts.tcl

# routing and fill, without the platform's decap cells
export FASTROUTE_TCL = $(KEYRAM_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
