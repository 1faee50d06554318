# Deliberate test bugs (issue 28): a fixed list of damaged schematic copies that gtl/lvsfaults.py
# writes for EVERY row cell (cells/*/cells.yaml), EVERY tap block (blocks/blocks.yaml) and the
# six-tap macro gtl_tx6 (issue 46) under build/damage/, never stored.  The layout is the good one;
# only the schematic copy is damaged.
# The macro's schematic is the LVS netlist gtl.macro writes (the top-level CDL + the row part's
# netlist + the blocks' CDL); its top has no devices, so its size faults damage the first device,
# in file order, of the first block subckt the top instantiates (Xrow is the row part, not a block:
# today Xtap0's gtl_tap_bcml_2m, device QP), and its swaps are on the gtl_tx6 `.subckt` line.
#   param  one device's size scaled: the first device of the subject's own schematic that has it
#          (MOS W = w, L = l; npn13G2 W = we, L = le; rppd W = w, L = l)
#   swap   two ports exchanged on the subject's `.subckt` line only (the body is unchanged):
#          first_two = the first two ports of the line (two signal ports; gtl_decap, which has
#          none, exchanges VCC and VDD), or two named ports
#   must   fail: our `lvs` check must fail, for `reason` (a failure for another reason is not a
#          catch; a size fault's reason names the damaged device: a parameter mismatch, or, where
#          KLayout cannot pair it at all -- gtl_decap, a circuit of one device -- that device left
#          unmatched); pass: the copy must match
# The tolerance: the kit deck sets none for these devices, so KLayout's default relative 1e-6
# applies (gtl/lvs.py REL_TOL): 1.2e-6 is just past it on each side, 0.8e-6 just inside.
case: lvs
kind: lvs_faults
check: lvs_faults
faults:
  - {name: w_over,       param: [W],    scale: 1.0000012, must: fail, reason: device parameters}
  - {name: w_under,      param: [W],    scale: 0.9999988, must: fail, reason: device parameters}
  - {name: l_over,       param: [L],    scale: 1.0000012, must: fail, reason: device parameters}
  - {name: l_under,      param: [L],    scale: 0.9999988, must: fail, reason: device parameters}
  - {name: inside_over,  param: [W, L], scale: 1.0000008, must: pass}
  - {name: inside_under, param: [W, L], scale: 0.9999992, must: pass}
  - {name: swap_signal,  swap: first_two,  must: fail, reason: port order}
  - {name: swap_supply,  swap: [VDD, VSS], must: fail, reason: port order}
