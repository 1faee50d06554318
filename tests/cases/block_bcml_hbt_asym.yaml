# Project rule SYM.a (devices): Q_N of gtl_tap_bcml_2m moved 0.48 um to the right: the pair no
# longer mirrors about the block's centre line.
case: block_bcml_hbt_asym
block: gtl_tap_bcml_2m
ops: [[move_inst, "^npn13G2", 1, 0.48, 0.0]]
check: blk_deck
expect: SYM.a
