# Logic builds of ALSIS, included by the Makefile (all outputs are generated, under build/logic):
#   cosim  rtl/alsis_ctrl.sv + its d_cosim wrapper compiled by Icarus for ngspice's d_cosim
#          (the benches write the d_cosim .model card naming it)
#   gates  Yosys synthesis to sky130_fd_sc_hd cells (flow/gates.tcl), written as a SPICE
#          subcircuit alsis_ctrl_gates by flow/json2spice.py
LOGIC_DIR := build/logic
HD_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB    := $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE  := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
RTL_SRC   := rtl/alsis_ctrl.sv

.PHONY: logic cosim gates

logic: cosim gates
cosim: $(LOGIC_DIR)/alsis_ctrl_cosim.vvp
gates: $(LOGIC_DIR)/alsis_ctrl_gates.spice

$(LOGIC_DIR)/alsis_ctrl_cosim.vvp: $(RTL_SRC) rtl/alsis_ctrl_cosim.sv
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $@ rtl/alsis_ctrl_cosim.sv $(RTL_SRC)

$(LOGIC_DIR)/alsis_ctrl_gates.json: $(RTL_SRC) flow/gates.tcl
	@mkdir -p $(LOGIC_DIR)
	tmp=$$(mktemp -d /tmp/alsis-yosys-XXXXXX) && \
	LIB=$(HD_LIB) OUT=$(LOGIC_DIR) TMPDIR=$$tmp yosys -q -l $(LOGIC_DIR)/yosys.log -c flow/gates.tcl; \
	status=$$?; rm -rf $$tmp; exit $$status

$(LOGIC_DIR)/alsis_ctrl_gates.spice: $(LOGIC_DIR)/alsis_ctrl_gates.json flow/json2spice.py
	python3 flow/json2spice.py $< $(HD_SPICE) $@
