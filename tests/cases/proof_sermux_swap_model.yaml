# Planted fault (issue 3): the 2:1 serialiser latch-mux's Verilog model with its select (CLK)
# and a data input (D0) crossed.  The PRBS7 chain built with this copy must mismatch the LFSR
# reference (proofs/prbs7.py).  The copy is made fresh by proofs/faults.py under build/damage/.
case: proof_sermux_swap_model
cell: gtl_sermux2_1
check: prbs7
swap: [CLK, D0]
