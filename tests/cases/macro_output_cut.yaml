# DELIBERATE TEST BUG (issue 46): a 2 um piece of the OUTP bus (Metal5, y 34..36) of gtl_tx6 removed
# between tap 0's OUTP riser (x 119.99) and the termination's (x 155.88): tap 0's collector is cut
# off the shared output.
case: macro_output_cut
why: >-
  The taps sum their currents only through the shared OUTP/OUTN buses; a cut bus leaves a tap (here
  the pre-cursor tap) driving nothing.  Kit LVS must fail with OUTP split.
ops: [[cut, "67/0", 130.0, 33.9, 132.0, 36.1]]
check: macro_lvs
expect: [OUTP]
