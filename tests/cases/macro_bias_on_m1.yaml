# DELIBERATE TEST BUG (issue 46): a bias strap moved to Metal1: the top part of gtl_tx6's IB0 riser
# (Metal4, x 158.80..159.20) between y 91.62 and 94.12 replaced by a 0.40 um Metal1 run from y 91.22
# (0.5 above the tail row's top VSS rail at 90.72) to 94.52 (below the IB0 pin at 99.0), joined to
# the Metal4 left at both ends by Via1-Via2-Via3 stacks (0.40 pads): connectivity kept.
case: macro_bias_on_m1
why: >-
  Bias distribution runs on Metal3 and above (project rule BIAS.b: a Metal1/Metal2 piece of a bias
  net is a local drop of at most 3 um).  This 3.3 um Metal1 run is legal to the kit and keeps the
  netlist, so only the project deck can catch it: BIAS.b, and only BIAS.b; kit DRC and LVS still pass.
ops:
  - [cut, "50/0", 158.72, 91.62, 159.28, 94.12]
  - [add, "8/0", 158.80, 91.22, 159.20, 94.52]
  - [add, "19/0", 158.905, 91.325, 159.095, 91.515]
  - [add, "10/0", 158.80, 91.22, 159.20, 91.62]
  - [add, "29/0", 158.905, 91.325, 159.095, 91.515]
  - [add, "30/0", 158.80, 91.22, 159.20, 91.62]
  - [add, "49/0", 158.905, 91.325, 159.095, 91.515]
  - [add, "19/0", 158.905, 94.225, 159.095, 94.415]
  - [add, "10/0", 158.80, 94.12, 159.20, 94.52]
  - [add, "29/0", 158.905, 94.225, 159.095, 94.415]
  - [add, "30/0", 158.80, 94.12, 159.20, 94.52]
  - [add, "49/0", 158.905, 94.225, 159.095, 94.415]
check: macro_deck
expect: BIAS.b
keep: [macro_lvs, macro_drc]
