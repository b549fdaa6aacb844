# -----------------------------------------------------------------------------
# config.mk    ORFS settings of deskew_ctrl on sky130hd
# -----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = deskew_ctrl
export DESIGN_NICKNAME = deskew_ctrl
export PLATFORM        = sky130hd

# Sources
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/deskew_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/deskew_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps the adders. The kit's full adder takes about 1 ns at the slow corner,
# and the monitor's hit count chained eight of them, for a setup slack of -2.7 ns.
export ADDER_MAP_FILE :=

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30

# The straps' via stacks at the core edge broke met3 spacing to the pins at
# the default 1 um margin.
export CORE_MARGIN = 4

# Padding cuts the first routing pass's violations by a third and the CPU time
# of global and detailed routing by 40%. It counts in the placer's
# utilization, which comes to about 60%.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The flops drive the outputs without port buffers, which saves 75 output and
# 18 input buffers and still meets setup and hold into the 0.01 pF port load.
export DONT_BUFFER_PORTS = 1

# Repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Figures of each corner for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
