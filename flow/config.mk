# OpenROAD-flow-scripts design configuration of the ALSIS conversion logic (rtl/alsis_ctrl.sv,
# top alsis_ctrl) on sky130hd. Run from $FLOW_HOME by benches/flow.py (or `make flow`):
#   make -C $FLOW_HOME DESIGN_CONFIG=<root>/flow/config.mk WORK_HOME=<root>/build/flow \
#        FLOW_VARIANT=alsis NUM_CORES=4 finish
# Every output lands under build/flow; nothing of ORFS is copied here.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ALSIS_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = alsis_ctrl
export DESIGN_NICKNAME = alsis_ctrl
export PLATFORM        = sky130hd

# Synthesis reads the SystemVerilog with Yosys's built-in slang frontend.
export VERILOG_FILES      = $(ALSIS_ROOT)/rtl/alsis_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/alsis_ctrl.sdc
# ORFS unsets SDC_FILE before CTS; the post-CTS hook reads the SDC again under this name.
export ALSIS_SDC          = $(FLOW_DIR)/alsis_ctrl.sdc

# Two library corners, repaired together from placement on; the sensor's logic runs at
# 1.62..1.98 V, 0..70 C. Slow: ss, 1.60 V, -40 C. At 1.60 V the routed logic times slower with
# this cold view than with ss, 1.60 V, 100 C (0.1 to 0.4 ns less slack on its worst setup
# paths), so the cold view is the one repaired; benches/flow.py times both. Fast: ff, 1.95 V,
# -40 C, next to the fastest point (ff, 1.98 V, 0 C): colder, and 30 mV lower. On one routed
# netlist it left less hold slack than ff, 1.95 V, 100 C (0.215 against 0.229 ns).
# Synthesis maps with the platform's typical view (LIB_FILES).
PDK_ROOT ?= /opt/pdk
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: a square core at 35 % utilisation by the 179 synthesised cells (4692 um2, 68.5 um
# a side), 2 um of margin to the die's edge for the pins; placement, port buffers, the clock
# trees and taps then fill it to 44 %.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55
# Port buffers: the kit's buf_2 (buffer_ports' own pick here was the delay cell clkdlybuf4s15_1).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Timing repair: hold is repaired to 0.1 ns of slack at both corners. The clock tree step's own
# repair is skipped: flow/post_cts.tcl reads the SDC again with the built tree and repairs then.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# conb_1 (the tie cell of req's constant D) beside some cells breaks the kit's npc.2 rule:
# it gets one site of padding on each side before every legalisation (flow/pad_conb.tcl).
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_conb.tcl
