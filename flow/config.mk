# ---------------------------------------------------------------
# config.mk  stock ORFS flow of the test sequencer
# ---------------------------------------------------------------
# PROJECT_ROOT is set by run_flow.sh.
export DESIGN_NAME         = test_sequencer
export DESIGN_NICKNAME     = test_sequencer
export PLATFORM            = ihp-sg13g2

export VERILOG_FILES       = $(wildcard $(PROJECT_ROOT)/rtl/*.sv)
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# The SDC sets its period through a variable, which the platform's
# pattern for ABC does not follow.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# ---------------------------------------------------------------
# Corners
# ---------------------------------------------------------------
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------
# The platform's power ring needs a core of 100 um or more, set
# 20 um inside the die.
export DIE_AREA            = 0 0 150 150
export CORE_AREA           = 20 20 130 130
export PLACE_DENSITY       = 0.65

# Decap cells break rule M1.b, so the rows are filled with fill cells only.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100
export HOLD_SLACK_MARGIN   = 0.1

# ---------------------------------------------------------------
# Run
# ---------------------------------------------------------------
export OR_SEED             = 42
export NUM_CORES           = 2
