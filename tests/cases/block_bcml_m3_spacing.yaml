# Kit DRC on a block: a Metal3 box 0.105 um from the OUTP pin of gtl_tap_bcml_2m (M3.b: 0.21 um).
case: block_bcml_m3_spacing
block: gtl_tap_bcml_2m
ops: [[add, "30/0", 6.00, 4.50, 6.85, 4.90]]
check: blk_drc
expect: M3.b
