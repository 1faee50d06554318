# DELIBERATE TEST BUG (issue 46), one that must PASS: tap 0's right TAP riser (its DN input, net TAP0;
# Metal4 x 144.45..144.75) moved 0.24 um towards the tap with its two Via3 and their pads, inside
# SYM.c's window around tap 0 (the tap widened by 2.35 um each side) -- the pair OUTP/OUTN untouched.
# SYM.c compares shapes exactly (an XOR, no tolerance), so there is no just-inside copy of the pair
# itself; this one shows the rule looks at the pair's two nets only.
case: macro_pair_other_net
why: >-
  SYM.c is about the shared output pair; an unrelated net inside the compared window (a TAP input
  riser) may sit asymmetrically.  The deck must pass (no SYM.c, nothing else) and LVS still match.
ops:
  - [move, "50/0", 144.40, 39.50, 144.80, 54.50, -0.24, 0.0]
  - [move, "49/0", 144.40, 39.50, 144.80, 54.50, -0.24, 0.0]
  - [move, "30/0", 144.40, 39.50, 144.80, 54.50, -0.24, 0.0]
check: macro_deck
must: pass
keep: [macro_lvs]
