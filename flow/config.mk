# ------------------------------------------------------------------------------
# config.mk  --  stock OpenROAD flow settings for the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))

# ---- design -------------------------------------------------------------------
export DESIGN_NAME        = lirreg_sequencer
export DESIGN_NICKNAME    = lirreg_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)../rtl/lirreg_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan ----------------------------------------------------------------
# The core sits on the 0.48 um site and 3.78 um row grid, 20 um inside the die
# for the power ring. Off the grid the flow snaps it below 100 um (IFP-0028).
export DIE_AREA           = 0 0 141 145
export CORE_AREA          = 20.16 22.68 120.50 124.80
export PLACE_DENSITY      = 0.5

# ---- routing ------------------------------------------------------------------
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS        = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)fastroute.tcl

# ---- clock tree ---------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- finish -------------------------------------------------------------------
# The platform's decap cells are left out of the fill.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
