# Supplies and dont_touch of the thadl cells

# global_connect skips dont_touch instances, so the supplies are connected first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# The floorplan stage sets no dont_use of its own before its timing repair.
set_dont_use $::env(DONT_USE_CELLS)

set block [ord::get_db_block]
set kept 0
foreach inst [$block getInsts] {
  if { ![string match thadl_* [[$inst getMaster] getName]] } {
    continue
  }

  # check the supply pins
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { $type == "POWER" || $type == "GROUND" } {
      set net [$iterm getNet]
      if { $net == "NULL" || [$net getSigType] != $type } {
        utl::error FLW 9001 "[$inst getName]: supply pin [[$iterm getMTerm] getName] is not connected"
      }
    }
  }

  # keep the instance and its signal nets
  $inst setDoNotTouch 1
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [$net getSigType] == "SIGNAL" } {
      $net setDoNotTouch 1
    }
  }
  incr kept
}

if { $kept == 0 } {
  utl::error FLW 9002 "the netlist holds no thadl instance"
}
puts "keep_cells: $kept thadl instances and their nets are dont_touch"
