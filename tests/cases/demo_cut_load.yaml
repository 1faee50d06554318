# Planted fault for the release-0.3 demonstrator (demo/bench.py, tests/test_demo.py):
# one collector load of the shared termination cut -- the extracted gtl_term_rppd_5m block's OUTN
# pin is left open in the macro netlist, so its OUTN rppd no longer loads the OUTN collectors
# (only the far-end termination does).  The swing check (patterns 010 and 111 vs the 33 mW 12.5 Gbps BiCMOS transmitter paper's
# formulas from the simulated tap currents) must fail at every CI corner.
case: demo_cut_load
check: demo_swing        # run by tests/test_demo.py / demo/report.py (gtl/damage.py skips this check)
instance: load           # demo/bench.py instance name: load, or tapTAP0 .. tapTAP5
pin: OUTN
must_fail: swing
