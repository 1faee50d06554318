# Project rule BIAS.b: the bias line H of gtl_tail_2m gets a 4.8 um Metal2 run under its Metal3 track
# (joined by a Via2 at the H pin): bias distribution on Metal2.
case: block_tail_bias_m2_run
block: gtl_tail_2m
ops: [[add, "10/0", 41.70, 9.575, 46.60, 9.875], [add, "29/0", 46.30, 9.63, 46.49, 9.82]]
check: blk_deck
expect: BIAS.b
