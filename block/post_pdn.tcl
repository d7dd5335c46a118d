# The resizer kept off the shifters and their signal nets, after the flow's
# pdngen, since global_connect skips instances that are marked.
set block [ord::get_db_block]
set shifters {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] findMTerm VDDL] != "NULL" } {
    lappend shifters $inst
  }
}

foreach inst $shifters {
  set_dont_touch [get_cells [$inst getName]]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [$net getSigType] == "SIGNAL" } {
      set_dont_touch [get_nets [$net getName]]
    }
  }
}
