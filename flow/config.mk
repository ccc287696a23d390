# ==============================================================================
# config.mk  line latch in the stock flow, ihp-sg13g2
# ==============================================================================
export DESIGN_NAME     = tachy_latch
export DESIGN_NICKNAME = tachy_latch
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tachy_latch.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# The flip-flops without Q_N are avoided, so that DN comes from Q_N as in the sequence
# bench's netlist. netlist/latch_cells.py reads this list for its own synthesis.
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA      = 0 0 145 145
export CORE_AREA     = 20 20 125 125
export PLACE_DENSITY = 0.3
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and fill
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ------------------------------------------------------------------------------
# Slack reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/slack.tcl
