# Synthesis of the conversion logic to sky130_fd_sc_hd cells, for the supply and edges benches'
# gate-level SPICE netlist and the logic bench's gate-level Verilog run
# (run by rtl/logic.mk and benches/logic.py: yosys -c flow/gates.tcl).
# Typical library: the logic runs at 1.8 V, 27 C in that bench. LIB and OUT come from make.
yosys -import
set lib $::env(LIB)
set out $::env(OUT)
read_slang rtl/alsis_ctrl.sv
hierarchy -top alsis_ctrl
synth -top alsis_ctrl -flatten
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
tee -o $out/alsis_ctrl_gates.stat stat -liberty $lib
write_json $out/alsis_ctrl_gates.json
# the same netlist as Verilog, for the logic bench's gate-level run (kit functional models)
yosys rename alsis_ctrl alsis_ctrl_gates
write_verilog -noattr $out/alsis_ctrl_gates.v
