FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pucon_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# the clock gates take the kit's integrated gate cell
export VERILOG_DEFINES = -D PUCON_CLOCK_GATE_CELL
export SDC_FILE = $(FLOW_DIR)/pucon_ctrl.sdc

# post_cts.tcl reads the SDC again, and SDC_FILE is unset by then
export PUCON_SDC = $(SDC_FILE)

# Only the detailed router turns threads into speed. Every other step gave the same layout on
# one thread as on four, where its idle threads spent half again its processor time.
export NUM_CORES = $(if $(filter do-5_2_route,$(MAKECMDGOALS)),2,1)
# the bench reads the final metrics alone
export SKIP_REPORT_METRICS = $(if $(filter do-6_report,$(MAKECMDGOALS)),0,1)
export OR_SEED = 1

# The kit's full-adder cells and ABC's speed script both leave ripple carries, which miss
# the slow corner by several nanoseconds, so adders stay in gates and ABC maps for area.
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=
export ABC_AREA = 1
# Sklansky carry trees keep the depth of Kogge-Stone with half its cells.
export SYNTH_OPERATIONS_ARGS = -extra-map $(shell yosys-config --datdir)/choices/sklansky.v

# At 45% and at 43%, with the acquisition sequencer built twice, the timing repair on the global
# routes stopped with GRT-0183 (heap underflow in 3D maze routing) on a clock net, a failure of
# this OpenROAD's global router. At 40% the routes complete.
export CORE_UTILIZATION = 40
# The grid's last met4 stripe can fall on the core's edge, and with the stock 1 um margin its
# met3 via pads sat within spacing of the pins on the die's edge, three shorts that the router
# could not clear; 3 um keeps the pins clear of the stripe.
export CORE_MARGIN = 3
# At 0.50 rather than the kit's 0.60 the cells spread over more of the core, and detailed
# routing took a fifth less processor time, with 0.05 ns more setup slack at the slow corner.
export PLACE_DENSITY = 0.50

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# one access point a pin, in both the global and the detailed router's pin access
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_global_route.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -min_access_points 1 -verbose 1 -drc_report_iter_step 5

# repair at both library corners, the slow one for setup and the fast one for hold
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# The routed wires cost about 0.6 ns on the worst path at the slow corner against the
# estimates that the repairs work on, so setup is repaired with 0.8 ns to spare.
export SETUP_SLACK_MARGIN = 0.8

# the worst path is always repaired; repairing every failing endpoint costs minutes
export TNS_END_PERCENT = 10

# timing repair after the tree runs in post_cts.tcl, on the SDC as written
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Timing is repaired again on the global routes, with the same setup margin. With the
# clock tree's repair alone, the routed wires left the worst path 0.57 ns short at the slow
# corner (doc/flow.rst).
export SKIP_INCREMENTAL_REPAIR = 0

# slack of each corner, after the stock final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl
