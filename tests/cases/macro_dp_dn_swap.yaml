# DELIBERATE TEST BUG (issue 46): the six-tap macro gtl_tx6 built from a copy of its taps with tap 2's
# sign flipped (-1 -> +1), so the generator wires TAP2 to the tap's DP and TAP2_N to its DN: the
# post1 tap's DP/DN swapped at the macro level.  Compared with the GOOD top-level schematic.
case: macro_dp_dn_swap
why: >-
  A tap's sign is made only in the macro's wiring (DP/DN to TAPk or TAPk_N); a swapped pair is a
  coefficient of the wrong sign that no tap block check can see.  Kit LVS against the good
  schematic must fail, naming that tap's input nets.
description:
  demo: {taps.2.sign: 1}
check: macro_lvs
expect: [TAP2, TAP2_N]
