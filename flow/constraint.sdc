# ldo_ctrl at 10 MHz, from its comparators and the chip's logic to the gate drivers
current_design ldo_ctrl

create_clock -name clk -period 100 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparators
# The decisions change after each rising edge by the comparators' own decision time
# (doc/crossings.md): 7.93 ns at slow_cold with 1 mV overdrive, and 1.47 ns at fast_hot with
# one input at 0 V. The flow's input buffer is in the timed netlist, so it is not added here.
set comparators [get_ports {below under over}]
set_input_delay -clock clk -max 7.93 $comparators
set_input_delay -clock clk -min 1.47 $comparators
set_input_transition 1.0 $comparators

# Chip logic
# rst_n, test_en and test_code come from registers of the chip on the same clock. We budget
# 10 ns for their clock-to-output and wiring at slow_cold, and none at all for hold.
set chip_inputs [get_ports {rst_n test_en test_code[*]}]
set_input_delay -clock clk -max 10 $chip_inputs
set_input_delay -clock clk -min 0 $chip_inputs
set_input_transition 1.0 $chip_inputs

# Gate drivers and test output
# code7 drives eight gate_driver inputs of about 7 fF each, and the lines to the drivers add
# tens of fF, so every code bit carries 0.1 pF. test_cmp drives one input of the chip's test
# logic. The driver edge may take 8 ns at slow_cold, and the array current must settle before
# the next evaluation, so the outputs are due 10 ns ahead of it.
set_load 0.1 [get_ports {code[*]}]
set_load 0.02 [get_ports test_cmp]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
