# SESSION
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
read_db $::env(FLOW_RESULTS)/6_1_fill.odb
# The power pins of the cells that resizing and the tree added
global_connect
set reports $::env(FLOW_TIMING)

# POWER GRID
# The stock final report checked the grid, and the flow stops before it. A failed check
# raises an error, which is caught so that the script reads the check's own messages.
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    set name [$net getName]
    catch {tee -file $reports/grid_$name.log [list check_power_grid -net $name]}
  }
}

# NAMES
# Clock tree synthesis names its buffers and nets after the clock net, so the lane clocks
# give them bare brackets (clkbuf_0_clk_lane[3]). The SPEF reader takes those for bus bits
# and leaves the whole lane trees unannotated, so they are renamed before extraction.
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set name [$instance getName]
  if {[regexp {(^|[^\\])\[} $name]} {
    $instance rename [string map {[ _ ] _} $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[llength [$net getBTerms]] == 0 && [regexp {(^|[^\\])\[} $name]} {
    $net rename [string map {[ _ ] _} $name]
  }
}

# PARASITICS
# The kit has one set of extraction rules, so both corners take the nominal parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $reports/final.spef
read_spef -corner slow $reports/final.spef
read_spef -corner fast $reports/final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Set here again so that these figures carry the derate whatever the SDC holds
set derate $::env(FLOW_DERATE)
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# CONSTRAINTS AND ANNOTATION
check_setup -verbose > $reports/check_setup.rpt

# Dummy loads of the clock tree drive no net and are the only drivers left unannotated
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt
set unannotated 0
set partial 0
set section ""
set annotation [open $reports/annotation.rpt]
suppress_message STA 101  ;# a dummy load's output has no net to look up
foreach line [split [read $annotation] "\n"] {
  if {[regexp {^Found (\d+) (partially )?unannotated drivers} $line -> count partially]} {
    set section [expr {$partially eq "" ? "unannotated" : "partial"}]
    if {$section eq "partial"} {
      set partial $count
    }
  } elseif {$section eq "unannotated" && [regexp {^ (\S+)$} $line -> name]} {
    set driver [get_pins -quiet $name]
    if {$driver eq ""} {
      set driver [get_ports -quiet $name]
    }
    set net [get_nets -quiet -of_objects $driver]
    if {$driver eq "" || ($net ne "" && [llength [get_pins -quiet -of_objects $net]] > 1)} {
      incr unannotated
    }
  }
}
close $annotation
unsuppress_message STA 101
set summary [open $reports/annotation.txt w]
puts $summary "unannotated_nets = $unannotated"
puts $summary "partially_annotated_drivers = $partial"
close $summary

# SLACK
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3 \
    > $reports/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3 \
    > $reports/hold_$corner.rpt
  report_power -corner $corner > $reports/power_$corner.rpt
}

# AREA AND CELLS
set block [ord::get_db_block]
set die [$block getDieArea]
set units [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set summary [open $reports/area.rpt w]
puts $summary "die_width_um = [expr {double([$die dx]) / $units}]"
puts $summary "die_height_um = [expr {double([$die dy]) / $units}]"
puts $summary "cells = $cells"
puts $summary "cell_area_um2 = $cell_area"
close $summary
