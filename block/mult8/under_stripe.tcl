# the spare xor2_1 goes under a TopMetal1 stripe with its X pin inside the stripe, where the power
# grid's via stack puts a Metal2 pad on each rail, so the routed check sees the pin beside the pad
set block [ord::get_db_block]
set inst [$block findInst u_spare_xor2_1]
if { $inst == "NULL" } {
  error "treslice: the netlist has no u_spare_xor2_1"
}
set master [$inst getMaster]

set stripes {}
foreach net_name {VDD VSS} {
  foreach swire [[$block findNet $net_name] getSWires] {
    foreach wire [$swire getWires] {
      if { [$wire isVia] || [[$wire getTechLayer] getName] != "TopMetal1" } {
        continue
      }
      if { [$wire getDY] > [$wire getDX] } {
        lappend stripes [list [$wire xMin] [$wire xMax]]
      }
    }
  }
}
set core [$block getCoreArea]
set inside {}
foreach stripe $stripes {
  if { [lindex $stripe 0] > [$core xMin] && [lindex $stripe 1] < [$core xMax] } {
    lappend inside $stripe
  }
}
if { [llength $inside] == 0 } {
  error "treslice: no vertical TopMetal1 stripe lies inside the core"
}
set stripe [lindex [lsort -integer -index 0 $inside] 0]
set centre [expr { ([lindex $stripe 0] + [lindex $stripe 1]) / 2 }]

set pin_x {}
foreach mpin [[$master findMTerm X] getMPins] {
  foreach box [$mpin getGeometry] {
    lappend pin_x [expr { ([$box xMin] + [$box xMax]) / 2 }]
  }
}
set site [[lindex [$block getRows] 0] getSite]
set pitch [$site getWidth]

# a row in the middle of the core, on the site grid, where no tap lies
set rows [$block getRows]
set placed 0
foreach offset {0 1 -1 2 -2 3 -3} {
  set row [lindex $rows [expr { [llength $rows] / 2 + $offset }]]
  set origin [[$row getBBox] xMin]
  set x [expr { $origin + round(double($centre - [lindex $pin_x 0] - $origin) / $pitch) * $pitch }]
  set y [[$row getBBox] yMin]
  set clash 0
  foreach other [$block getInsts] {
    if { $other == $inst || ![$other isPlaced] } {
      continue
    }
    set box [$other getBBox]
    if { [$box xMin] < $x + [$master getWidth] && [$box xMax] > $x && [$box yMin] == $y } {
      set clash 1
    }
  }
  if { !$clash } {
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    set placed 1
    break
  }
}
if { !$placed } {
  error "treslice: no free row for u_spare_xor2_1 under the stripe"
}
set dbu [$block getDbUnitsPerMicron]
puts [format "treslice: u_spare_xor2_1 at (%.2f, %.2f) um, X pin at x = %.2f um, stripe from %.2f to %.2f um" \
  [expr { double($x) / $dbu }] [expr { double($y) / $dbu }] \
  [expr { double($x + [lindex $pin_x 0]) / $dbu }] \
  [expr { double([lindex $stripe 0]) / $dbu }] [expr { double([lindex $stripe 1]) / $dbu }]]
