# Planted fault (issue 3): the same select/data swap in a copy of the layout-independent schematic
# (CDL).  Kit LVS of the built layout against this copy must fail (proofs/faults.py).
case: proof_sermux_swap_cdl
cell: gtl_sermux2_1
check: lvs_swap
swap: [CLK, D0]
