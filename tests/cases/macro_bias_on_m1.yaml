# DELIBERATE TEST BUG (issue 46): a bias strap moved to Metal1: the top part of gtl_tx6's IB0 riser
# (Metal4, x 154.48..154.88) between y 114.3 and 116.8 replaced by a 0.40 um Metal1 run from y 113.9
# (0.5 above the tail row's top VSS rail at 113.4) to 117.2 (below the IB0 pin at 117.4), joined to
# the Metal4 left at both ends by Via1-Via2-Via3 stacks (0.40 pads): connectivity kept.
case: macro_bias_on_m1
why: >-
  Bias distribution runs on Metal3 and above (project rule BIAS.b: a Metal1/Metal2 piece of a bias
  net is a local drop of at most 3 um).  This 3.3 um Metal1 run is legal to the kit and keeps the
  netlist, so only the project deck can catch it: BIAS.b, and only BIAS.b; kit DRC and LVS still pass.
ops:
  - [cut, "50/0", 154.40, 114.30, 154.96, 116.80]
  - [add, "8/0", 154.48, 113.90, 154.88, 117.20]
  - [add, "19/0", 154.585, 114.005, 154.775, 114.195]
  - [add, "10/0", 154.48, 113.90, 154.88, 114.30]
  - [add, "29/0", 154.585, 114.005, 154.775, 114.195]
  - [add, "30/0", 154.48, 113.90, 154.88, 114.30]
  - [add, "49/0", 154.585, 114.005, 154.775, 114.195]
  - [add, "19/0", 154.585, 116.905, 154.775, 117.095]
  - [add, "10/0", 154.48, 116.80, 154.88, 117.20]
  - [add, "29/0", 154.585, 116.905, 154.775, 117.095]
  - [add, "30/0", 154.48, 116.80, 154.88, 117.20]
  - [add, "49/0", 154.585, 116.905, 154.775, 117.095]
check: macro_deck
expect: BIAS.b
keep: [macro_lvs, macro_drc]
