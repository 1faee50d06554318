# Planted fault for the release-0.3 demonstrator: the main tap's (TAP1) common emitter left open,
# so its tail no longer feeds the switch pair.  The swing formula is recomputed from the simulated
# tap currents, so the swing check alone cannot see a dead tap (it reads 0 mA for it and agrees);
# the coefficient check (each simulated tail current within coef_tol of demo/demo.yaml) must fail
# at every CI corner.
case: demo_tail_open
check: demo_swing        # run by tests/test_demo.py / demo/report.py (gtl/damage.py skips this check)
instance: tapTAP1
pin: E
must_fail: coef
