# one corner of the routed counter, its Liberty alone loaded, with the flow's SPEF
set results $::env(COUNTER_RESULTS)
set report $::env(COUNTER_REPORT)
set flow_dir [file dirname [file normalize [info script]]]

proc note { text } {
  set channel [open $::report a]
  puts $channel $text
  close $channel
}

read_liberty $::env(COUNTER_LIBERTY)
read_db $results/6_final.odb
read_sdc $flow_dir/counter.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# the constraints as the session holds them, derates included
write_sdc -no_timestamp $::env(COUNTER_SDC_DUMP)

close [open $report w]
foreach library [get_libs *] {
  note "library [get_name $library]"
}

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# unclocked registers, loops and clashing clocks would leave paths untimed
note "check_setup begin"
check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks >> $report
note "check_setup end"

report_checks -path_delay max -digits 4 -format full_clock_expanded >> $report
report_checks -path_delay min -digits 4 -format full_clock_expanded >> $report
