# mamcp_ctrl flow settings
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = mamcp_ctrl
export DESIGN_NICKNAME = mamcp_ctrl
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/mamcp_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/mamcp_ctrl.sdc
# The flow unsets SDC_FILE before its CTS step, so post_cts.tcl reads the path from here.
export MAMCP_CTRL_SDC = $(SDC_FILE)

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Keep the tie cell apart at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Keep delay cells out
# The flow otherwise picks clkdlybuf4s50_1 for the port buffers, which takes 6 ns at the slow corner and far more
# at the 0.9 V supply, below the lowest Liberty.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__dlymetal6s*

# Buffer the ports with buf_4
# At ss, 0 C and 0.9 V, the default buf_1 takes 51 ns to drive RUN and a buf_4 takes 18 ns.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Floorplan
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.96 35.36
export PLACE_DENSITY = 0.6

# Threads
export NUM_CORES = 1
