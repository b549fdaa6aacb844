# -----------------------------------------------------------------------------
# figures.tcl    slack, power, cells and area of the routed block
# -----------------------------------------------------------------------------

set figures [open $::env(REPORTS_DIR)/6_figures.txt w]

# Slack and power at each corner
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  set power [lindex [sta::design_power [sta::find_scene $corner]] 3]
  puts $figures [format "setup_slack_ns %s %.4f" $corner $setup]
  puts $figures [format "hold_slack_ns %s %.4f" $corner $hold]
  puts $figures [format "power_mw %s %.4f" $corner [expr {$power * 1e3}]]
}

# Logic cells, taps and fill left out
set physical [find_physical_only_masters]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [lsearch -exact $physical [$master getName]] >= 0 } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts $figures "cells $cells"
puts $figures [format "area_um2 %.1f" $area]
close $figures
