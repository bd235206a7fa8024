# Worst slacks of the routed ldo_ctrl, one corner at a time, on the flow's own extraction
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 8 -endpoint_path_count 1 -format summary
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    puts "slack $corner setup [format %.3f [sta::worst_slack -max -corner $corner]]"
    puts "slack $corner hold [format %.3f [sta::worst_slack -min -corner $corner]]"
}
