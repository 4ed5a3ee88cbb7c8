BIST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BIST_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(BIST_ROOT)/rtl/march_bist.sv
export SDC_FILE = $(BIST_ROOT)/flow/constraint.sdc

# corners
# The slow library is ss at 1.60 V and -40 C, the nearest to the macro's ss corner
# (1.62 V, -40 C). At 1.60 V the cold one is also the slower of the two ss views.
# The fast library is ff at 1.95 V and -40 C. Of the two ff views at 1.95 V it
# gives the smaller hold slack on the routed block, because the register clock
# to Q that makes up the short paths is faster cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
# Stated in ps, because the flow would take the SDC's period in ns for one in ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# timing repair
# Repair after the tree is done in POST_CTS_TCL, once the SDC has been read again
# with the port budgets counted from the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_ROOT)/flow/post_cts.tcl
export BIST_SDC_FILE = $(SDC_FILE)

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(BIST_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(BIST_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BIST_ROOT)/flow/tie_padding.tcl
