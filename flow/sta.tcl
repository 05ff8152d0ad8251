# Routed timing at one corner

read_liberty $::env(KOKSA_LIB)
read_db $::env(KOKSA_ODB)
read_sdc $::env(KOKSA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(KOKSA_SPEF)

# Keep the worst paths for reading later
set report $::env(KOKSA_REPORT)
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input net fanout} > $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "koksa_sta %s setup %.4f hold %.4f" $::env(KOKSA_CORNER) $setup $hold]
