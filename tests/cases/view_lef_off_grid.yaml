# LEF: the Y pin of a copy of gtl_inv_2.lef shifted by 2 nm: off the 5 nm grid and off its layout
# shape; openroad reads it silently (notes/probe_pnr.md §2), our checker must not.
case: view_lef_off_grid
check: views   # run by tests/test_views.py; the checks that must catch it are under catch
kind: lef
cell: gtl_inv_2
pin: Y
move_um: [0.002, 0.0]
catch: [lef]
