# A GatPoly stub between two gates above the gate bar of gtl_inv_4, 0.10 um from each (rule Gat.b: 0.18 um).
case: inv_poly_spacing
cell: gtl_inv_4
layout: [add, 5/0, 0.84, 1.78, 1.02, 1.92]
check: drc
expect: Gat.b
