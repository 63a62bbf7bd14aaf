# One-corner timing of the routed logic

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
puts "timing at the $corner corner"

# Load the routed logic at one corner
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $results/$::env(FLOW_ODB)
if {![file exists $results/6_final.spef]} {
    error "missing parasitics $results/6_final.spef"
}
read_spef $results/6_final.spef

# Constrain the built tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Write every endpoint's setup and hold slack
report_checks -path_delay max -format end -group_path_count 10000 -digits 4 > $reports/timing_${corner}_setup.rpt
report_checks -path_delay min -format end -group_path_count 10000 -digits 4 > $reports/timing_${corner}_hold.rpt

# Write the clkq window's paths in full
report_checks -path_delay min_max -to [get_ports clkq] -fields {slew cap} -digits 4 > $reports/timing_${corner}_clkq.rpt
