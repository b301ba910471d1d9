# rhotick_ctrl through the stock ORFS flow on ihp-sg13g2 (run by flow/run.sh, which sets WORK_HOME outside the
# repository). Paths count from this file's folder, so the flow may run from any directory.
RHOTICK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = rhotick_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(RHOTICK_FLOW)/../rtl/rhotick_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RHOTICK_FLOW)/constraint.sdc

# Timing at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one session, so that
# repair_timing sees both: the flow repairs only the corners it is given.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired 50 ps past zero: the routed parasitics differ a little from the placement estimate.
export HOLD_SLACK_MARGIN = 0.05

# About 40 cells (50 with the clock tree and port buffers): a 25 % core; the platform's 17.5 um margin
# holds the TopMetal power ring.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Liberty's max fanout of 8 binds the clock tree as well: at most 8 sinks on a leaf buffer, and buffers
# no more than 100 um apart from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and 30 % layer capacity
# set aside in global routing; the platform's own tracks miss the cell grid.
export MAKE_TRACKS   = $(RHOTICK_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RHOTICK_FLOW)/fastroute.tcl

# Fill without decap cells (the platform's list has decap_4 and decap_8).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The detailed router's seed, fixed so that a run repeats.
export OR_SEED = 1

# After the final report: worst slack at each corner and the derate applied, into reports/.../6_rhotick_timing.rpt.
export POST_FINAL_REPORT_TCL = $(RHOTICK_FLOW)/final_timing.tcl
