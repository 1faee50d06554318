# Magic parasitic extraction of the six-tap macro's analogue part (issue 47), run by gtl/macrosim.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc pex_macro.tcl
# HIERARCHICAL (ext2spice hierarchy on): the macro's own wiring is extracted with R and C at the top
# level, each block instance stays a subcircuit call; gtl/macrosim.py keeps the top-level subcircuit
# and takes each block's definition from the block's own extraction (gtl/blockpex.py, with its
# npn13G2 and finger fix-ups), which a flat netlist of the macro could not get right (every tap's
# collectors are on the same two nets, the fix-up's key).
# Reads GTL_GDS, GTL_CELL, GTL_OUT from the environment.
set gds  $::env(GTL_GDS)
set cell $::env(GTL_CELL)
set out  $::env(GTL_OUT)
gds read $gds
load $cell
select top cell
extract do local
extract do resistance
extract all
ext2spice lvs
ext2spice hierarchy on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o $out
quit -noprompt
