# The resizer kept off the shifters and their signal nets, after the flow's
# pdngen, since global_connect skips instances that are marked.
source [file join [file dirname [info script]] shifters.tcl]

foreach inst [chb_shifters] {
  set_dont_touch [get_cells [$inst getName]]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [$net getSigType] == "SIGNAL" } {
      set_dont_touch [get_nets [$net getName]]
    }
  }
}
