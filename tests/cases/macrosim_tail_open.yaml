# DELIBERATE TEST BUG (issue 47): the main tap's tail (tail1, gtl_tail_5m) left off its tap -- its E pin
# open in the simulation deck (gtl/macrosim.py analog_part), so the main tap's emitters have no
# current.  Run on the analogue part, replaying the good run's TAP waveforms.
case: macrosim_tail_open
kind: macrosim
check: macro_sim
instance: tail1
pin: E
must_fail: coef
why: >-
  The swing formulas take the simulated tap currents, so a dead tap alone does not move the swing
  check (it reads 0 mA for that tap and agrees); the tail-current check (each within 10 % of its
  coefficient in demo/demo.yaml) must fail, at every CI corner.
