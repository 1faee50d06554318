# Planted fault (issue 3): an inner node of the reset flop cut in the layout.  A copy of the built
# GDS loses the inner Metal1 polygon (no pin label, away from the rails) that joins the most device
# shapes (proofs/cut_inner_m1.py, run with $PYTHON_EXE); kit LVS against the good CDL must fail.
case: proof_dfrbp_inner_cut
cell: gtl_dfrbp_1
check: lvs_cut
