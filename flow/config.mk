# ==============================================================================
# config.mk : garpix_seq in the stock flow on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME        = garpix_seq
export DESIGN_NICKNAME    = garpix_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/garpix_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from the SDC with a pattern that misses a Tcl
# variable, so the clock of 100 ns is given here as well.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# Pins stay off the left and right edges, where each Metal1 rail climbs to the
# ring through a via stack. A Metal3 pin beside such a stack left a spacing
# error that the detailed router took 13 iterations to clear.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the
# 0.48 and 0.42 pitches of the cells and the router a layer adjustment of 0.3.
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well, so leaves take 8 sinks at
# most and the root gets buffers every 100 um.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# Plain fillers only. The flow places them after detailed routing, where the
# platform's decap cells are not clean.

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
