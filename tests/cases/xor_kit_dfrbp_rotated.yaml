# The XOR check must recognise a kit cell under rotation: sg13g2_dfrbp_1 at R90.
case: xor_kit_dfrbp_rotated
cell: gtl_inv_1
kit_cell: sg13g2_dfrbp_1
orient: r90
check: xor
