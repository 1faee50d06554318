# Project rule HBT.b: Q_N of gtl_tap_bcml_2m turned by 90 degrees about its centre (kit issue #896:
# rotated HBTs extract wrong we/le in the kit's LVS).
case: block_bcml_hbt_rotated
block: gtl_tap_bcml_2m
ops: [[rotate_inst, "^npn13G2", 1]]
check: blk_deck
expect: HBT.b
