# Quick setup and hold check of the synthesised ldo_ctrl at the slowest library
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib

read_liberty $liberty
read_verilog build/synth/ldo_ctrl.v
link_design ldo_ctrl

# Clock and boundary
create_clock -name clk -period 100 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_input_delay 10 -clock clk [get_ports {below under over test_en test_code[*]}]
set_input_transition 1.0 [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.3 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Report
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -digits 2
report_check_types -max_slew -max_capacitance -violators
puts "setup_slack_ns = [format %.2f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.2f [sta::worst_slack -min]]"
