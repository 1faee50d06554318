# PRE_CTS_TCL of pnr/config.mk.  CTS's repair_clock_inverters traces the clocks through the
# latch-mux's CLK->Z arc (it does not read set_sense -stop_propagation) and takes the tap driver
# inverters after each last-stage latch-mux (utap*) for clock inverters: it cloned all 36 of them
# under new names in issue 29's first run.  They carry data, not a clock; dont_touch keeps them
# out of CTS's repairs (pnr/cts_post.tcl lifts it when CTS is done).
foreach i [get_cells utap*] { set_dont_touch $i }
