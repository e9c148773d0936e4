# pf_tracker in the stock OpenROAD flow
export DESIGN_NAME = pf_tracker
export DESIGN_NICKNAME = pf_tracker
export PLATFORM = ihp-sg13g2

# benches/tracker_flow.py sets TRACKER_ROOT to the project and WORK_HOME to its run folder.
export VERILOG_FILES = $(TRACKER_ROOT)/rtl/pf_tracker.sv
export SDC_FILE = $(TRACKER_ROOT)/flow/pf_tracker/constraint.sdc

# Repair at both Liberty corners, with some hold margin over the sign-off derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The power ring takes 16.5 um outside the core, and the TopMetal stripes need a core of about 80 um.
export DIE_AREA = 0 0 116 116
export CORE_AREA = 17.76 18.9 97.92 97.02
export PLACE_DENSITY = 0.35

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# DIR leaves through its own sized driver: a port buffer costs 0.13 ns of its 0.7 ns budget.
export BUFFER_PORTS_ARGS = -inputs

export NUM_CORES = 2
