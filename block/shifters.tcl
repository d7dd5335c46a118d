# The level shifters of a block: every instance whose master has a VDDL pin.
proc chb_shifters {} {
  set shifters {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] findMTerm VDDL] != "NULL" } {
      lappend shifters $inst
    }
  }
  return $shifters
}
