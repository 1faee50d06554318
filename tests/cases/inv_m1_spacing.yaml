# A Metal1 tongue from gtl_inv_1's A pad to 0.095 um of the Y column (rule M1.b: 0.18 um).
case: inv_m1_spacing
cell: gtl_inv_1
layout: [add, 8/0, 0.665, 1.45, 0.75, 1.60]
check: drc
expect: M1.b
