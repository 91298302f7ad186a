# Final layout of dabtag_ctrl timed at one corner with a 5% derate

foreach name {CORNER LIBERTY RESULTS_DIR SDC REPORT} {
  if { ![info exists ::env($name)] } {
    error "timing.tcl: $name is not set"
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set sta_recovery_removal_checks_enabled 1

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty $::env(LIBERTY)"
close $report

proc append_report { command } {
  set stream [open $::env(REPORT) a]
  puts $stream "== $command"
  close $stream
  tee -append -file $::env(REPORT) -quiet $command
}

append_report {report_units}
append_report {check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops -generated_clocks}
append_report {report_worst_slack -max -digits 4}
append_report {report_worst_slack -min -digits 4}
append_report {report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4}
append_report {report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4}
