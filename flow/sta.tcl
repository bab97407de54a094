set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# openroad crashes on the fanout count unless the limit was read first
sta::max_fanout_check_limit

set out [open $::env(FLOW_FIGURES) w]
puts $out "setup [worst_slack -max]"
puts $out "hold [worst_slack -min]"
puts $out "max_slew [sta::max_slew_violation_count]"
puts $out "max_cap [sta::max_capacitance_violation_count]"
puts $out "max_fanout [sta::max_fanout_violation_count]"
if {$::env(FLOW_ANTENNAS)} {
  puts $out "antenna [check_antennas]"
}
close $out
