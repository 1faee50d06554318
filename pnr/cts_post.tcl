# POST_CTS_TCL of pnr/config.mk: the tap drivers are ordinary instances again for the later
# repairs (pnr/cts_pre.tcl says why CTS left them alone).
foreach i [get_cells utap*] { unset_dont_touch $i }
