# DELIBERATE TEST BUG (issue 46): tap 0's OUTN riser in gtl_tx6 moved 0.18 um to the right (away from
# the tap): its Metal4 (x 145.05..145.85, down to the OUTN bus), its Via3 / Via4 and its Metal3 link
# from the tap's OUTN pin, so connectivity is kept; the OUTP riser on the other side stays.
# Why 0.18 and not one site (0.48): since the Metal5 VSS / VDD straps (macro/tx6.rb), a Via1..Via4 VSS
# stack sits 2.45 um from each tap's edge, its 0.40 um Metal4 pad 0.40 um right of the OUTN riser
# (and the TAP riser 0.30 um left of it): a 0.48 um move either way shorts OUTN to VSS or to TAP0.
# 0.18 um keeps the kit's Metal3 / Metal4 spacing (0.21) to the stack.
case: macro_pair_asym
why: >-
  The shared output pair must stay mirror-symmetric around every tap (project rule SYM.c): an OUTN
  drop further out than its OUTP partner loads the two outputs differently.  The netlist is
  unchanged, so LVS still matches and only the deck's SYM.c (and nothing else) must report it.
ops:
  - [move, "30/0", 134.90, 57.30, 146.00, 57.90, 0.18, 0.0]
  - [move, "49/0", 145.00, 57.40, 146.00, 57.80, 0.18, 0.0]
  - [move, "50/0", 144.95, 30.90, 146.00, 57.90, 0.18, 0.0]
  - [move, "66/0", 145.00, 31.50, 146.00, 32.50, 0.18, 0.0]
check: macro_deck
expect: SYM.c
keep: [macro_lvs]
