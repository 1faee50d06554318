# Kit LVS on a block: the Via2 row joining Q_P's emitter to the E bar of gtl_tap_bcml_2m removed.
case: block_bcml_emitter_cut
block: gtl_tap_bcml_2m
ops: [[cut, "29/0", 6.80, 3.30, 8.90, 3.80]]
check: blk_lvs
