# The request's planted fault on the blocks: the same cut collector load (gtl_term_rppd_2m, OUTP head
# Via1 row removed), extracted and used as the loads of the extracted BCML tap gtl_tap_bcml_2m: the
# swing check (taps/checks.py, rerun on the extracted blocks) must fail.
case: block_term_cut_load_swing
block: gtl_term_rppd_2m
ops: [[cut, "19/0", 5.20, 2.80, 7.40, 3.30]]
check: blk_ext_load
tap: gtl_tap_bcml_2m
expect: "check swing"
