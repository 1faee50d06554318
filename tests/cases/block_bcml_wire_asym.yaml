# Project rule SYM.b (wires): a Metal3 stub added to the OUTP collector of gtl_tap_bcml_2m only
# (an extra load on one half of the pair).
case: block_bcml_wire_asym
block: gtl_tap_bcml_2m
ops: [[add, "30/0", 7.40, 4.885, 7.80, 5.60]]
check: blk_deck
expect: SYM.b
