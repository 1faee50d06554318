# gtl_inv_1 with a Metal1 strip 0.03 um inside its right edge: legal alone, but abutted to its own
# flipped copy or a kit cell the two shapes sit 0.06 um apart (M1.b 0.18).  Abutment DRC must fail.
case: inv_m1_at_edge
cell: gtl_inv_1
layout: [add, 8/0, 1.25, 0.9, 1.41, 1.5]
check: abut
