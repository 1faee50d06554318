# One collector load cut: the Via1 row joining the OUTN head of gtl_term_rppd_2m's right rppd to its
# Metal2/Metal3 pad removed.  The termination's DC test (R from VCC to OUTN) must fail.
case: block_term_cut_load
block: gtl_term_rppd_2m
ops: [[cut, "19/0", 5.20, 2.80, 7.40, 3.30]]
check: blk_ext
