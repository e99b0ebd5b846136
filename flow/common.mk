# ------------------------------------------------------------------------------
# common.mk    flow settings shared by both tiers
# ------------------------------------------------------------------------------
export TOWSTACK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export TOWSTACK_FLOW := $(TOWSTACK_ROOT)/flow

export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(dir $(DESIGN_CONFIG))constraint.sdc

# Timing at both ends, repaired together
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Timing-driven global placement stopped on an assertion in the resizer's
# rebuffering, so placement follows wire length and the resizer repairs timing
# after it.
export GPL_TIMING_DRIVEN = 0

# A site of padding beside every cell leaves room for the router to reach the
# Metal1 pins; without it the detailed router started from about a thousand
# Metal2 spacing and short violations and spent most of its time on them.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE     = 100

# Tracks on the cells' grid, global routes spread
export MAKE_TRACKS   = $(TOWSTACK_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TOWSTACK_FLOW)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 42

# flow/report.tcl judges the routed layout, so the metrics that each step
# reports for itself and the final IR drop analysis are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
