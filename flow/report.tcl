# Worst slack and violating endpoints of the routed sequencer at one corner
set results $::env(AEGEN_RESULTS)
set corner $::env(AEGEN_CORNER)

read_db $results/6_final.odb
read_liberty $::env(AEGEN_LIB)
set ::clock_tree_built 1
source $::env(AEGEN_CTRL_SDC)
read_spef $results/6_final.spef

# setup covers recovery and hold covers removal
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
set setup_violations [sta::endpoint_violation_count max]
set hold_violations [sta::endpoint_violation_count min]

report_checks -path_delay max -format full_clock -digits 3
report_checks -path_delay min -format full_clock -digits 3

puts [format "setup_%s_ns = %.3f" $corner $setup]
puts [format "hold_%s_ns = %.3f" $corner $hold]
puts [format "timing_violations_%s = %d" $corner [expr {$setup_violations + $hold_violations}]]
