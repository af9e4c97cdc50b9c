# global_connect skips an instance marked dont_touch, so the supplies are joined first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# the planner's instances stay as written: no purge of the spares, no buffer removal, no resizing
set cells [get_cells *]
set_dont_touch $cells
puts "treslice: dont_touch on [llength $cells] instances after joining the supplies"

foreach inst [[ord::get_db_block] getInsts] {
  foreach term [$inst getITerms] {
    if { [[$term getMTerm] getSigType] in {POWER GROUND} && [$term getNet] == "NULL" } {
      error "treslice: supply pin [[$term getMTerm] getName] of [$inst getName] is on no net"
    }
  }
}
