# Project rule HBT.a: both npn13G2 of gtl_tap_bcml_2m moved 0.30 um towards each other (still a
# mirror-symmetric pair): their TRANS regions are 1.40 um apart, below the stated 2.00 um.
case: block_bcml_hbt_spacing
block: gtl_tap_bcml_2m
ops: [[move_inst, "^npn13G2", 0, 0.30, 0.0], [move_inst, "^npn13G2", 1, -0.30, 0.0]]
check: blk_deck
expect: HBT.a
