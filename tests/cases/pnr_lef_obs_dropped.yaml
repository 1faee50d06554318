# Issue 5: the Metal1 obstructions left out of a copy of the LEF the block uses for gtl_xor2_1 (was
# gtl_inv_4 until issue 39 redrew the inverters: all their Metal1 is now pin or rail, no OBS left).
# The LEF coverage check (every routing-layer shape of the layout shown as PIN or OBS) must fail.
case: pnr_lef_obs_dropped
check: pnr_lef
lef_drop_obs: [gtl_xor2_1, Metal1]
