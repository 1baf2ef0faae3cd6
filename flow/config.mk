export DESIGN_NAME     = pufloc_logic
export DESIGN_NICKNAME = pufloc_logic
export PLATFORM        = sky130hd

export PUFLOC_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export SYNTH_HDL_FRONTEND = slang

# The kit's full-adder cells take about 1 ns a stage at the slow corner, and
# once mapped ahead of ABC they fix the carry-save tree's structure. Leave the
# adders to ABC, as the flow's own gcd example does.
export ADDER_MAP_FILE :=
export VERILOG_FILES      = $(sort $(wildcard $(PUFLOC_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PUFLOC_ROOT)/flow/pufloc_logic.sdc

# CORNERS
# Synthesis maps at typical. Placement, the tree and routing repair both
# corners at once.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILE   = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# Cells spread evenly over the core with a free site on each side, where the
# carry-save rows otherwise leave the detailed router short of met1. The margin
# keeps the pins clear of the supply strap that the grid adds at the core's
# edge, where two Q pins once stayed shorted through every pass.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.42
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
export FASTROUTE_TCL = $(PUFLOC_ROOT)/flow/fastroute.tcl

# The global route step runs the pin access analysis and keeps it in the
# database, so detailed routing skips its own, which takes as long.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export POST_GLOBAL_ROUTE_TCL        = $(PUFLOC_ROOT)/flow/post_grt.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(PUFLOC_ROOT)/flow/post_route.tcl

# Timing repair works on the worst 5 % of the failing endpoints. The Q path
# misses the slow corner by far more than repair can recover, and a full
# sweep of every endpoint took minutes for nothing.
export TNS_END_PERCENT = 5

# The reports that follow the flow read the extracted parasitics; the flow's own
# IR drop analysis is left out to save time.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
