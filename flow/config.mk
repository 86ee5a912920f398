export DESIGN_NAME = zoom_ctrl
export PLATFORM    = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/zoom_ctrl.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# At 1 MHz area wins: booth and the area script in place of the stock Kogge-Stone adders and
# speed script take the controller from 2,836 cells to 1,569.
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA = 1

# CORNERS
# The platform's slow and fast lists are slow_1p08V_125C and fast_1p32V_m40C.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 220 220
export CORE_AREA = 20 20 200 200
export PLACE_DENSITY = 0.65

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the built tree: post_cts.tcl sources the SDC again and repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# ROUTE
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# FILL
# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
