# one corner a session, so no corner's clock latency leaks into the other
read_liberty $::env(SEQ_STA_LIB)
read_db $::env(SEQ_STA_ODB)
read_sdc $::env(SEQ_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_STA_SPEF)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation -report_unannotated

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
with_output_to_variable warnings { check_setup -verbose }
puts $warnings
set warning_lines [llength [regexp -all -inline -line {^Warning} $warnings]]

puts "seq_sta corner $::env(SEQ_STA_CORNER)"
puts "seq_sta setup_slack_ns [format %.4f $setup]"
puts "seq_sta hold_slack_ns [format %.4f $hold]"
puts "seq_sta max_slew_violations [sta::max_slew_violation_count]"
puts "seq_sta max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "seq_sta max_fanout_violations [sta::max_fanout_violation_count]"
puts "seq_sta constraint_warnings $warning_lines"
