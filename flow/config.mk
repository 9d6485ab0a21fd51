# The sinc3 decimator (rtl/sinc3.sv) in the kit's stock OpenROAD flow on sky130hd, run by
# flow/sinc3_flow.sh as: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk (absolute path).
# Paths count from this file's folder, so the flow can run from anywhere.
SINC3_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SINC3_ROOT     := $(abspath $(SINC3_FLOW_DIR)/..)

export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SINC3_ROOT)/rtl/sinc3.sv
export SDC_FILE      = $(SINC3_FLOW_DIR)/constraint.sdc
# The SDC again under a name of our own: the flow unsets SDC_FILE before its clock-tree step, and
# the post-CTS hook below sources the SDC again once the tree is built.
export SINC3_SDC     = $(SINC3_FLOW_DIR)/constraint.sdc

# The RTL is SystemVerilog (logic, always_ff, casts): Yosys's built-in slang frontend reads it.
export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC's "-period 1000" (ns) as picoseconds for ABC, which would map for a
# 1 GHz clock: give ABC the real period, and map for area (setup has hundreds of ns to spare).
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA               = 1

# Two Liberty corners, so that the flow repairs setup at the slow one and hold at the fast one:
# the kit's ss 100 C 1.60 V and ff -40 C 1.95 V views, the standard cells' slow and fast corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Yosys gives about 13,000 um^2 of cells: 40% of a square core leaves room for the router (a
# 184 um die; 45% once the taps, port buffers and clock tree are in), and the detailed router
# ended with 0 violations. The default placement density (0.60) packs the cells a little closer.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Hold repair aims 0.1 ns above zero, a margin for the routed block's own timing (one corner a
# session, max or min RC re-extracted, 5% derate), where the worst hold slack came to 0.15 ns.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the mean clock arrival at the registers, known once the tree is built:
# skip the flow's own repair after the tree, and repair in the hook instead, after the SDC is
# sourced again with the tree built (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SINC3_FLOW_DIR)/post_cts.tcl

# At most 4 threads: the flow runs beside other simulations.
export NUM_CORES = 4
