# Once the shifters are placed in their fence: fix them, and draw VDDL.
source [file join [file dirname [info script]] shifters.tcl]

foreach inst [chb_shifters] {
  $inst setPlacementStatus FIRM
}

source [file join [file dirname [info script]] vddl_straps.tcl]
chb_vddl_straps
