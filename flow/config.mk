# ==============================================================================
# config.mk    ASSIRA logic through the stock flow on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME            = assira_logic
export DESIGN_NICKNAME        = assira_logic
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE               = $(DESIGN_DIR)/assira_logic.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND     = slang
export ABC_AREA               = 1

# Any operations argument drops the flow's Kogge-Stone carry map, which the
# 100 ns period does not need and which costs about 160 cells.
export SYNTH_OPERATIONS_ARGS  = -relativeshare

# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

# The kit's views, which the timing figures are taken with, replace the
# platform's older copies.
KIT_LIB                       = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES              = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS                = slow fast

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The power ring needs 20 um around the core. A 230 um core holds the logic
# at about half utilisation, where detailed routing converges in four passes.
export DIE_AREA               = 0 0 270 270
export CORE_AREA              = 20 20 250 250
export PLACE_DENSITY          = 0.55
export MAKE_TRACKS            = $(DESIGN_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Port budgets move with the built tree, so the SDC is read again after it and
# the repair runs there. The flow unsets SDC_FILE before that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export LOGIC_SDC_FILE         = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL          = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED                = 1

# Decap cells break rule M1.b next to some cells, so only plain fill is used.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
