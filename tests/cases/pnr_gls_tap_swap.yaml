# Issue 5: the inputs of tap drivers 2 and 3 exchanged in a copy of the routed netlist (TAP2 and
# TAP3 swapped).  The gate-level check (taps one symbol apart) must fail.
case: pnr_gls_tap_swap
check: pnr_gls
netlist_swap: [utapdrv2, utapdrv3, A]
