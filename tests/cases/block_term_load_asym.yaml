# Project rule SYM.a (loads): the OUTN rppd of gtl_term_rppd_2m moved up 0.20 um.
case: block_term_load_asym
block: gtl_term_rppd_2m
ops: [[move_inst, "^rppd", 1, 0.0, 0.20]]
check: blk_deck
expect: SYM.a
