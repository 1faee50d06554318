# Figures not met

Every figure the project states (a limit, a goal in a report or an issue, a ratio against the kit, a
figure of the request, an entry of our Liberty) that the committed numbers show it does not meet yet.
One row per figure: what is stated (target), what was measured, and where (repo-relative files and
their section; "issue N" where the measurement was made in an issue).

- `make test` prints this list at the end (`python -m gtl.notmet`). Nothing else is skipped or
  waived because of it: every check still passes or fails on its own.
- No release is cut while the table holds a row: `python -m gtl.notmet --release` exits 1 and names
  the rows.
- To remove a row: meet the figure, and show the measurement in the commit that removes it (the
  regenerated report or the check's record, with the number). Do not move a target to meet a number.
  A figure found to be missed goes in as a row, with its measured value and where.

| figure | target | measured | where |
|---|---|---|---|
| gtl_sermux2_1 CLK-low min_pulse_width (lib_bench: `gtl_sermux2_1/CLK/min_pulse_width`) | the narrowest CLK-low pulse whose rising edge still captures D1 within 10 % push-out (Liberty within -3 % / +30 % of it) | 18.6 ps slew: Liberty 105 ps vs 208 ps (tt25, 0.51 x: the latch does not capture at the table's width), 157 vs 332 ps (ss125); 516 ps slew: 1673 vs 345 ps (4.85 x), 1842 vs 478 ps | stated: lib/gtl_stdcell_typ_1p20V_25C.lib, lib/gtl_stdcell_slow_1p08V_125C.lib (gtl_sermux2_1, pin CLK, min_pulse_width); measured: reports/lib_bench.md (min_pulse_width), issue 12 item 1 |
| gtl_dfrbp_1 / gtl_sdfrbp_1 CLK and RESET_B min_pulse_width at large slew (about 3.4 x slew: "edges do not overlap") (lib_bench: `gtl_dfrbp_1/CLK/min_pulse_width`, `gtl_dfrbp_1/RESET_B/min_pulse_width`, `gtl_sdfrbp_1/CLK/min_pulse_width`, `gtl_sdfrbp_1/RESET_B/min_pulse_width`) | the narrowest pulse that still captures (or clears) within 10 % push-out, Liberty at most +30 % over it | 516 ps slew, gtl_dfrbp_1 tt25: CLK high 1757 vs 279 ps (6.3 x), CLK low 1673 vs 448 ps (3.7 x), RESET_B low 1673 vs 478 ps (3.5 x); ss125 5.2 x / 3.1 x / 2.8 x; gtl_sdfrbp_1 the same; at 18.6 ps all within 2 % | stated: lib/gtl_stdcell_*.lib (min_pulse_width); measured: reports/lib_bench.md (min_pulse_width), issue 12 item 2, reports/char_accuracy.md |
| energy of the flops' and the serialiser's input edges in normal operation (lib_bench: `gtl_dfrbp_1/CLK/power`, `gtl_dfrbp_1/D/power`, `gtl_dfrbp_1/RESET_B/power`, `gtl_sdfrbp_1/CLK/power`, `gtl_sdfrbp_1/D/power`, `gtl_sdfrbp_1/RESET_B/power`, `gtl_sdfrbp_1/SCD/power`, `gtl_sdfrbp_1/SCE/power`, `gtl_sermux2_1/CLK/power`, `gtl_sermux2_1/D0/power`, `gtl_sermux2_1/D1/power`) | an internal_power group for every state the cell can be in (an input edge that moves no output charged its energy); datasheet: flop internal energy 0.50 x kit | no group: gtl_dfrbp_1 CLK fall 29.7 fJ (tt25), CLK rise that keeps Q 17.0 fJ, D edge with CLK low 13.8-14.0 fJ, RESET_B edges 10.6-14.5 fJ; gtl_sdfrbp_1 up to 29.2 fJ (SCE); gtl_sermux2_1 CLK fall 13.6 fJ, D1 10.1 fJ, D0 0.4 fJ; ss125 20-25 % less; each charged 0 by a power tool (141-flop block: 2.73 mW with ours vs 6.74 mW with the kit's, issue 12) | stated: lib/gtl_stdcell_*.lib (input pins' internal_power), reports/datasheet/summary.md; measured: reports/lib_bench.md (power), issue 12 item 3 |
| gtl_dfrbp_1 / gtl_sdfrbp_1 RESET_B clear energy (group without `when`) (lib_bench: `gtl_dfrbp_1/Q<-RESET_B/power`, `gtl_sdfrbp_1/Q<-RESET_B/power`) | the worst clear (the Liberty holds the worst case where no `when` separates the cases) | Liberty Q fall + Q_N rise 20.4 fJ; a clear with CLK high or D = 1 costs 32.5-33.5 fJ (tt25, 0.61-0.63 x), 25.7 vs 16.1 fJ (ss125) | stated: lib/gtl_stdcell_*.lib (pins Q, Q_N internal_power related RESET_B); measured: reports/lib_bench.md (power), issue 12 item 4 |
| gtl_sermux2_1 CLK-edge energy (lib_bench: `gtl_sermux2_1/Z<-CLK/power`) | Z's internal_power related CLK holds the worst case its `when` covers, and the CLK pin's group is not charged again on an edge that moves Z | CLK fall with D0 = 1 (Z rises) when the reopened latch flips: Liberty 11.3 fJ vs 20.9 fJ (tt25, 0.54 x; ss125 9.1 vs 16.6); CLK fall moving Z down charged Z fall_power plus the CLK pin's `!D0 & !D1` group: 20.5 vs 16.7 fJ (1.22 x) | stated: lib/gtl_stdcell_*.lib (gtl_sermux2_1, pins Z and CLK internal_power); measured: reports/lib_bench.md (power), issue 12 item 5 |
| gtl_xor2_1 internal power at 0.18-0.3 pF and at 2.5 ns slew (lib_bench: `gtl_xor2_1/X<-A/power`, `gtl_xor2_1/X<-B/power`) | energy of an output transition, within 10 % | 18.6 ps / 0.3 pF: Liberty -3.1 to -8.2 fJ, bench +3.4 to +7.8 fJ (tt25; ss125 -3.7 to +0.2 vs +2.8 to +6.1 fJ); 2.5 ns / 0.3 pF: 0.68-0.77 x | stated: lib/gtl_stdcell_*.lib (gtl_xor2_1 internal_power); measured: reports/lib_bench.md (power), issue 12 item 6 |
| leakage of gtl_xor2_1, gtl_dfrbp_1, gtl_sdfrbp_1, gtl_sermux2_1 (lib_bench: `gtl_xor2_1/-/leakage`, `gtl_dfrbp_1/-/leakage`, `gtl_sdfrbp_1/-/leakage`, `gtl_sermux2_1/-/leakage`) | the settled leakage of each state within 10 % (inverters: exact) | tt25: Liberty 1.3-2.5 x the settled value (gtl_dfrbp_1 `!CLK & !D & RESET_B & Q` 890 vs 521 pW; cell_leakage_power 844 vs 503 pW; gtl_xor2_1 `A & B` 360 vs 154 pW); ss125: up to 1.38 x (flops), 1.14 x (xor2) | stated: lib/gtl_stdcell_*.lib (leakage_power, cell_leakage_power); measured: reports/lib_bench.md (leakage), issue 12 item 7 |
| gtl_sermux2_1 leakage `when`s (lib_bench: `gtl_sermux2_1/-/leakage`) | one leakage_power group per state, its `when` naming the stored value | the 8 states with CLK = 1 each match two groups (`"!D0 & !D1 & CLK"` ... `"D0 & D1 & CLK"` twice: the two latch states), tt25 and ss125 | stated: lib/gtl_stdcell_*.lib (gtl_sermux2_1 leakage_power); measured: reports/lib_bench.md (leakage), issue 12 item 8 |
| output transitions at the smallest table load of gtl_xor2_1, gtl_sermux2_1, gtl_dfrbp_1, gtl_sdfrbp_1 (lib_bench: `gtl_xor2_1/X<-A/transition`, `gtl_xor2_1/X<-B/transition`, `gtl_sermux2_1/Z<-D0/transition`, `gtl_sermux2_1/Z<-CLK/transition`, `gtl_dfrbp_1/Q<-CLK/transition`, `gtl_dfrbp_1/Q_N<-CLK/transition`, `gtl_dfrbp_1/Q<-RESET_B/transition`, `gtl_dfrbp_1/Q_N<-RESET_B/transition`, `gtl_sdfrbp_1/Q<-CLK/transition`, `gtl_sdfrbp_1/Q_N<-CLK/transition`, `gtl_sdfrbp_1/Q<-RESET_B/transition`, `gtl_sdfrbp_1/Q_N<-RESET_B/transition`) | 20-80 % transition within 8 % | 1 fF, 18.6 / 96.6 ps slew: Liberty 1.15-1.56 x (gtl_dfrbp_1 CLK->Q rise 36.2 vs 24.8 ps tt25, 59.4 vs 38.7 ps ss125); the bench's own reading with 20 ps time steps was 23 % long, with 5 ps 1 % (the characteriser steps up to 100 ps) | stated: lib/gtl_stdcell_*.lib (rise/fall_transition, first load); measured: reports/lib_bench.md (transition), issue 12 |
| gtl_dfrbp_1 / gtl_sdfrbp_1 RESET_B -> Q / Q_N delay (lib_bench: `gtl_dfrbp_1/Q<-RESET_B/delay`, `gtl_dfrbp_1/Q_N<-RESET_B/delay`, `gtl_sdfrbp_1/Q<-RESET_B/delay`, `gtl_sdfrbp_1/Q_N<-RESET_B/delay`) | the worst clear (the table has no `when`): a reset with CLK high included | the table holds the CLK-low clear: Q fall 222 vs 300 ps with CLK high (tt25, 0.74 x: optimistic), 350 vs 467 ps (ss125); Q_N rise 0.88 x; at 18.6 ps slew and the 15 fF off-grid point | stated: lib/gtl_stdcell_*.lib (pins Q, Q_N, timing related RESET_B); measured: reports/lib_bench.md (delay), issue 12 |
| gtl_sdfrbp_1 SCD rise_capacitance_range (lib_bench: `gtl_sdfrbp_1/SCD/capacitance`) | the range covers the pin's charge-to-50 % capacitance in every state (within 10 %) | range 2.069-2.202 fF, the bench 1.80-2.20 fF (tt25; ss125 2.016-2.138 vs 1.76-2.14 fF) | stated: lib/gtl_stdcell_*.lib (gtl_sdfrbp_1 pin SCD); measured: reports/lib_bench.md (capacitance), issue 12 |
| extracted BCML tap 20-80 % edge, 5 mA, 50 fF, tt 27 C | <= 8 ps | gtl_tap_bcml_5m 18.2 / 18.0 ps rise / fall (issue 23's own bench: 18.6 / 18.2 ps) | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables, gtl_tap_bcml_5m) |
| extracted BCML tap 20-80 % edge, 2 mA, 50 fF, tt 27 C | <= 12 ps | gtl_tap_bcml_2m 19.6 / 19.3 ps rise / fall (issue 23's own bench: 19.9 / 19.5 ps) | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables, gtl_tap_bcml_2m) |
| BCML tap against the pure-MOS tap, equal swing and tail, extracted, tt 27 C | BCML at least 30 % faster than C3MOS at 2 mA and at 5 mA | 5 mA: 18.2 vs 23.0 ps rise at 50 fF (21 % faster); 2 mA: 19.6 vs 16.6 ps (18 % slower; 11 % slower at 70 fF); issue 23: 23 % faster / 9-15 % slower | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables), reports/taps/taps.md (Seed 000 Table 1 beside ours: +27 % / -9 % schematic) |
| maximum NRZ rate of the BCML tap, 5 mA | >= 40 Gb/s (PRBS7 eye keeps 80 % of the swing) | 20.0 Gb/s extracted (25.0 schematic) at 50 and 70 fF, 27 C; issue 23: 20.6-21.5 Gb/s | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables, gtl_tap_bcml_5m, max rate) |
| tap differential swing over PVT, -40 to 125 C, rails +-10 % | 600 mV (2 x swing_se) within +-10 %, the request's figure as issue 14 reads it (taps/checks.py allows +-20 %) | 501-665 mV (-16.5 % / +10.8 %) over the schematic sweep (worst: BCML 5 mA 501 mV at -40 C); extracted blocks worst -10.6 % (gtl_tap_bcml_5m) | stated: taps/design.yaml (swing_se), issue 14, Deliver 3; measured: reports/taps/corners.md (swing min...max), reports/blocks_corners.md (worst swing deviation) |
| first-iteration detailed-route violations touching gtl_dfrbp_1, per instance, ORFS with our cells vs kit-only | no worse than the kit's equivalent flop | 0.21 per gtl_dfrbp_1 vs 0.02 per sg13g2_dfrbpq_1 (first design), 0.63 vs 0.09 (gcd); whole blocks 284 vs 149 and 314 vs 119 violations | stated: issue 19, Deliver 2; measured: issues 18 and 19 (pins in cells/dfrbp/gtl_dfrbp_1.lef) |
| characterisation cost of a flop per corner | at least 3 x lower than at 3b7c623: <= 383 CPU-s per flop and corner | 1150 CPU-s (667 s on 2 cores) per flop and corner | stated: issue 21, Deliver 2; measured: issue 21 |
