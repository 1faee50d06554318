# Issue 5: OpenSTA run without our Liberty.  sta only warns and black-boxes our cells (exit 0,
# their paths vanish); the sign-off STA must fail on it.
case: pnr_sta_no_liberty
check: pnr_sta
drop_liberty: gtl
