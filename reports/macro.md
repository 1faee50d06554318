# The six-tap macro gtl_tx6 (release 0.3)

Written by `python -m gtl.macro report` (`make macro`; `make test` writes it under build/reports/ and
compares it with this copy).  The macro: the routed row part txrow (pnr/, reports/pnr.md) and the
analogue part -- six BCML taps with their coefficient tails, the rppd termination pair and the
decaps (blocks/, reports/blocks.md) -- in one layout drawn by macro/tx6.rb from macro/gtl_tx6.yaml
and the taps of demo/demo.yaml.

| tap | port | role | sign | tap block | tail block | coefficient |
|---|---|---|---|---|---|---|
| 0 | TAP0 | pre | -1 | gtl_tap_bcml_2m | gtl_tail_0m75 | 0.75 mA |
| 1 | TAP1 | main | +1 | gtl_tap_bcml_5m | gtl_tail_5m | 5 mA |
| 2 | TAP2 | post1 | -1 | gtl_tap_bcml_2m | gtl_tail_1m | 1 mA |
| 3 | TAP3 | post2 | -1 | gtl_tap_bcml_2m | gtl_tail_0m5 | 0.5 mA |
| 4 | TAP4 | post3 | -1 | gtl_tap_bcml_2m | gtl_tail_0m25 | 0.25 mA |
| 5 | TAP5 | post4 | -1 | gtl_tap_bcml_2m | gtl_tail_0m25 | 0.25 mA |

## Sign-off

| check | verdict | what it found |
|---|---|---|
| layout built | PASS | built |
| kit DRC (run_drc.py --no_density) | PASS | 0 errors (kit run_drc.py --no_density) |
| kit LVS (deep) against the layout-independent CDL | PASS | match (kit LVS deep: the top-level CDL, the row part's routed netlist with its cells' CDL, the blocks' CDL) |
| project deck (klayout/gtl_project.drc, macro mode) | PASS | 0 violations (HBT.a, HBT.b, SYM.c, PWR.a, BIAS.a, BIAS.b, BIAS.c) |
| LEF abstract (macro/gtl_tx6.lef) | PASS | CLASS BLOCK 438.30 x 100.00 um (= the prBoundary), 15 pins (17 shapes; Metal3: CLK, RESET_B, SCD, SCE; Metal4: IB0, IB1, IB2, IB3, IB4, IB5; Metal5: VCC; TopMetal1: VDD, VSS; TopMetal2: OUTP, OUTN, VDD, VSS), OBS 1172 rects on 7 layers (2 um tiles); equal to the committed macro/gtl_tx6.lef |
| top-level CDL (macro/gtl_tx6.cdl) | PASS | macro/gtl_tx6.cdl equals the regenerated one |
| Verilog model (macro/gtl_tx6.v) | PASS | macro/gtl_tx6.v equals the regenerated one |

### Damaged copies

Each must be caught by the check it names, for its own reason (tests/cases/macro_*.yaml; the LVS
fault list tests/cases/lvs_faults.yaml on the macro's schematic).

| case | verdict (the copy failed, or passed, as it must) | what the check said |
|---|---|---|
| macro_bias_on_m1 | PASS | gtl_tx6: caught: 12 op(s) on a copy of gtl_tx6.gds. macro_deck: caught: BIAS.b reported -- project deck: BIAS.b x1 at polygon: (158.8,91.22;158.8,94.52;159.2,94.52;159.2,91.22) | macro_lvs (must still pass): passes -- kit lvs: match | macro_drc (must still pass): passes -- kit drc: 0 errors |
| macro_dp_dn_swap | PASS | gtl_tx6: caught: built from a copy: demo/demo.yaml taps.2.sign: -1 -> 1. macro_lvs: caught: the mismatch names TAP2, TAP2_N and no other net -- kit lvs: kit LVS status FAIL: Netlists don't match; circuit(s) not matched: gtl_tx6=NoMatch; net $14 (layout) / TAP2 (schematic) Mismatch; net $15 (layout) / TAP2_N (schematic) Mismatch; subcircuit(s) not matched (layout / schematic instance, less its X): $17 / TAP2 |
| macro_output_cut | PASS | gtl_tx6: caught: 1 op(s) on a copy of gtl_tx6.gds. macro_lvs: caught: the mismatch names OUTP and no other net -- kit lvs: kit LVS status FAIL: Netlists don't match; circuit(s) not matched: gtl_tx6=NoMatch; 1 unmatched net(s): gtl_tx6:$9 / gtl_tx6:None; net $9 (layout) / None (schematic) Mismatch; net OUTP (layout) / OUTP (schematic) Mismatch; subcircuit(s) not matched (layout / schematic instance, less its X): $10 / TAP0 |
| macro_pair_asym | PASS | gtl_tx6: caught: 4 op(s) on a copy of gtl_tx6.gds. macro_deck: caught: SYM.c reported -- project deck: SYM.c x3 at polygon: (145.85,57.405;145.85,57.805;146.03,57.805;146.03,57.405) | macro_lvs (must still pass): passes -- kit lvs: match |
| macro_pair_asym_grid | PASS | gtl_tx6: caught: 4 op(s) on a copy of gtl_tx6.gds. macro_deck: caught: SYM.c reported -- project deck: SYM.c x3 at polygon: (145.85,57.405;145.85,57.805;145.855,57.805;145.855,57.405) | macro_lvs (must still pass): passes -- kit lvs: match |
| macro_pair_other_net | PASS | gtl_tx6: passes as it must: 3 op(s) on a copy of gtl_tx6.gds. macro_deck: passes (as it must) -- project deck: 0 violations (HBT.a, HBT.b, SYM.c, PWR.a, BIAS.a, BIAS.b, BIAS.c) | macro_lvs (must still pass): passes -- kit lvs: match |
| macro_vdd_floating | PASS | gtl_tx6: caught: 5 op(s) on a copy of gtl_tx6.gds. macro_deck: caught: PWR.a reported -- project deck: PWR.a x2 at polygon: (3.66,6.18;3.66,95.88;415.75,95.88;415.75,6.18) | macro_lvs (must still pass): passes -- kit lvs: match |
| lvs_gtl_tx6_inside_over | PASS | gtl_tx6: device QP (npn13G2 of .subckt gtl_tap_bcml_2m): W 0.07u -> 0.070000056u, L 0.9u -> 0.90000072u (x 1.0000008): match (as it must) |
| lvs_gtl_tx6_inside_under | PASS | gtl_tx6: device QP (npn13G2 of .subckt gtl_tap_bcml_2m): W 0.07u -> 0.069999944u, L 0.9u -> 0.89999928u (x 0.9999992): match (as it must) |
| lvs_gtl_tx6_l_over | PASS | gtl_tx6: device QP (npn13G2 of .subckt gtl_tap_bcml_2m): L 0.9u -> 0.90000108u (x 1.0000012): caught: kit LVS status FAIL: Netlists don't match; circuit(s) not matched: GTL_TAP_BCML_2M=NoMatch; device parameters: GTL_TAP_BCML_2M P (NPN13G2) MatchWithWarning: le 0.9 (layout) vs 0.90000108 (schematic) |
| lvs_gtl_tx6_l_under | PASS | gtl_tx6: device QP (npn13G2 of .subckt gtl_tap_bcml_2m): L 0.9u -> 0.89999892u (x 0.9999988): caught: kit LVS status FAIL: Netlists don't match; circuit(s) not matched: GTL_TAP_BCML_2M=NoMatch; device parameters: GTL_TAP_BCML_2M P (NPN13G2) MatchWithWarning: le 0.9 (layout) vs 0.89999892 (schematic) |
| lvs_gtl_tx6_swap_signal | PASS | gtl_tx6: .subckt line: CLK <-> RESET_B: caught: port order: .subckt gtl_tx6 RESET_B CLK SCD SCE OUTP OUTN IB0 IB1 IB2 IB3 IB4 IB5 VCC VDD VSS differs from macro/gtl_tx6.yaml (gtl/macro.py ports()) (CLK RESET_B SCD SCE OUTP OUTN IB0 IB1 IB2 IB3 IB4 IB5 VCC VDD VSS) |
| lvs_gtl_tx6_swap_supply | PASS | gtl_tx6: .subckt line: VDD <-> VSS: caught: port order: .subckt gtl_tx6 CLK RESET_B SCD SCE OUTP OUTN IB0 IB1 IB2 IB3 IB4 IB5 VCC VSS VDD differs from macro/gtl_tx6.yaml (gtl/macro.py ports()) (CLK RESET_B SCD SCE OUTP OUTN IB0 IB1 IB2 IB3 IB4 IB5 VCC VDD VSS) |
| lvs_gtl_tx6_w_over | PASS | gtl_tx6: device QP (npn13G2 of .subckt gtl_tap_bcml_2m): W 0.07u -> 0.070000084u (x 1.0000012): caught: kit LVS status FAIL: Netlists don't match; circuit(s) not matched: GTL_TAP_BCML_2M=NoMatch; device parameters: GTL_TAP_BCML_2M P (NPN13G2) MatchWithWarning: we 0.07 (layout) vs 0.070000084 (schematic) |
| lvs_gtl_tx6_w_under | PASS | gtl_tx6: device QP (npn13G2 of .subckt gtl_tap_bcml_2m): W 0.07u -> 0.069999916u (x 0.9999988): caught: kit LVS status FAIL: Netlists don't match; circuit(s) not matched: GTL_TAP_BCML_2M=NoMatch; device parameters: GTL_TAP_BCML_2M P (NPN13G2) MatchWithWarning: we 0.07 (layout) vs 0.069999916 (schematic) |

## Area

Macro: 438.30 x 100.00 um = 43830 um2 (its prBoundary).

| part | count | each (um) | area (um2) |
|---|---|---|---|
| row part txrow (die) | 1 | 100.00 x 100.00 | 10000 |
| gtl_tap_bcml_2m | 5 | 22.56 x 7.56 | 853 |
| gtl_tap_bcml_5m | 1 | 30.24 x 7.56 | 229 |
| gtl_tail_0m75 | 1 | 48.00 x 30.24 | 1452 |
| gtl_tail_5m | 1 | 48.00 x 30.24 | 1452 |
| gtl_tail_1m | 1 | 48.00 x 30.24 | 1452 |
| gtl_tail_0m5 | 1 | 48.00 x 30.24 | 1452 |
| gtl_tail_0m25 | 2 | 48.00 x 30.24 | 2903 |
| gtl_term_rppd_5m | 1 | 15.36 x 7.56 | 116 |
| gtl_decap | 4 | 21.60 x 7.56 | 653 |
| sum of the parts | | | 20560 |

The parts fill 47 % of the macro; the rest is wiring room (the TAP
wires and the output buses below the tap row, the tail gaps) and the space the row part's
floorplan leaves: its die is 100 x 100 um for a 3600 um2 core (pnr/config.mk), with its
power ring in the margin.

![gtl_tx6](macro_gtl_tx6.png)
