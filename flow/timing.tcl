# =============================================================================
# timing.tcl  Routed range_ctrl timed at one corner
# =============================================================================

foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_SDC FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# -----------------------------------------------------------------------------
# Design and parasitics
# -----------------------------------------------------------------------------

foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Constraint check
# -----------------------------------------------------------------------------

# An unconstrained endpoint or port would drop out of the worst slack
# unnoticed, so any warning from check_setup stops the run.
sta::redirect_string_begin
check_setup -verbose
set warnings [string trim [sta::redirect_string_end]]
if { $warnings ne "" } {
  puts stderr "timing.tcl: check_setup at corner $::env(FLOW_CORNER):\n$warnings"
  exit 1
}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

# With no path left, the slack reads 1e30 or more.
foreach {kind value} [list setup $setup hold $hold] {
  if { abs($value) > 1e3 } {
    puts stderr "timing.tcl: no $kind path at corner $::env(FLOW_CORNER)"
    exit 1
  }
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  >> $::env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  >> $::env(FLOW_REPORT)

puts [format "corner %s setup_ns %.4f hold_ns %.4f" $::env(FLOW_CORNER) $setup $hold]
