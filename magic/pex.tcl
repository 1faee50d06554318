# Magic parasitic extraction of one cell (R and C), run by gtl/pex.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc pex.tcl
# Reads GTL_GDS, GTL_CELL, GTL_CDL (port order), GTL_OUT from the environment.
set gds  $::env(GTL_GDS)
set cell $::env(GTL_CELL)
set out  $::env(GTL_OUT)
gds read $gds
load $cell
select top cell
# the schematic gives the port order; a schematic that does not read is an error, not a skip
if {[info exists ::env(GTL_CDL)]} {
    if {[catch {readspice $::env(GTL_CDL)} msg]} {
        puts stderr "pex.tcl: readspice $::env(GTL_CDL) failed: $msg"
        quit -noprompt
    }
}
# readspice loads every cell of the schematic it annotates and leaves the last one current: in a
# library GDS (the kit's, for build/kitcells/) that is another cell, so load ours again
load $cell
select top cell
extract do local
extract do resistance
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o $out
quit -noprompt
