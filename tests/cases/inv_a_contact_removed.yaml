# gtl_inv_1's only contact of node A (the poly contact under the A pin) removed: A floats.
case: inv_a_contact_removed
cell: gtl_inv_1
layout: [cut, 6/0, 0.385, 1.45, 0.545, 1.61]
check: lvs
