current_design control

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates on cells and nets at both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports
set frame_inputs [get_ports {rst_n start frame[*]}]
set frame_outputs [get_ports {count[*] done over dark counting}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $frame_outputs

# gate loads of the packet switches, as in the phases testbench
# The phase outputs drive switches, not registers, so they have no output delay. Their edges are timed
# on the routed design by phase_edges.tcl.
set_load 0.008 [get_ports {dump guard phi1 phi1_low}]
set_load 0.010 [get_ports {drive drive_b drive_low drive_low_b}]

# The microcontroller drives the frame inputs from its own registers on the rising edge of clk and
# samples the frame outputs on the next one.
set_input_delay -clock clk -max 200.0 $frame_inputs
set_input_delay -clock clk -min 10.0 $frame_inputs
set_output_delay -clock clk -max 200.0 $frame_outputs
set_output_delay -clock clk -min 0.0 $frame_outputs

# cmp settles at the latest 100 ns before the rising edge (half a clock, 300 ns of packet settling and
# 100 ns of comparator delay after the falling edge)
set_input_delay -clock clk -max 900.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# cmp follows vint and can switch at any instant, also next to the sampling edge, where either decision
# is right for the loop. Only its setup is timed.
set_false_path -hold -from [get_ports cmp]
