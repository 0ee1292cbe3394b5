# LANE ROWS
# Lanes 0 to 7 sit along the bottom edge of the core and lanes 8 to 15 along the top edge,
# mirrored so that every lane's pins face the shared logic between the rows. The lanes are
# spread evenly along each row on the placement grid, and the gaps between them carry the
# few wires that cross a row.
set block [ord::get_db_block]
set columns 8

set lanes {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "articl_rx_lane"} {
    if {![regexp {^rx_lane\\?\[(\d+)\\?\]} [$inst getName] -> index]} {
      error "place_lanes.tcl: no lane index in [$inst getName]"
    }
    lappend lanes [list $index $inst]
  }
}
if {[llength $lanes] != 2 * $columns} {
  error "place_lanes.tcl: found [llength $lanes] lanes, expected [expr {2 * $columns}]"
}

set core [$block getCoreArea]
set master [[lindex $lanes 0 1] getMaster]
set width [$master getWidth]
set height [$master getHeight]
set micron [$block getDbUnitsPerMicron]
set site_width [expr {round(0.46 * $micron)}]
set row_height [expr {round(2.72 * $micron)}]
set gap [expr {([$core dx] - $columns * $width) / ($columns + 1)}]
if {$gap < 0 || [$core dy] < 2 * $height} {
  error "place_lanes.tcl: the core is too small for two rows of lanes"
}

foreach lane [lsort -integer -index 0 $lanes] {
  lassign $lane index inst
  set x [expr {[$core xMin] + $gap + ($index % $columns) * ($width + $gap)}]
  set x [expr {[$core xMin] + ($x - [$core xMin]) / $site_width * $site_width}]
  if {$index < $columns} {
    set y [$core yMin]
    $inst setOrient R0
  } else {
    set y [expr {[$core yMin] + ([$core dy] - $height) / $row_height * $row_height}]
    $inst setOrient MX
  }
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "place_lanes.tcl: [$inst getName] [$inst getOrient] at [expr {double($x) / $micron}] [expr {double($y) / $micron}]"
}
