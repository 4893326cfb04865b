# testctl on ihp-sg13g2

export DESIGN_NAME = testctl
export DESIGN_NICKNAME = testctl
export PLATFORM = ihp-sg13g2

# Sources, copied beside this file by run.tcl
export VERILOG_FILES = $(DESIGN_DIR)/testctl.sv
export SDC_FILE = $(DESIGN_DIR)/testctl.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both Liberty corners of the 1.08 to 1.32 V supply range
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Keep the run repeatable and light on a shared machine
export OR_SEED = 7
export NUM_CORES = 1

# Give the power ring a 100 um core, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Keep every clock buffer within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair the port budgets against the built tree, after the clock tree step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TESTCTL_SDC = $(SDC_FILE)

# Repair 50 ps beyond zero, because the flow times estimated parasitics and the final timing extracted ones
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Align tracks with the cell grid and ease global routing
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Leave decap cells out, because they break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
