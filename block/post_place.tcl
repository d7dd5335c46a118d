# Once the shifters are placed in their fence: fix them, and draw VDDL.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] findMTerm VDDL] != "NULL" } {
    $inst setPlacementStatus FIRM
  }
}

source [file join [file dirname [info script]] vddl_straps.tcl]
chb_vddl_straps
