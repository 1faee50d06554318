# Issue 5 (issue 29: now tap 0's own last 2:1 stage): data inputs D0 and D1 of latch-mux umuxf0
# exchanged in a copy of the routed netlist (bit order within each pair reversed on TAP0).  The
# gate-level PRBS7 check must fail.
case: pnr_gls_sermux_swap
check: pnr_gls
netlist_pins: [umuxf0, D0, D1]
