# Global route stage probe

# ORFS sources this as PRE_GLOBAL_ROUTE_TCL, right after the stage has read the database of the
# CTS stage, so it sees the opt config that the database carries and nothing that the stage sets.
set probe [open $::env(REPORTS_DIR)/grt_probe.txt w]

# record the opt config and the hold buffer
with_output_to_variable opt_config {report_opt_config}
if {[regexp -line {^-disable_buffer_pruning:\s+(\S+)\s*$} $opt_config all pruning]} {
  puts $probe "disable_buffer_pruning $pruning"
}
with_output_to_variable buffers {report_buffers -filtered}
if {[regexp -line {^(\S+) is the buffer chosen for hold fixing} $buffers all hold_buffer]} {
  puts $probe "hold_buffer $hold_buffer"
}

# record every instance and its cell
foreach inst [[ord::get_db_block] getInsts] {
  puts $probe "instance [$inst getName] [[$inst getMaster] getName]"
}
puts $probe "end"
close $probe
