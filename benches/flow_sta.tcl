# ==============================================================================
# flow_sta.tcl             routed slack by corner, cells and area
# ==============================================================================
# The flow's own final report gives only the worse corner, so each corner is
# reported here on the final layout and its extracted parasitics.

define_corners slow fast
foreach lib $::env(FLOW_SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(FLOW_FAST_LIBS) { read_liberty -corner fast $lib }

read_db   $::env(FLOW_RESULTS)/6_final.odb
read_sdc  $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}

# ------------------------------------------------------------------------------
# Cells without fill
# ------------------------------------------------------------------------------
set cells 0
set area  0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } { continue }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] \
                         * [ord::dbu_to_microns [$master getHeight]] }]
}
puts "== cells"
puts [format "cells %d area_um2 %.1f" $cells $area]
puts "== end"
