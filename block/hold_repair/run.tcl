# Hold repair run

# Run in a run folder whose config.tcl names the inputs, the settings and the report.
source config.tcl
set_thread_count 1

# read the kit, the libraries and the path
foreach lef $lefs {
  read_lef $lef
}
foreach liberty $liberties {
  read_liberty $liberty
}
read_verilog $netlist
link_design $top
read_sdc $constraints

# place the path and estimate its wires
initialize_floorplan -utilization 20 -aspect_ratio 1 -core_space 4 -site CoreSite
source $platform/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.3
detailed_placement
source $platform/setRC.tcl
estimate_parasitics -placement

# apply the platform's DONT_USE_CELLS and the run's settings
set_dont_use $dont_use
set repair_options {-match_cell_footprint -verbose}
source $settings

proc slack_ns {min_max} {
  format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
}

proc masters {} {
  set found [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict set found [$inst getName] [[$inst getMaster] getName]
  }
  return $found
}

proc area_um2 {master_name} {
  set master [[ord::get_db] findMaster $master_name]
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  format %.4f [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

set out [open $report w]

# record the path before the repair
puts $out "hold_slack_before_ns [slack_ns min]"
puts $out "setup_slack_before_ns [slack_ns max]"
set before [masters]

# repair as a user's flow does after placement
puts $out "repair repair_timing $repair_options"
repair_timing {*}$repair_options

# record the hold buffer and every cell that the repair inserted, swapped or removed
with_output_to_variable buffers {report_buffers -filtered}
if {[regexp -line {^(\S+) is the buffer chosen for hold fixing} $buffers all hold_buffer]} {
  puts $out "hold_buffer $hold_buffer"
}
set after [masters]
dict for {name master} $after {
  if {![dict exists $before $name]} {
    puts $out "inserted $name $master [area_um2 $master]"
  } elseif {[dict get $before $name] ne $master} {
    puts $out "changed $name [dict get $before $name] $master"
  }
}
dict for {name master} $before {
  if {![dict exists $after $name]} {
    puts $out "removed $name $master"
  }
}

# record the path after the repair
puts $out "hold_slack_after_ns [slack_ns min]"
puts $out "setup_slack_after_ns [slack_ns max]"
puts $out "end"
close $out
