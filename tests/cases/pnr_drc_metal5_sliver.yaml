# Issue 5: a 0.10 x 0.10 um Metal5 square (below the minimum width) added into a copy of the
# merged GDS over tap driver 0.  The kit DRC of the block must report it.
case: pnr_drc_metal5_sliver
check: pnr_drc
near: utapdrv0
gds_box: [67, 0, 0.20, 1.50, 0.10, 0.10]
