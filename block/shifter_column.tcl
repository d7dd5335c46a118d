# Fence the level shifters in a column at the core's input edge, an exclusive
# region that keeps every other cell out. They start one a row from the bottom
# and stay movable, since the global placer diverges on a fence that holds no
# movable cell; post_place.tcl fixes them once they are placed. The cells
# they drive start fixed right beside the column.
source [file join [file dirname [info script]] shifters.tcl]

set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]

set shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [chb_shifters]]
if { [llength $shifters] == 0 } {
  error "shifter_column: no instance has a VDDL pin"
}

# Rows from the bottom, each shifter in its row's orientation
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
if { [llength $rows] < [llength $shifters] } {
  error "shifter_column: [llength $shifters] shifters need as many rows, the core has [llength $rows]"
}
set width 0
foreach inst $shifters row [lrange $rows 0 [expr {[llength $shifters] - 1}]] {
  $inst setOrient [$row getOrient]
  $inst setLocation [$core xMin] [[$row getBBox] yMin]
  $inst setPlacementStatus PLACED
  set width [expr {max($width, [[$inst getMaster] getWidth])}]
}

# The cell that each shifter drives sits right beside the column in the same
# row, fixed, so that kit cells abut the shifters in the routed block. The
# reference row's are sg13g2_dlhq_1 latches, whose NWell overhang is the kit's
# widest.
foreach inst $shifters row [lrange $rows 0 [expr {[llength $shifters] - 1}]] {
  set load ""
  foreach iterm [[[$inst findITerm X] getNet] getITerms] {
    if { [$iterm getInst] != $inst } {
      set load [$iterm getInst]
      break
    }
  }
  if { $load == "" } {
    error "shifter_column: [$inst getName] drives no cell"
  }
  $load setOrient [$row getOrient]
  $load setLocation [expr {[$core xMin] + $width}] [[$row getBBox] yMin]
  $load setPlacementStatus FIRM
}

# The fence: an exclusive region over the column, holding the shifters alone
set region [odb::dbRegion_create $block shifter_column]
odb::dbBox_create $region [$core xMin] [$core yMin] [expr {[$core xMin] + $width}] [$core yMax]
$region setRegionType EXCLUSIVE
set group [odb::dbGroup_create $region shifter_column]
foreach inst $shifters {
  $group addInst $inst
}

puts "shifter_column: [llength $shifters] shifters fenced in a column [expr {double($width) / $dbu}] um wide"
