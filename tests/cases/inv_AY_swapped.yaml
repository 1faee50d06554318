# gtl_inv_1 checked against a schematic whose A and Y are swapped (gtl_inv_1_AY_swapped.cdl).
case: inv_AY_swapped
cell: gtl_inv_1
schematic: gtl_inv_1_AY_swapped.cdl
check: lvs
