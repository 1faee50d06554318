# Issue 5: input and output of one of our instances (tap driver 0) swapped in the block's
# LVS schematic.  Kit LVS of the routed merged GDS must fail.
case: pnr_lvs_pin_swap
check: pnr_lvs
cdl_pins: [utapdrv0, A, Y]
