# Routed timing at one corner

foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_DATABASE)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set report $::env(TIMING_REPORT)

proc section { report title } {
  set channel [open $report a]
  puts $channel "== $title"
  close $channel
}

# Record the constraints as applied
write_sdc -no_timestamp $::env(TIMING_APPLIED_SDC)

# Check that every endpoint is timed
set channel [open $report w]
puts $channel "corner $::env(TIMING_CORNER)"
puts $channel "liberty $::env(TIMING_LIBERTY)"
close $channel
section $report "check_setup"
check_setup -verbose >> $report

# Report worst slacks and paths
section $report "worst slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
section $report "paths"
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
section $report "parasitics"
report_parasitic_annotation -report_unannotated >> $report
