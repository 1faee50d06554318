# IO_CONSTRAINTS of pnr/config.mk (ORFS floorplan): the row part's pins where the six-tap macro
# gtl_tx6 (issue 46) picks them up.  The tap outputs leave on the right edge in tap order, each TAPt
# beside its TAPt_N (Metal3, the platform's horizontal pin layer), towards the analogue column;
# the clock, reset and scan inputs on the left edge.
set_io_pin_constraint -region right:* -order -group -pin_names {TAP0 TAP0_N TAP1 TAP1_N TAP2 TAP2_N TAP3 TAP3_N TAP4 TAP4_N TAP5 TAP5_N}
set_io_pin_constraint -region left:* -group -pin_names {CLK RESET_B SCE SCD}
