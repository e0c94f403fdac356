# Routed slack at one corner

set results $::env(NARIF_RESULTS)
set corner $::env(NARIF_CORNER)

# load the routed design and one corner's Liberty
read_db $results/6_final.odb
read_liberty $::env(NARIF_LIB)

# time it with its extracted parasitics and the tree as built
set ::clock_tree_built 1
read_sdc $::env(NARIF_SDC)
read_spef $results/6_final.spef

# record the worst paths and any unconstrained endpoint
sta::redirect_file_begin $::env(NARIF_REPORTS)/slack_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
sta::redirect_file_end

# print the worst setup and hold slack in ns
puts "slack setup $corner [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack hold $corner [sta::format_time [sta::worst_slack_cmd min] 4]"
