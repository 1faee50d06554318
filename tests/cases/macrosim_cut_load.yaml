# DELIBERATE TEST BUG (issue 47): the on-chip collector load of gtl_tx6 cut on the OUTP side -- the
# termination block's OUTP pin left open in the simulation deck (gtl/macrosim.py analog_part), so
# OUTP sees only the far-end R_L.  Run on the analogue part, replaying the good run's TAP waveforms.
case: macrosim_cut_load
kind: macrosim
check: macro_sim
instance: load
pin: OUTP
must_fail: swing
why: >-
  The 010 and 111 swings are R_L,eff times the tap currents; with one side's on-chip R_L gone that
  side's levels double and both swings leave the 10 % band, at every CI corner.
