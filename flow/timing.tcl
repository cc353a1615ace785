foreach name {SEQ_ODB SEQ_LIB SEQ_SDC SEQ_SPEF SEQ_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}

read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# REPORTS
set report $::env(SEQ_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# FIGURES
# An unclocked register, a port without delay or an unconstrained endpoint would drop paths from
# the slack, so check_setup must be clean (it returns 1 then).
set clean [check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
  -loops -generated_clocks]
puts "constraints_clean = $clean"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
