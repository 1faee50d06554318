# DELIBERATE TEST BUG (issue 46): a 2 um piece of the OUTP bus (Metal5, y 55..57) of gtl_tx6 removed
# between tap 0's OUTP riser (x 115.67) and the termination's (x 151.56): tap 0's collector is cut
# off the shared output.
case: macro_output_cut
why: >-
  The taps sum their currents only through the shared OUTP/OUTN buses; a cut bus leaves a tap (here
  the pre-cursor tap) driving nothing.  Kit LVS must fail with OUTP split.
ops: [[cut, "67/0", 130.0, 54.9, 132.0, 57.1]]
check: macro_lvs
expect: [OUTP]
