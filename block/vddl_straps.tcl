# VDDL straps: a Metal3 strap across each shifter on a horizontal track over
# its Metal2 VDDL stripe, with a Via2 onto the stripe, and one Metal4 spine on
# a vertical track through every strap, which is the block's VDDL pin at the
# die's lower edge. The rails never carry VDDL.

source [file join [file dirname [info script]] shifters.tcl]

proc chb_um {value} {
  return [expr {round($value * [[ord::get_db_tech] getDbUnitsPerMicron])}]
}

# A via of the kit's sizes, drawn as boxes: a 0.19 um cut with 0.05 um endcaps
# along the lower metal's length and 0.05 um along the upper metal's.
proc chb_via {name cut lower upper lower_along_y} {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set via [$block findVia $name]
  if { $via != "NULL" } {
    return $via
  }
  set via [odb::dbVia_create $block $name]
  set half [chb_um 0.095]
  set end [chb_um 0.145]
  set side [chb_um 0.100]
  odb::dbBox_create $via [$tech findLayer $cut] -$half -$half $half $half
  if { $lower_along_y } {
    odb::dbBox_create $via [$tech findLayer $lower] -$side -$end $side $end
    odb::dbBox_create $via [$tech findLayer $upper] -$end -$side $end $side
  } else {
    odb::dbBox_create $via [$tech findLayer $lower] -$end -$side $end $side
    odb::dbBox_create $via [$tech findLayer $upper] -$side -$end $side $end
  }
  return $via
}

# A master's box as placed, in the orientations that rows of SYMMETRY X Y allow
proc chb_placed {inst x1 y1 x2 y2} {
  set bbox [$inst getBBox]
  set height [[$inst getMaster] getHeight]
  set width [[$inst getMaster] getWidth]
  switch [$inst getOrient] {
    R0 {
      return [list [expr {[$bbox xMin] + $x1}] [expr {[$bbox yMin] + $y1}] \
                [expr {[$bbox xMin] + $x2}] [expr {[$bbox yMin] + $y2}]]
    }
    MX {
      return [list [expr {[$bbox xMin] + $x1}] [expr {[$bbox yMin] + $height - $y2}] \
                [expr {[$bbox xMin] + $x2}] [expr {[$bbox yMin] + $height - $y1}]]
    }
    MY {
      return [list [expr {[$bbox xMin] + $width - $x2}] [expr {[$bbox yMin] + $y1}] \
                [expr {[$bbox xMin] + $width - $x1}] [expr {[$bbox yMin] + $y2}]]
    }
    R180 {
      return [list [expr {[$bbox xMin] + $width - $x2}] [expr {[$bbox yMin] + $height - $y2}] \
                [expr {[$bbox xMin] + $width - $x1}] [expr {[$bbox yMin] + $height - $y1}]]
    }
    default {
      error "vddl_straps: [$inst getName] is placed [$inst getOrient], which no row of the kit allows"
    }
  }
}

proc chb_vddl_straps {} {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set die [$block getDieArea]
  set net [$block findNet VDDL]
  if { $net == "NULL" } {
    error "vddl_straps: no VDDL net"
  }
  $net setSpecial
  $net setSigType POWER
  set swire [odb::dbSWire_create $net ROUTED]
  set metal3 [$tech findLayer Metal3]
  set metal4 [$tech findLayer Metal4]
  set via2 [chb_via chb_via2 Via2 Metal2 Metal3 1]
  set via3 [chb_via chb_via3 Via3 Metal3 Metal4 0]
  set track_y [chb_um 0.42]
  set track_x [chb_um 0.48]
  set strap_half [chb_um 0.15]
  set spine_half [chb_um 0.15]

  # Straps, one a shifter, over the tallest Metal2 box of its VDDL pin
  set spine_x ""
  set top [$die yMin]
  set count 0
  foreach inst [chb_shifters] {
    set mterm [[$inst getMaster] findMTerm VDDL]
    set stripe ""
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [[$box getTechLayer] getName] != "Metal2" } {
          continue
        }
        set rect [chb_placed $inst [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        if { $stripe == "" || [lindex $rect 3] - [lindex $rect 1] > [lindex $stripe 3] - [lindex $stripe 1] } {
          set stripe $rect
        }
      }
    }
    if { $stripe == "" } {
      error "vddl_straps: [$inst getName] has no Metal2 VDDL shape"
    }
    lassign $stripe x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {((($y1 + $y2) / 2 - [$die yMin]) / $track_y) * $track_y + [$die yMin]}]
    if { $y - [chb_um 0.145] < $y1 || $y + [chb_um 0.145] > $y2 } {
      error "vddl_straps: no Metal3 track crosses the VDDL stripe of [$inst getName]"
    }
    set bbox [$inst getBBox]
    odb::dbSBox_create $swire $metal3 [$bbox xMin] [expr {$y - $strap_half}] \
      [$bbox xMax] [expr {$y + $strap_half}] STRIPE
    odb::dbSBox_create $swire $via2 $x $y STRIPE

    # The spine two tracks right of the first stripe, so that Via3 does not sit on Via2
    if { $spine_x == "" } {
      set spine_x [expr {(($x - [$die xMin]) / $track_x + 2) * $track_x + [$die xMin]}]
    }
    odb::dbSBox_create $swire $via3 $spine_x $y STRIPE
    set top [expr {max($top, $y + $strap_half)}]
    incr count
  }
  if { $count == 0 } {
    error "vddl_straps: no instance has a VDDL pin"
  }

  # Spine and pin
  odb::dbSBox_create $swire $metal4 [expr {$spine_x - $spine_half}] [$die yMin] \
    [expr {$spine_x + $spine_half}] $top STRIPE
  set bterm [$block findBTerm VDDL]
  if { $bterm == "NULL" } {
    set bterm [odb::dbBTerm_create $net VDDL]
  }
  $bterm setIoType INOUT
  $bterm setSigType POWER
  set bpin [odb::dbBPin_create $bterm]
  odb::dbBox_create $bpin $metal4 [expr {$spine_x - $spine_half}] [$die yMin] \
    [expr {$spine_x + $spine_half}] [expr {[$die yMin] + [chb_um 1.0]}]
  $bpin setPlacementStatus FIRM
  puts "vddl_straps: $count straps and a Metal4 spine at x = [expr {double($spine_x) / [chb_um 1]}] um"
}
