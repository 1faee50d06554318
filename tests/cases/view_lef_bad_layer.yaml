# LEF: the A pin of a copy of gtl_inv_1.lef put on an undefined layer (Metal9): openroad warns
# (ODB-0176) and our checker flags a pin off Metal1.
case: view_lef_bad_layer
check: views   # run by tests/test_views.py; the checks that must catch it are under catch
kind: lef
cell: gtl_inv_1
pin: A
layer: Metal9
catch: [lef, lef_openroad]
