# The XOR check must recognise a kit cell: sg13g2_inv_1 placed mirrored (M0) at an offset.
case: xor_kit_inv_mirrored
cell: gtl_inv_1
kit_cell: sg13g2_inv_1
orient: m0
check: xor
