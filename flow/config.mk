# ilcm_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = ilcm_ctrl
export DESIGN_NICKNAME = ilcm_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ilcm_ctrl.sv $(PROJECT_DIR)/rtl/ilcm_phase.sv $(PROJECT_DIR)/rtl/ilcm_regs.sv
export SDC_FILE = $(FLOW_DIR)/ilcm_ctrl.sdc

# synthesis
# The platform's full-adder mapping leaves ripple chains that ABC cannot
# restructure, so the adders go to ABC as gates.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0
export ADDER_MAP_FILE =

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
# A site of space each side of a cell in detailed placement, and two in
# global placement, leave the router room to reach the pins on met1: its
# first pass left 3,299 errors against 4,661 without, and the flow took 28.2
# CPU minutes against 55.7 (doc/notes/flow-cost.md).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair timing after the tree with the constraints read again, because the
# flow drops SDC_FILE by then and the clock must be propagated for the repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ILCM_SDC = $(FLOW_DIR)/ilcm_ctrl.sdc
