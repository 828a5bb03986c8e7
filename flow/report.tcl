# TIMING OF THE ROUTED BLOCK
# Each corner is loaded with its own Liberty, and the SDC brings the 5 % derate.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    report_checks -path_delay min_max -corner $corner -group_path_count 3
    puts "corner $corner setup_slack_ns [format %.4f [worst_slack -corner $corner -max]]"
    puts "corner $corner hold_slack_ns [format %.4f [worst_slack -corner $corner -min]]"
}
