FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export PLATFORM = asap7
export DESIGN_NAME = bafra_logic
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The platform maps at its fast corner by default, so synthesis is moved to the slow one, and
# placement, the clock tree and routing repair at both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Hold is repaired to 15 ps, which covers the gap between the flow's estimated parasitics and the
# routed extraction that the bench times.
export HOLD_SLACK_MARGIN = 15

# FLOORPLAN
# About 5,000 cells and 540 um2 after repair, in a core of about 1,100 um2
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# One free site beside every cell eases pin access in both routers (note "Flow run time")
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# RUN TIME
# The detailed router has converged within 5 iterations in every trial. The limit bounds a run that
# does not converge, and the violations it leaves fail the routing row.
export DETAILED_ROUTE_END_ITERATION = 10
export NUM_CORES = 4
export SKIP_LAST_GASP = 1
