# ==============================================================================
# sta.tcl  Routed timing of the phase logic at one corner
# ==============================================================================

# ---- Load --------------------------------------------------------------------
# One corner a session, because a session with several corners mixes their
# clock latencies.
foreach lib $::env(STA_LIBERTY) {
  read_liberty $lib
}
read_db   $::env(STA_ODB)
read_sdc  $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# ---- Derate ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Report ------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

puts "corner $::env(STA_CORNER)"
puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
