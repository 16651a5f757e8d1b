export DESIGN_NAME     = mocvf_cal
export DESIGN_NICKNAME = mocvf_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/mocvf_cal.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# The 4 MHz clock leaves over 9 ns of setup slack to the speed script; the area script maps the
# tracking loop's adders and comparators into fewer cells.
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# TIMING CORNERS
# The stock flow repairs one corner unless it is given both. Its one SPEF (6_final.spef,
# from the routed design at the rules' single RC corner) serves both in flow/report.tcl.
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair runs after the tree with the constraints read again (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export MOCVF_SDC              = $(DESIGN_DIR)/constraint.sdc

# ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# No decap cells among the fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
