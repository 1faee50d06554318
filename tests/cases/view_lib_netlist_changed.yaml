# Liberty freshness against the extracted netlist (lib/manifest.json, gtl.views.netlist_changed).
# Copies of a cell's extracted netlist are made fresh from the build by tests/test_views.py:
#  * reordered: the coupling capacitors in another order, each with its nodes swapped, and one
#    value changed in its 6th digit -- what two Magic runs on the same GDS differ by.  Must NOT be
#    reported as changed (a check that cries wolf on every CI machine is no check).
#  * scaled: one coupling capacitor 2 % larger.  Must be reported as changed.
case: view_lib_netlist_changed
check: views
cell: gtl_xor2_1
scale: 1.02
