# ==============================================================================
# config.mk  ORFS design configuration of the wake-up sequencer
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT  := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = wake_seq
export DESIGN_NICKNAME    = wake_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/wake_seq.sdc

# The flow unsets SDC_FILE before the post-tree hook, which reads this one
export SEQ_SDC_FILE       = $(FLOW_DIR)/wake_seq.sdc

# The period is 30.5 us, far beyond what the parser of the platform expects
export ABC_CLOCK_PERIOD_IN_PS = 30517578

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 25 25 125 125
export PLACE_DENSITY      = 0.35
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# Fill cells only, because decap cells break rule M1.b
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES          = 2
export OR_SEED            = 7
