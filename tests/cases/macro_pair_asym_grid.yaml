# DELIBERATE TEST BUG (issue 46): tap 0's OUTN riser in gtl_tx6 moved 0.005 um (one grid step) to the right (away from
# the tap): its Metal4 (x 145.05..145.85, down to the OUTN bus), its Via3 / Via4 and its Metal3 link
# from the tap's OUTN pin, so connectivity is kept; the OUTP riser on the other side stays.
# SYM.c compares shapes exactly (no tolerance): one grid step is just past it (macro_pair_asym keeps
# the larger move of 0.18 um, the most the VSS stack 0.40 um beside the riser leaves before a short).
case: macro_pair_asym_grid
why: >-
  The shared output pair must stay mirror-symmetric around every tap (project rule SYM.c): an OUTN
  drop further out than its OUTP partner loads the two outputs differently.  The netlist is
  unchanged, so LVS still matches and only the deck's SYM.c (and nothing else) must report it.
ops:
  - [move, "30/0", 134.90, 57.30, 146.00, 57.90, 0.005, 0.0]
  - [move, "49/0", 145.00, 57.40, 146.00, 57.80, 0.005, 0.0]
  - [move, "50/0", 144.95, 30.90, 146.00, 57.90, 0.005, 0.0]
  - [move, "66/0", 145.00, 31.50, 146.00, 32.50, 0.005, 0.0]
check: macro_deck
expect: SYM.c
keep: [macro_lvs]
