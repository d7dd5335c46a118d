# Power grid of the project's blocks: VDD and VSS on the kit's Metal1 rails,
# joined by Metal4 stripes that keep clear of the shifter column. The flow runs
# pdngen after this, and post_place.tcl draws VDDL once the shifters are placed.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VDDL} -pin_pattern {^VDDL$} -power
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins

# A via stack on the VSS rail inside the column would land on a VDDL foot, so
# the stripes start past the column.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
set column [$block findRegion shifter_column]
if { $column == "NULL" } {
  error "pdn: no shifter_column region"
}
set column_end [expr {[[lindex [$column getBoundaries] 0] xMax] - [$core xMin]}]
set stripe_offset [expr {double($column_end) / $dbu + 2.4}]
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -spacing {2.4} -pitch {9.6} \
  -offset $stripe_offset -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
