# LANE GRID
# Lane i goes to column i mod 4 and row i / 4, with equal channels around every lane, on the
# placement grid so that the rows meet the lane's own.
set block [ord::get_db_block]
set columns 4
set rows 4

set lanes {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "articl_rx_lane"} {
    if {![regexp {^rx_lane\\?\[(\d+)\\?\]} [$inst getName] -> index]} {
      error "place_lanes.tcl: no lane index in [$inst getName]"
    }
    lappend lanes [list $index $inst]
  }
}
if {[llength $lanes] != $columns * $rows} {
  error "place_lanes.tcl: found [llength $lanes] lanes, expected [expr {$columns * $rows}]"
}

set core [$block getCoreArea]
set master [[lindex $lanes 0 1] getMaster]
set width [$master getWidth]
set height [$master getHeight]
set site_width [expr {round(0.46 * [$block getDbUnitsPerMicron])}]
set row_height [expr {round(2.72 * [$block getDbUnitsPerMicron])}]
set x_gap [expr {([$core dx] - $columns * $width) / ($columns + 1)}]
set y_gap [expr {([$core dy] - $rows * $height) / ($rows + 1)}]
if {$x_gap < 0 || $y_gap < 0} {
  error "place_lanes.tcl: the core is too small for the lane grid"
}

foreach lane [lsort -integer -index 0 $lanes] {
  lassign $lane index inst
  set x [expr {[$core xMin] + $x_gap + ($index % $columns) * ($width + $x_gap)}]
  set y [expr {[$core yMin] + $y_gap + ($index / $columns) * ($height + $y_gap)}]
  set x [expr {[$core xMin] + ($x - [$core xMin]) / $site_width * $site_width}]
  set y [expr {[$core yMin] + ($y - [$core yMin]) / $row_height * $row_height}]
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set micron [$block getDbUnitsPerMicron]
  puts "place_lanes.tcl: [$inst getName] at [expr {double($x) / $micron}] [expr {double($y) / $micron}]"
}
