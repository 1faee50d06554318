# Issue 5: data inputs D0 and D1 of the final 4:1 latch-mux (umuxf) exchanged in a copy of the
# routed netlist (bit order within each pair reversed).  The gate-level PRBS7 check must fail.
case: pnr_gls_sermux_swap
check: pnr_gls
netlist_pins: [umuxf, D0, D1]
