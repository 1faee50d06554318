# Issue 5: every gtl_inv_2 instance removed from a copy of the routed DEF.  The coverage check
# (every row cell placed, every instance of ours kept) must name gtl_inv_2.
case: pnr_cover_drop
check: pnr_cover
drop_master: gtl_inv_2
