# Project rule BIAS.c: the bias input IB of gtl_tail_2m taken up on Metal3 and run 3.3 um along the
# block's top VSS rail (over it, not across it).
case: block_tail_bias_on_rail
block: gtl_tail_2m
ops: [[add, "30/0", 46.00, 15.00, 46.30, 30.34], [add, "30/0", 43.00, 30.10, 46.30, 30.34]]
check: blk_deck
expect: BIAS.c
