# Issue 5: one of our instances given another of our cells in the block's LVS schematic
# (tap driver 3, gtl_inv_8 -> gtl_inv_4).  Kit LVS of the routed merged GDS must fail.
case: pnr_lvs_master_swap
check: pnr_lvs
cdl_master: [utapdrv3, gtl_inv_4]
