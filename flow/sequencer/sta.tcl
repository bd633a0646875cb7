# one Liberty corner per session, as sign-off times them

foreach name {SEQ_LIB SEQ_ODB SEQ_SPEF SEQ_SDC_FILE SEQ_CORNER SEQ_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(SEQ_CORNER)

if {[catch {
  read_liberty $::env(SEQ_LIB)
  read_db $::env(SEQ_ODB)
  set ::clock_tree_built 1
  read_sdc $::env(SEQ_SDC_FILE)
  set_propagated_clock [all_clocks]
  read_spef $::env(SEQ_SPEF)
} message]} {
  puts stderr "sta.tcl ($corner): $message"
  exit 1
}

set report [open $::env(SEQ_REPORT) w]
proc section {title script} {
  upvar report report
  puts $report "\n==== $title"
  # sta's reports print to stdout; capture them into the report file
  sta::with_output_to_variable result $script
  puts $report $result
}

# which drivers the SPEF left without parasitics (recorded, not judged)
section "parasitic annotation" {report_parasitic_annotation}
section "check_setup" {check_setup -verbose}
section "setup (max)" {report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 4}
section "hold (min)" {report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 4}
section "worst path of each group, unconstrained ones included" {report_checks -unconstrained -path_delay max -group_path_count 1 -digits 4}
section "clock latency and skew" {report_clock_skew -digits 4}
section "clock_min_period" {report_clock_min_period}
section "mean clock arrival" {puts "mean_clock_arrival clk = [mean_clock_arrival clk] ns"}
section "limits" {report_check_types -max_slew -max_capacitance -max_fanout -violators}
close $report

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {kind value} [list setup $setup hold $hold] {
  # no timed path gives an infinite slack, which is no figure
  if {![string is double -strict $value] || abs($value) > 1e-3} {
    puts stderr "sta.tcl ($corner): no $kind slack (worst slack $value s)"
    exit 1
  }
}
puts [format "setup_slack_%s_ns = %.4f" $corner [sta::time_sta_ui $setup]]
puts [format "hold_slack_%s_ns = %.4f" $corner [sta::time_sta_ui $hold]]
exit 0
