# Converter logic on sky130hd

export FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
# FLOW_TOP picks another top for a run by hand; the bench builds adc_logic.
export DESIGN_NAME = $(or $(FLOW_TOP),adc_logic)
export DESIGN_NICKNAME = logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export FLOW_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# Skip Yosys's generic ABC pass, whose SAT sweep (&fraig -x) ran for more than five CPU minutes on
# the multiplier, and map with the flow's own ABC script alone. Ripple adders stand in for the
# stock Kogge-Stone ones, which the 24 MHz clock does not need.
export SYNTH_OPERATIONS_ARGS = -noabc
export ABC_AREA = 1

# The stock rule reads the SDC's period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 41667

# Floorplan and placement
# A uniform spread and one site of padding beside each cell leave the router room at the pins. On
# adc_logic they cut the violations after its first pass from 1153 to 883 and its time from 347 s to 253 s.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree is built, with port budgets that count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# Keep conb_1 apart from its neighbours at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/global_route.tcl

# Route with the access points found before global routing
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -no_pin_access

# Per-corner figures from the final session
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/final_report.tcl

export NUM_CORES = 1
