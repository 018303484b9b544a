# one corner a session, so that no generated clock's latency mixes the two
foreach name {SEQUENCER_LIB SEQUENCER_RESULTS SEQUENCER_SDC} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set results $::env(SEQUENCER_RESULTS)

read_liberty $::env(SEQUENCER_LIB)
read_db $results/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_nets = [check_antennas]"

# worst paths for the log
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 2 -digits 3
