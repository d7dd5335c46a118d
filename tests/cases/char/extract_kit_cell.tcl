# Extract one sg13g2_stdcell cell from the kit's GDS, for the characteriser's test against the kit's Liberty.
# magic -dnull -noconsole -rcfile <kit magicrc> extract_kit_cell.tcl, with CELL and OUT in the environment.

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load $::env(CELL)
select top cell

extract path $::env(OUT)
extract do local
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice -p $::env(OUT) -o $::env(OUT)/$::env(CELL).spice
quit -noprompt
