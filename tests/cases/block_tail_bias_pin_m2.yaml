# Project rule BIAS.a: the IB pin of gtl_tail_2m (shape, pin mark and label) moved from Metal3 down to
# Metal2: a bias pin below Metal3.
case: block_tail_bias_pin_m2
block: gtl_tail_2m
ops: [[relayer, "30/0", "10/0", 45.50, 14.90, 46.80, 15.35], [relayer, "30/2", "10/2", 45.50, 14.90, 46.80, 15.35],
      [relayer, "30/25", "10/25", 45.50, 14.90, 46.80, 15.35]]
check: blk_deck
expect: BIAS.a
