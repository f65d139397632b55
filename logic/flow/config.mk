# ============================================================================
# config.mk    decoder configuration for OpenROAD-flow-scripts
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME    = decoder
export PLATFORM       = ihp-sg13g2

export VERILOG_FILES  = $(DESIGN_DIR)/../decoder.sv
export SDC_FILE       = $(DESIGN_DIR)/decoder.sdc

# The SDC names its period through a variable, which the platform's scan of
# the SDC cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

STDCELL_LIBERTY       = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, so both are replaced.
export MAKE_TRACKS    = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL  = $(DESIGN_DIR)/fastroute.tcl

# No decap cells in the fill
export FILL_CELLS     = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED        = 20731
export NUM_CORES      = 1
