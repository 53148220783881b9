# Cindel control logic on sky130hd

CINDEL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CINDEL_ROOT := $(patsubst %/,%,$(dir $(CINDEL_FLOW_DIR)))
CINDEL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = cindel_control
export DESIGN_NICKNAME = cindel_control
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(CINDEL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CINDEL_FLOW_DIR)/constraint.sdc

# Repair and time both ends of the kit's range. The stock flow otherwise
# repairs at the typical Liberty alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CINDEL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CINDEL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup to a margin, since the routed wires cost more than the
# placement's estimate
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Source the constraints again once the tree is built, so that the port
# budgets count from the registers' mean clock arrival, and repair there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CINDEL_FLOW_DIR)/post_cts.tcl
export CINDEL_SDC = $(CINDEL_FLOW_DIR)/constraint.sdc

# Pad the tie cell before each legalisation, since conb_1 beside some cells
# breaks the kit's npc.2 rule
export PRE_DETAIL_PLACE_TCL = $(CINDEL_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CINDEL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(CINDEL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CINDEL_FLOW_DIR)/padding.tcl
