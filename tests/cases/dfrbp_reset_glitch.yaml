# gtl_dfrbp_1 without the RESET_B gating of its master input (MP22 removed, MN22's gate on VDD):
# the design as it stood before the fix of 2026-12-16.  Under reset with D = 1 the master is
# transparent while CLK = 0 (m2 = D), so a rising CLK lets m2 reach the slave before the keeper
# resets it and Q pulses to about 0.5 V although RESET_B is low.  The sim check's glitch test (the
# output held at one level by the model must stay within 10 % of VDD of that rail between samples)
# must catch it at tt and ss; a level-only comparison at the sample points does not.
case: dfrbp_reset_glitch
cell: gtl_dfrbp_1
check: sim
schematic_edits:
  - [MP22, delete]
  - [MN22, 1, VDD]
