# FINAL DATABASE AT ONE CORNER
foreach name {FIGURES_ODB FIGURES_SDC FIGURES_SPEF FIGURES_LIB} {
  if {![file readable $::env($name)]} {
    puts stderr "figures: cannot read $::env($name)"
    exit 1
  }
}
read_db $::env(FIGURES_ODB)
read_liberty $::env(FIGURES_LIB)
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FIGURES_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACKS
# Setup includes recovery at the reset pins and hold includes removal.
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# CELLS AND AREA
set block [ord::get_db_block]
set masters [dict create]
set cells 0
set fillers 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  dict incr masters $master
  if {[string match "sg13g2_fill_*" $master]} {
    incr fillers
  } else {
    incr cells
  }
}
dict for {master count} $masters {
  puts "master $master $count"
}
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts "cell_count = $cells"
puts "filler_count = $fillers"
puts "die_width_um = [format %.3f [expr {double([$die dx]) / $dbu}]]"
puts "die_height_um = [format %.3f [expr {double([$die dy]) / $dbu}]]"
