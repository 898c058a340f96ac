# ----------------------------------------------------------------------------
# config.mk: ORFS settings for the sequencer
# ----------------------------------------------------------------------------
CUPRIX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
CUPRIX_FLOW := $(CUPRIX_ROOT)/flow

# ---- Design ----
export DESIGN_NAME        = cuprix_seq
export DESIGN_NICKNAME    = cuprix_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CUPRIX_ROOT)/rtl/cuprix_seq.sv
export SDC_FILE           = $(CUPRIX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000

# ORFS unsets SDC_FILE before CTS, so the post-CTS script finds the SDC here.
export CUPRIX_SDC         = $(CUPRIX_FLOW)/constraint.sdc

# ---- Corners ----
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan ----
# The stock grid's TopMetal2 straps need a core about 54 um wide (PDN-0185 below it), so
# that, not the cells, sets the die: 40 % gives a 61 um core.
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(CUPRIX_FLOW)/make_tracks.tcl

# ---- Clock tree ----
# Liberty limits every net to a fan-out of 8, the clock's included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(CUPRIX_FLOW)/post_cts.tcl

# ---- Repair ----
export HOLD_SLACK_MARGIN  = 0.1

# ---- Route ----
export FASTROUTE_TCL      = $(CUPRIX_FLOW)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
