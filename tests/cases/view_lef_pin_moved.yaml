# LEF: the A pin rectangle of a copy of the committed gtl_inv_1.lef moved 0.24 um right, off its
# layout pin shape.  Our LEF checker (check 'lef') and the regeneration compare ('lef_regen') must
# both catch it; openroad alone would read it silently.
case: view_lef_pin_moved
check: views   # run by tests/test_views.py; the checks that must catch it are under catch
kind: lef
cell: gtl_inv_1
pin: A
move_um: [0.24, 0.0]
catch: [lef, lef_regen]
