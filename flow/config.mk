# =============================================================================
# config.mk  --  stock flow settings for the test sequencer
# =============================================================================

export DESIGN_NAME     = test_sequencer
export DESIGN_NICKNAME = test_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_HOME)/rtl/test_sequencer.sv
export SDC_FILE      = $(SEQUENCER_HOME)/flow/constraint.sdc

# -----------------------------------------------------------------------------
# Timing corners
# -----------------------------------------------------------------------------
# The flow repairs both library corners in one session.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The core is larger than the logic needs, because the platform's power ring
# and its 75.6 um stripe pitch need room around a few dozen cells.

export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 20 20 100 100
export PLACE_DENSITY = 0.6

# -----------------------------------------------------------------------------
# Kit settings
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree as well. The platform's own
# tracks miss the cell grid, so routing runs on tracks of its own.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(SEQUENCER_HOME)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(SEQUENCER_HOME)/flow/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
