# Issue 28: the block's sign-off SDC without any clock (only the loads and driving cells
# kept).  OpenSTA then times nothing and reports INF slacks; sign-off STA must fail for it.
case: pnr_sta_no_clock
check: pnr_sta
sdc_keep: ["^set_load", "^set_driving_cell"]
expect: no clock defined
