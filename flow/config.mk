export DESIGN_NAME = control
export DESIGN_NICKNAME = masvif_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MASVIF_ROOT)/rtl/reset_sync.sv $(MASVIF_ROOT)/rtl/pulse_sample.sv $(MASVIF_ROOT)/rtl/control.sv
export SDC_FILE = $(MASVIF_ROOT)/flow/control.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold margin: 0.1 ns left 74 ps at fast after sign-off's derate, so 0.3 ns was set; with the
# sleep counter 0.3 and 0.2 ns ran into the repair's buffer limit (RSZ-0060, 101 buffers)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid; these match it and take a third of the time.
export MAKE_TRACKS = $(MASVIF_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(MASVIF_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread: on a few hundred cells more threads mostly spin (7 CPU-minutes against 2.6 here)
export NUM_CORES = 1
