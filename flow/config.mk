# ----------------------------------------------------------------------------
# config.mk  ORFS settings of the abicheb_seq sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME        = abicheb_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/abicheb_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/abicheb_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners of the 1.2 V cells
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan on the 0.48 um site and 3.78 um row grid
export DIE_AREA           = 0 0 96 94.5
export CORE_AREA          = 19.2 18.9 76.8 75.6

# The cells' fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The platform's tracks miss the cells' pin grid.
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# Decap cells left out, fillers placed before detailed routing
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

export NUM_CORES          = 2
