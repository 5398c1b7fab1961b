# ----------------------------------------------------------------------------------------------
# flow/config.mk: ORFS asap7 settings for kilnpll_ctrl
# ----------------------------------------------------------------------------------------------
export PLATFORM         = asap7
export DESIGN_NAME      = kilnpll_ctrl
export DESIGN_NICKNAME  = kilnpll_ctrl
export VERILOG_FILES    = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE         = $(DESIGN_DIR)/kilnpll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners: synthesis at the slow one; the flow repairs and times slow and fast
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# synthesis
export ABC_AREA         = 1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.40
# two sites apart: pin access 14 CPU s, not 70
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# repair: hold margin over the gap between the flow's estimates and the extracted figures (ps)
export HOLD_SLACK_MARGIN = 25
export SKIP_LAST_GASP    = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPORT_METRICS = 1

# routing: the detailed router takes the access points of global routing's pin access
export OR_SEED          = 1
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -no_pin_access

# finish: the platform's fill and decap cells after routing; no metal fill, no IR-drop analysis
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export NUM_CORES        = 2
