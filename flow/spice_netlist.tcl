yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang rtl/ctrl_phase.sv --top ctrl_phase
hierarchy -check -top ctrl_phase

synth -top ctrl_phase -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

check -assert -noinit
stat -liberty $liberty

write_json build/logic/ctrl_phase.json
write_verilog -noattr build/logic/ctrl_phase.v
