# usage: CORNER=typ|slow NETLIST=6_final.v SPEF=6_final.spef SDC=constraint.sdc [EXTRA_LIBERTY="a.lib ..."] [DESIGN=mult8] [ADDER=regexp] sta -no_splash -exit block/report.tcl

# every primary input toggles on half of the cycles of the SDC's clock, the
# activity the figures of both blocks are compared at
set input_activity 0.5

set corner_tags {typ typ_1p20V_25C slow slow_1p08V_125C}

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "report: $name is not set"
  }
  return $::env($name)
}

# instance, cell and delay of every cell that a path passes, up to its point at `last` if given
proc path_cells {points {last ""}} {
  set found {}
  set previous 0.0
  foreach point $points {
    set pin [get_property $point pin]
    set arrival [get_property $point arrival]
    if {[get_property $pin direction] eq "output" && [get_property $pin is_port] == 0} {
      set cell [get_cells -of_objects $pin]
      lappend found [list [get_full_name $cell] [get_property $cell ref_name] [expr {$arrival - $previous}]]
    }
    set previous $arrival
    if {[get_full_name $pin] eq $last} {
      return [list $found $arrival]
    }
  }
  if {$last ne ""} {
    error "report: the path does not pass $last"
  }
  return [list $found $previous]
}

proc readable {name file} {
  if {![file isfile $file] || ![file readable $file]} {
    error "report: $name $file cannot be read"
  }
  return $file
}

# inputs
set corner [required CORNER]
if {![dict exists $corner_tags $corner]} {
  error "report: CORNER $corner is neither typ nor slow"
}
set tag [dict get $corner_tags $corner]
set netlist [readable NETLIST [required NETLIST]]
set spef [readable SPEF [required SPEF]]
set sdc [readable SDC [required SDC]]
set design mult8
if {[info exists ::env(DESIGN)] && $::env(DESIGN) ne ""} {
  set design $::env(DESIGN)
}

set liberty_files [list [readable FLOW_HOME \
  [file join [required FLOW_HOME] platforms ihp-sg13g2 lib sg13g2_stdcell_$tag.lib]]]
if {[info exists ::env(EXTRA_LIBERTY)]} {
  foreach file $::env(EXTRA_LIBERTY) {
    # a Liberty of another corner would time the block at two corners at once
    if {![string match "*_$tag.lib" [file tail $file]]} {
      error "report: EXTRA_LIBERTY $file is not of the corner $tag"
    }
    lappend liberty_files [readable EXTRA_LIBERTY $file]
  }
}

# design
sta::set_thread_count 1
foreach file $liberty_files {
  read_liberty $file
}
read_verilog $netlist
link_design $design

# a cell without a Liberty view would be timed as a black box with no delay
set cells [get_cells *]
if {[llength $cells] == 0} {
  error "report: $netlist holds no cells in $design"
}
set cell_area 0.0
set kinds [dict create]
set kind_area [dict create]
foreach cell $cells {
  set kind [get_property $cell ref_name]
  set lib_cell [get_property $cell liberty_cell]
  if {$lib_cell eq "" || $lib_cell eq "NULL"} {
    error "report: cell [get_full_name $cell] ($kind) has no Liberty view"
  }
  set area [get_property $lib_cell area]
  set cell_area [expr {$cell_area + $area}]
  dict incr kinds $kind
  dict set kind_area $kind $area
}

read_sdc $sdc
read_spef $spef

# a driver left out of the SPEF would be timed without its wire; only a driver whose net has no
# load (a spare cell's output) has no wire to leave out
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers} $annotation \
      -> unannotated listed partial]} {
  error "report: parasitic annotation not understood: $annotation"
}
set listed [string trim $listed]
set names [expr {$listed eq "" ? {} : [split $listed "\n"]}]
if {[llength $names] != $unannotated} {
  error "report: parasitic annotation lists [llength $names] of $unannotated unannotated drivers"
}
set unloaded 0
foreach name $names {
  set name [string trim $name]
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    error "report: unannotated driver $name is not a pin of $design"
  }
  set loads [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
  set ports [get_ports -quiet -of_objects [get_nets -of_objects $pin]]
  if {[llength $loads] + [llength $ports] > 0} {
    error "report: $unannotated drivers without and $partial with partial parasitics in $spef ($name has loads)"
  }
  incr unloaded
}
if {$partial > 0} {
  error "report: $unannotated drivers without and $partial with partial parasitics in $spef"
}
puts "unloaded_drivers $unloaded"

# timing
set path_ends [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $path_ends] == 0} {
  error "report: no constrained path from $sdc"
}
set path_end [lindex $path_ends 0]
foreach candidate $path_ends {
  if {[get_property $candidate slack] < [get_property $path_end slack]} {
    set path_end $candidate
  }
}
set worst_slack [get_property $path_end slack]
# the next find_timing_paths frees these paths, so they are read at once
lassign [path_cells [get_property $path_end points]] critical_cells path_delay

# latest arrival at the ripple adder's inputs, the instances whose names match ADDER; an input driven by
# another adder instance is the carry chain and is left out. The arrivals are read only after
# find_timing_paths, because sta 3.1.0 crashes on an arrival read before the timing is updated.
set tree_pin ""
if {[info exists ::env(ADDER)] && $::env(ADDER) ne ""} {
  set adder_pattern $::env(ADDER)
  set adders [dict create]
  foreach cell $cells {
    if {[regexp -- $adder_pattern [get_full_name $cell]]} {
      dict set adders [get_full_name $cell] $cell
    }
  }
  if {[dict size $adders] == 0} {
    error "report: no ripple-adder instance in $design matches $adder_pattern"
  }
  set tree_inputs 0
  foreach name [lsort -dictionary [dict keys $adders]] {
    foreach pin [get_pins -of_objects [dict get $adders $name] -filter "direction == input"] {
      set net [get_nets -quiet -of_objects $pin]
      if {$net eq ""} {
        error "report: adder input [get_full_name $pin] is on no net"
      }
      set chained 0
      foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
        if {[dict exists $adders [get_full_name [get_cells -of_objects $driver]]]} {
          set chained 1
        }
      }
      if {$chained} {
        continue
      }
      incr tree_inputs
      foreach edge {rise fall} {
        # an input that no timed path reaches reads -INF
        set arrival [get_property $pin arrival_max_$edge]
        if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $arrival]} {
          error "report: adder input [get_full_name $pin] has no $edge arrival ($arrival)"
        }
        if {$tree_pin eq "" || $arrival > $tree_arrival} {
          set tree_pin $pin
          set tree_edge $edge
          set tree_arrival $arrival
        }
      }
    }
  }
  if {$tree_pin eq ""} {
    error "report: every input of the ripple adder in $design is driven by the adder itself"
  }

  # the worst path through the pin at that edge arrives there on the pin's latest arrival, because the
  # slews after the pin do not depend on the path before it
  set tree_ends [find_timing_paths -${tree_edge}_through $tree_pin -path_delay max -group_path_count 1 \
    -endpoint_path_count 1]
  if {[llength $tree_ends] == 0} {
    error "report: no constrained path through [get_full_name $tree_pin]"
  }
  lassign [path_cells [get_property [lindex $tree_ends 0] points] [get_full_name $tree_pin]] tree_cells reached
  if {abs($reached - $tree_arrival) > 1e-6} {
    error "report: the path through [get_full_name $tree_pin] arrives at $reached, not at $tree_arrival"
  }
}

set clocks [get_clocks *]
if {[llength $clocks] != 1} {
  error "report: $sdc defines [llength $clocks] clocks, the power figure wants one"
}
set clock_period [get_property [lindex $clocks 0] period]

# power
set_power_activity -input -activity $input_activity
array set keys {}
set power [sta::design_power [sta::parse_scene keys]]
lassign $power internal switching leakage total
if {abs($internal + $switching + $leakage - $total) > 1e-6 * abs($total)} {
  error "report: power terms do not add up to the total ($power)"
}

puts "corner $tag"
puts "liberty $liberty_files"
puts "cells [llength $cells]"
puts [format "cell_area_um2 %.3f" $cell_area]
foreach kind [lsort [dict keys $kinds]] {
  set count [dict get $kinds $kind]
  puts [format "cell_kind %s %d %.3f" $kind $count [expr {$count * [dict get $kind_area $kind]}]]
}
puts [format "worst_slack_ns %.4f" $worst_slack]
puts [format "critical_path_delay_ns %.4f" $path_delay]
puts [format "clock_period_ns %.4f" $clock_period]
puts "input_activity $input_activity"
puts [format "internal_power_w %.4e" $internal]
puts [format "switching_power_w %.4e" $switching]
puts [format "leakage_power_w %.4e" $leakage]
puts [format "total_power_w %.4e" $total]

# the critical path, one line for each cell it passes
foreach row $critical_cells {
  puts [format "path_cell %s %s %.4f" {*}$row]
}

if {$tree_pin ne ""} {
  puts [format "tree_arrival_ns %.4f" $tree_arrival]
  puts "tree_inputs $tree_inputs"
  puts "tree_input [get_full_name $tree_pin] $tree_edge"
  foreach row $tree_cells {
    puts [format "tree_cell %s %s %.4f" {*}$row]
  }
}

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {input_pin net capacitance slew fanout} -digits 4
if {$tree_pin ne ""} {
  report_path -max -fields {input_pin net capacitance slew fanout} -digits 4 [get_full_name $tree_pin] $tree_edge
}
report_power -digits 4
