# ldo_ctrl constraints with unequal comparator delays
create_clock -name clk -period 100 [get_ports clk]

set comparator_max_ns(below) 7.5
set comparator_max_ns(under)  6.25
set comparator_max_ns(over) 8.1
  set comparator_max_ns(upper) 9
set comparator_min_ns 1.33

foreach port {below under over upper} {
    set_input_delay -clock clk -max $comparator_max_ns($port) [get_ports $port]
    set_input_delay -clock clk -min $comparator_min_ns [get_ports $port]
}
