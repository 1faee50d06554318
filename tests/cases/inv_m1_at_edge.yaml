# gtl_inv_2 with a Metal1 strip 0.03 um inside its right edge: legal alone, but abutted to its own
# flipped copy or a kit cell the two shapes sit 0.06 um apart (M1.b 0.18).  Abutment DRC must fail.
case: inv_m1_at_edge
cell: gtl_inv_2
layout: [add, 8/0, 1.73, 0.6, 1.89, 1.2]
check: abut
