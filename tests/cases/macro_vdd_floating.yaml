# DELIBERATE TEST BUG (issue 46): the tail row of gtl_tx6 left off VDD: a 2 um piece cut out of each of
# the five Metal4 VDD risers (x 160.6 + k x 53.76 um, k = 0..4, y 58..60) that tie the tails' VDD lines
# (their edge columns' NWell ties) to the macro's VDD through the blocks below them; the tails' VDD is
# then one net of its own, joined only tail to tail by the gap bridges.
case: macro_vdd_floating
why: >-
  A tail's VDD carries no device, only its edge columns' well ties, so the kit LVS's netlist
  simplification drops that net on both sides and a tail row left off the supply still matches
  (this copy keeps macro_lvs passing).  The project deck's PWR.a (each supply one net) must catch it,
  and nothing else.
ops:
  - [cut, "50/0", 160.30, 58.00, 160.90, 60.00]
  - [cut, "50/0", 214.06, 58.00, 214.66, 60.00]
  - [cut, "50/0", 267.82, 58.00, 268.42, 60.00]
  - [cut, "50/0", 321.58, 58.00, 322.18, 60.00]
  - [cut, "50/0", 375.34, 58.00, 375.94, 60.00]
check: macro_deck
expect: PWR.a
keep: [macro_lvs]
