# ldo_ctrl at 10 MHz, from its comparators and the chip's logic to the gate drivers and the sink
current_design ldo_ctrl

create_clock -name clk -period 100 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision times
# Each maximum is the longest clock-to-output delay of that comparator at 1 mV overdrive or
# with VOUT at 0 V, over the sign-off corners and the crossings (benches/comparator_delay.sp,
# the corner crossings document). The longest of each is at slow_cold. scripts/flow_routed.py
# reads these four lines too and changes each comparator input of its transistor run at the
# same delay, so keep one value per line.
set comparator_max_ns(below) 9.59
set comparator_max_ns(under) 9.62
set comparator_max_ns(over)  9.62
set comparator_max_ns(upper) 9.59

# The shortest decision measured is 1.73 ns (fast_cold, VOUT at 0 V). Hold is checked against
# 1.33 ns, the shortest of the earlier comparator cell, which leaves 0.4 ns of margin. The
# flow's input buffer is in the timed netlist, so it is not added to either bound.
set comparator_min_ns 1.33

foreach port {below under over upper} {
    set_input_delay -clock clk -max $comparator_max_ns($port) [get_ports $port]
    set_input_delay -clock clk -min $comparator_min_ns [get_ports $port]
}
set_input_transition 1.0 [get_ports {below under over upper}]

# Chip logic
# rst_n, test_en and test_code come from registers of the chip on the same clock. We budget
# 10 ns for their clock-to-output and wiring at slow_cold, and none at all for hold.
set chip_inputs [get_ports {rst_n test_en test_code[*]}]
set_input_delay -clock clk -max 10 $chip_inputs
set_input_delay -clock clk -min 0 $chip_inputs
set_input_transition 1.0 $chip_inputs

# Gate drivers, sink and test output
# code7 drives eight gate_driver inputs of about 7 fF each, and the lines to the drivers add
# tens of fF, so every code bit carries 0.1 pF. sink drives the small driver gate of the
# discharge cell (a few fF) over a line of tens of fF, and test_cmp one input of the chip's test
# logic. The driver edge may take 8 ns at slow_cold, and the array current must settle before
# the next evaluation, so the outputs are due 10 ns ahead of it.
set_load 0.1 [get_ports {code[*]}]
set_load 0.05 [get_ports sink]
set_load 0.02 [get_ports test_cmp]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
