# PRE_GLOBAL_ROUTE_TCL of pnr/config.mk (sourced by ORFS's global_route.tcl before its repairs).
# ORFS's scripts/variables.yaml lists MATCH_CELL_FOOTPRINT for the stages floorplan, place, cts and
# route but not grt, so `erase_non_stage_variables grt` drops it and the post-global-route
# repair_design / repair_timing run without -match_cell_footprint: in issue 29's first run that
# repair_timing sized one of our gtl_inv_2 up to sg13g2_inv_4 (pnr_cover names it).  The platform
# sets it (platforms/ihp-sg13g2/config.mk: MATCH_CELL_FOOTPRINT = 1); this puts it back for grt.
set ::env(MATCH_CELL_FOOTPRINT) 1
