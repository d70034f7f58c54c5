# ------------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of crudac_logic
# ------------------------------------------------------------------------------
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = crudac_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/crudac_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Work folder
export WORK_HOME    ?= $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT  = base

# Synthesis
# Without -noabc the interpolation adders map to slow ripple chains. The
# kit's full-adder cells take about 1 ns a stage at the slow corner, so the
# adders are left to plain gates (2 ns better on the interpolation path).
export SYNTH_ARGS      = -noabc
export ADDER_MAP_FILE :=

# In a trial run these four cells drew the most detailed-route violations
# per instance, in the knot read muxes, so they are left out.
export DONT_USE_CELLS = sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__a221oi_1 \
                        sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__o21ai_0

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION                  = 40
export PLACE_DENSITY                     = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair
# The setup margin covers the gap between the flow's wire estimates and the
# kit's maximum RC rules that the sign-off timing extracts with.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Clock tree
# Only the four top clock gates hang from the free-running clock, and the
# latency balancing puts its delay buffers on that branch. A clkbuf_16 there
# draws about four times the power of a clkbuf_4, which drives every cluster
# of this design, so the tree is built of clkbuf_4 alone.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# Routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export OR_SEED       = 42
