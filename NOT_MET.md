# Figures not met

Every figure the project states (a limit, a goal in a report or an issue, a ratio against the kit, a
figure of the request, an entry of our Liberty) that the committed numbers show it does not meet yet.
One row per figure: what is stated (target), what was measured, and where (repo-relative files and
their section; "issue N" where the measurement was made in an issue).

- `make test` prints this list at the end (`python -m gtl.notmet`).
- A row that a check reads names its figures exactly, each a key in its figure cell:
  `<check>: `<subject>/<item> <bound>`` (checks: route, access, pins, gcd, lib_bench, footprint, pnr_rate;
  the tag a whole word), the bound being the measured value with its side: `<= V` (larger is worse),
  `>= V` (smaller is worse), `in LO..HI` (a signed value) or `= NAME`.  One row per key; a key in
  two rows, or one a check cannot read, is an error naming the lines (gtl/notmet.py).
- That check's failure passes as a listed miss only when the failure is that figure and its value is
  no worse than the row's.  A crash, a missing or unparsed report, another item of the same subject,
  or a worse value still fails; a listed figure now met fails as "met now" (remove the row); a listed
  figure the check did not measure fails.  Every other row excuses nothing: every check passes or
  fails on its own.
- No release is cut while the table holds a row: `python -m gtl.notmet --release` exits 1 and names
  the rows.
- To remove a row: meet the figure, and show the measurement in the commit that removes it (the
  regenerated report or the check's record, with the number). Do not move a target to meet a number.
  A figure found to be missed goes in as a row, with its measured value and where.

| figure | target | measured | where |
|---|---|---|---|
| extracted BCML tap 20-80 % edge, 5 mA, 50 fF, tt 27 C | <= 8 ps | gtl_tap_bcml_5m 18.5 / 18.3 ps rise / fall since the inverters' pin redraw (issue 39; 18.2 / 18.0 before; issue 23's own bench: 18.6 / 18.2 ps) | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables, gtl_tap_bcml_5m) |
| extracted BCML tap 20-80 % edge, 2 mA, 50 fF, tt 27 C | <= 12 ps | gtl_tap_bcml_2m 19.9 / 19.7 ps rise / fall since the inverters' pin redraw (issue 39; 19.6 / 19.3 before; issue 23's own bench: 19.9 / 19.5 ps) | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables, gtl_tap_bcml_2m) |
| BCML tap against the pure-MOS tap, equal swing and tail, extracted, tt 27 C | BCML at least 30 % faster than C3MOS at 2 mA and at 5 mA | 5 mA: 18.5 vs 23.2 ps rise at 50 fF (20 % faster); 2 mA: 19.9 vs 16.7 ps (19 % slower; 12 % slower at 70 fF: 21.0 vs 18.7 ps), since the inverters' pin redraw (issue 39; before: 21 % faster / 18 % slower); issue 23: 23 % faster / 9-15 % slower | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables), reports/taps/taps.md (“A Low Switching Time BiCMOS CML Transmitter” Table 1 beside ours: +27 % / -9 % schematic) |
| maximum NRZ rate of the BCML tap, 5 mA | >= 40 Gb/s (PRBS7 eye keeps 80 % of the swing) | 20.0 Gb/s extracted (25.0 schematic) at 50 and 70 fF, 27 C; issue 23: 20.6-21.5 Gb/s | stated: issue 23, Deliver 3; measured: reports/blocks.md (Measured tables, gtl_tap_bcml_5m, max rate) |
| tap differential swing over PVT, -40 to 125 C, rails +-10 % | 600 mV (2 x swing_se) within +-10 %, the request's figure as issue 14 reads it (taps/checks.py allows +-20 %) | 501-665 mV (-16.5 % / +10.8 %) over the schematic sweep (worst: BCML 5 mA 501 mV at -40 C); extracted blocks worst -10.6 % (gtl_tap_bcml_5m) | stated: taps/design.yaml (swing_se), issue 14, Deliver 3; measured: reports/taps/corners.md (swing min...max), reports/blocks_corners.md (worst swing deviation) |
| first-iteration detailed-route violations touching gtl_dfrbp_1, per instance, ORFS with our cells vs kit-only | no worse than the kit's equivalent flop | 0.21 per gtl_dfrbp_1 vs 0.02 per sg13g2_dfrbpq_1 (first design), 0.63 vs 0.09 (gcd); whole blocks 284 vs 149 and 314 vs 119 violations; issue 39's gcd run (flops redrawn without Metal2): whole block 147 vs 119; issue 18's gcd run (the flop family's pins redrawn as Metal1 bars, synthesis now maps the kit's Q-only flops to gtl_dfrbpq_1 x35, reports/gcd.md): whole block 220 vs 119, mostly Metal2 spacing (141) and shorts (51); per instance not measured in gcd. In the router check's 28 contexts (gtl/routecheck.py route, issue 18) every flop of the family has 0 violations after the router's iteration 1, as the kit's (issue 44: the report that check read is written after iteration 1, not 0, so its "first-iteration" figure was iteration 1's; in the same contexts as the kit's since issue 44: 0 again) | stated: issue 19, Deliver 2; measured: issues 18 and 19 (pins in cells/dfrbp/gtl_dfrbp_1.lef) |
| characterisation cost of a flop per corner | at least 3 x lower than at 3b7c623: <= 383 CPU-s per flop and corner | gtl_dfrbp_1 2190 CPU-s, gtl_sdfrbp_1 12640 CPU-s at ffm40 (issue 13's full run, 8 ngspice jobs on 8 cores: every case of every arc at every point, every input edge in every state on a fresh instance, every case of every constraint; sdfrbp: arcs 4190, pins 2010, constraints 6450); 1150 CPU-s per flop before issue 13; issue 39's `make lib` of the two redrawn flops: 45 300 CPU-s for both at the three corners (6288 s, 8 ngspice jobs on 8 cores), 7550 CPU-s per flop and corner on average | stated: issue 21, Deliver 2; measured: issue 21, issue 13 (`make lib-full` log) |
| ORFS's own ihp-sg13g2 gcd, kit cells only, kit DRC of the merged GDS (gcd: `kit/drc/M1.b <= 1`) | 0 errors (both runs DRC 0, issue 39) | 1 error, M1.b (0.165 um against 0.18 um): the router's Via1 Metal1 pad on sg13g2_and2_1 pin A (a kit pin 0.105 um from its cell's left edge) against the Metal1 of the sg13g2_decap_4 abutting it, at x 102.72 um; kit cells, kit LEF and ORFS platform files only, none of ours (public issue IHP-Open-PDK#734 reports M1.b at the same and2_1 pin from the 0.42 um Metal2 tracks); LVS match, tt25 setup / hold WNS +0.381 / +0.295 ns | stated: issue 39, Deliver 3 (pnr/gcd.yaml limits); measured: issue 39 (`python -m pnr.gcd run kit`, OR_SEED 42, 2 cores) |
| Liberty of gtl_sermux2_1 against the independent bench, D1 hold (lib_bench: `gtl_sermux2_1/D1/hold/fall_constraint@ffm40 in 1..1.0142`) | within 5 % + 0.010 ns of the bench (gtl/libbench/tolerances.yaml, hold) | ffm40, D1 hold_rising fall_constraint (related CLK) at 0.25 ns data / 0.08 ns clock slew, worst case D0 = 0: Liberty -120.4 ps, bench -137.6 ps, a difference of 17.2 ps against 16.9 ps allowed, +1.0142 allowed differences (the Liberty on the pessimistic side); the other 962 entries at tt25/ss125/ffm40 within; the cell passed every entry before its redraw without Metal2 | stated: gtl/libbench/tolerances.yaml; measured: issue 39 (`make lib-bench-report` after `make lib` re-characterised the redrawn latch-mux, reports/lib_bench.md); the values in allowed differences: issue 44 (`python -m gtl.libbench run --cells <cell> --corners <corner>`, then the check's findings on lib/, the same Liberty) |
| Via1 access points per signal pin on the Metal2 track grids, least over every placement on the site grid (access: `gtl_sdfrbp_1/Q >= 1`, `gtl_sdfrbp_1/Q_N >= 0`, `gtl_sdfrbp_1/CLK >= 1`, `gtl_sdfrbp_1/D >= 0`, `gtl_sdfrbp_1/RESET_B >= 1`, `gtl_sdfrbp_1/SCD >= 0`, `gtl_sdfrbp_1/SCE >= 0`, `gtl_inv_1/Y >= 0`, `gtl_inv_1/A >= 0`, `gtl_inv_2/A >= 0`, `gtl_inv_4/A >= 0`, `gtl_inv_8/A >= 0`, `gtl_xor2_1/X >= 0`, `gtl_xor2_1/A >= 1`, `gtl_xor2_1/B >= 0`, `gtl_sermux2_1/Z >= 0`, `gtl_sermux2_1/D0 >= 1`, `gtl_sermux2_1/D1 >= 1`, `gtl_sermux2_1/CLK >= 1`) | at least 2 per signal pin (gtl/pinaccess.py, MIN_POINTS) | gtl_sdfrbp_1 Q 1, Q_N 0, CLK 1, D 0, RESET_B 1, SCD 0, SCE 0 (not redrawn: its Liberty was being re-characterised from its drawing in issue 18); gtl_inv_1 A 0, Y 0; gtl_inv_2 A 0 (Y 2); gtl_inv_4 A 0 (Y 4); gtl_inv_8 A 0 (Y 8); gtl_xor2_1 X 0, A 1, B 0; gtl_sermux2_1 Z 0, D0 1, D1 1, CLK 1 (issue 18 redrew the plain flops only: gtl_dfrbp_1 from Q 1, Q_N 0, CLK 1, D 1, RESET_B 1 to 2, 3, 2, 2, 2). The kit's cells by the same count: sg13g2_dfrbpq_1 D 0, Q 0, CLK 1, RESET_B 1; sg13g2_dfrbp_2 D 0, RESET_B 1, CLK 1, Q 2, Q_N 1; sg13g2_inv_1 A 0, Y 0 | stated: gtl/pinaccess.py; measured: issue 18 (`python -m gtl.pinaccess <cell>`, make test-route) |
| OpenROAD access points per pin-access context, our flops' D (drive 2) and gtl_dfrbp_1's Q_N against the kit's comparable pins, in the same 28 contexts (route: `gtl_dfrbp_1/Q_N >= 5.3928`, `gtl_dfrbp_2/D >= 4.4285`, `gtl_dfrbpq_2/D >= 4.4285`) | no fewer than the kit's comparable pin (gtl/routecheck.py, the router check), compared unrounded | gtl_dfrbp_2 and gtl_dfrbpq_2 D 124 access points over 28 patterns (4.4286 per context) against 172 (6.1429) for sg13g2_dfrbp_2 / sg13g2_dfrbpq_2 D (their D pin is larger than the drive-1 flops', where the kit has 84 and ours passes); gtl_dfrbp_1 Q_N 151 (5.3929) against sg13g2_dfrbp_1 Q_N 154 (5.5000): found when the kit's cell was moved into our rows (issue 44; in rows of its own, 0.24 um off in track phase, it had 150 and ours passed); every other pin of the flops at or above the kit's; no violation left after routing, 0 after the router's iteration 1 at ours and the kit's; gtl.pinaccess counts D 2 and Q_N 3 on both track grids | stated: gtl/routecheck.py; measured: issue 44 (`python -m gtl.routecheck kit-ref`, then `python -m gtl.routecheck route <cell>`, seed 42, 28 contexts; issue 18 for D in the old contexts) |
| Liberty footprints group the drives of one function, and no two functions share one (footprint: `gtl_sdfrbp_1/cell_footprint@tt25 = gtl_dfrbp`, `gtl_sdfrbp_1/cell_footprint@ss125 = gtl_dfrbp`, `gtl_sdfrbp_1/cell_footprint@ffm40 = gtl_dfrbp`) | the scan flop under its own footprint, as the kit's sdfrbp (tests/test_views.py, test_footprints_group_the_drives_of_one_function) | gtl_sdfrbp_1's Liberty says cell_footprint gtl_dfrbp, the plain flops' (the family's default): its own footprint in its description makes its Liberty stale, and issue 18's re-characterisation of it (unchanged layout, 7 ngspice jobs at low priority beside the new flops') was stopped unfinished, tt25 done and ss125 in part, so that the new flops' Liberty and reports could finish; the resizer does not swap it for gtl_dfrbp_1/_2, whose pins differ | stated: issue 18, Deliver 2; measured: lib/gtl_stdcell_*.lib (gtl_sdfrbp_1 cell_footprint) |
| Liberty of gtl_dfrbp_2 against the independent bench, the reset arcs (lib_bench: `gtl_dfrbp_2/Q_N<-RESET_B/delay/cell_rise@tt25 in 1..1.1340`, `gtl_dfrbp_2/Q_N<-RESET_B/delay/cell_rise@ss125 in 1..1.1520`, `gtl_dfrbp_2/Q_N<-RESET_B/delay/cell_rise@ffm40 in 1..1.1000`, `gtl_dfrbp_2/Q<-RESET_B/power/fall_power@ffm40 in 1..1.4102`) | delay within 5 % + 0.002 ns, internal power within 10 % + 0.0003 pJ of the bench (gtl/libbench/tolerances.yaml) | Q_N <- RESET_B (preset, Q_N rising) cell_rise: Liberty 5.3-6.1 % slower than the bench at 20 points over tt25, ss125 and ffm40 (worst tt25 0.5258 vs 0.4954 ns at 0.0186 ns, 0.0468 pF); in allowed differences (Liberty - bench over 5 % + 0.002 ns): +1.0009..+1.1339 at tt25 (7 points), +1.0214..+1.1520 at ss125 (8), +1.0406..+1.0999 at ffm40 (5); RESET_B fall power at ffm40: Liberty 0.05227 vs bench 0.04544 pJ (+15 %, +1.4102 allowed differences) at 2.507 ns, 0.6 pF; both on the pessimistic side; every other of the 936 entries within; gtl_dfrbp_1 (the same circuit at drive 1) passes every entry | stated: gtl/libbench/tolerances.yaml; measured: issue 18 (`make lib-bench-report` after `python -m gtl.views lib` characterised the new flops, reports/lib_bench.md); the values in allowed differences: issue 44 (`python -m gtl.libbench run --cells <cell> --corners <corner>`, then the check's findings on lib/, the same Liberty) |
| Liberty of gtl_dfrbpq_2 against the independent bench, Q transition at reset (lib_bench: `gtl_dfrbpq_2/Q<-RESET_B/transition/fall_transition@tt25 in -1.0311..-1`, `gtl_dfrbpq_2/Q<-RESET_B/transition/fall_transition@ss125 in -1.0998..-1`) | within 8 % + 0.002 ns of the bench (gtl/libbench/tolerances.yaml, transition) | Q <- RESET_B (clear, Q falling) fall_transition at 0.05 ns, 0.015 pF (a point between the table's grid points): Liberty 0.08511 vs bench 0.09501 ns at tt25 (-10.4 %), 0.1346 vs 0.15 ns at ss125 (-10.3 %), the Liberty optimistic (-1.0310 and -1.0998 allowed differences); every other of the 672 entries within | stated: gtl/libbench/tolerances.yaml; measured: issue 18 (`make lib-bench-report`, reports/lib_bench.md); the values in allowed differences: issue 44 (`python -m gtl.libbench run --cells <cell> --corners <corner>`, then the check's findings on lib/, the same Liberty) |
| CI on two cores: `.ci/run` on a fresh clone, empty HOME, NPROC=2 on two cores, every check kept | within 30 minutes (1800 s) on 2 cores (issue 31, Deliver 5) | a4053c2 (issue 31's tree): 7053 s on 2 cores (`taskset -c 0,1`), every one of the 539 records passing, on an 8-core machine whose other six cores ran e125421's CI and this issue's work; the cost table of that run: 13 819 CPU-s of recipes, lib_bench's 6046 ngspice runs at tt25 and ss125 alone 6924 CPU-s and 5777 s wall (half of the run), then the router check 1028, gcd 901, char_accuracy 852, the LVS damaged copies 701 CPU-s. The run ended FAILED on a test-unit ordering race (tests/test_timing_fresh.py before build/kitcells existed), fixed in 37ad079. e125421: 4512 s on 2 cores (issue 18's closing run); 11 126 s on 2 cores under the same kind of load (issue 31) | stated: issue 31, Deliver 5; measured: issue 31 (`.ci/run` on fresh clones, build/cost/ci.tsv, `python -m gtl.cost --ledger build/cost/ci.tsv`), issue 18 (stop 42) |
| signed-off bit rate of the routed row part `txrow` at ss125, the shortest period of the rate search (pnr_rate: `txrow/rate@ss125 >= 0.4878`) | >= 2.5 Gb/s at ss125 (issue 29, Deliver 2; pnr/block.yaml targets.rate_gbps) | 0.488 Gb/s: closes at 2.05 ns (setup WNS +0.001 ns), fails at 2.00 ns (-0.039 ns); critical path CLK -> udiv2/Q (c2, 352 ps) -> c2 clock buffers (128 + 151 ps) -> umuxf1 CLK->Z (gtl_sermux2_1, 456 ps) -> gtl_inv_1 -> gtl_inv_2 -> gtl_inv_2 -> port buffer -> TAP1_N against the 0.2 x period output delay; a faster last stage (a drive-2 latch-mux) is not built | measured: issue 29 (`python -m pnr.rate`; issue 46's pin order, pnr/io.tcl); reports/pnr.md |
| signed-off bit rate of the routed row part `txrow` at tt25 (pnr_rate: `txrow/rate@tt25 >= 0.7692`) | >= 5 Gb/s at tt25 (issue 29, Deliver 2; pnr/block.yaml targets.rate_gbps) | 0.769 Gb/s: closes at 1.30 ns (setup WNS +0.004 ns), fails at 1.25 ns (-0.036 ns); the same path (udiv2 222 ps, umuxf1 CLK->Z 288 ps -> TAP1_N) | measured: issue 29 (`python -m pnr.rate`; issue 46's pin order); reports/pnr.md |
| the macro simulation's wiring and supplies as Magic extracts them: the macro's wires with their resistance, the supply straps and rails (issue 47, Deliver 1: "Magic RC of the analogue part and its wiring") | every wire of the macro with its R and C in the deck, the rails through their extracted network | the deck (gtl/macrosim.py) holds each block's own Magic RC, the routed TAP nets' R and C inside the row part (SPEF), and the macro's wiring as capacitance only (171 capacitors: Magic of the wires alone gives no resistance for a wire without devices, and a flat extraction of the analogue part cannot keep the npn13G2 fix-up, keyed by collector net, right: every tap's collectors are on OUTP/OUTN); VCC, VDD and VSS are ideal at every block | stated: issue 47, Deliver 1; measured: issue 47 (reports/macro_sim.md) |
| ORFS as installed keeps the platform's footprint rule in every sizing stage ($FLOW_HOME/scripts/variables.yaml, a file of ORFS) | MATCH_CELL_FOOTPRINT (platforms/ihp-sg13g2/config.mk: 1) reaches every repair_design / repair_timing | variables.yaml lists it for floorplan, place, cts and route but not grt, so the post-global-route repairs run without -match_cell_footprint (5_1_grt.log of txrow and of both gcd runs); in txrow it sized one gtl_inv_2 up to sg13g2_inv_4. txrow puts it back (pnr/grt_footprint.tcl); pnr/gcd.py's runs do not yet (their per-function counts of our cells still hold) | found: issue 29 (the first routed run of the rebuilt row part) |
| OpenROAD's CTS clock-inverter repair honours the SDC's set_sense -stop_propagation | the clock stops at the latch-mux output Z (pnr/block.py sermux_sdc) | repair_clock_inverters follows the clock through gtl_sermux2_1's CLK->Z arc and cloned all 36 tap inverters of txrow under new names; worked around by pnr/cts_pre.tcl / cts_post.tcl (dont_touch on the tap drivers during CTS); OpenROAD not changed | found: issue 29 (the first routed run of the rebuilt row part) |
| far-end differential eye through 14 in of FR4 stripline at 12.5 Gb/s, channel-fitted coefficients, tt27 (farend: `fr4_14in/eye@12.5 >= 74.722`) | >= 120 mV (“A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane applications”, abstract; demo/channel.yaml targets) | 74.72 mV with the fitted set -0.50 / +5.00 / -2.00 / -0.25 / 0 / 0 mA (today's set 55.5 mV, the main tap alone closed at -39.0 mV), all at the demonstrator's 7.75 mA total: 12.71 dB of loss at 6.25 GHz leaves a main cursor of 209 mV differential for the whole current; post1 is held at its block's 2 mA | stated: issue 30, Deliver 4; measured: issue 30 (`make test-farend`, reports/farend.md) |
| peak-to-peak jitter of the far-end zero crossings, same line, rate and set (farend: `fr4_14in/jitter@12.5 <= 28.14`) | <= 24 ps (the same abstract; demo/channel.yaml targets) | 28.14 ps (eye width 51.9 ps of the 80 ps symbol); today's set 37.0 ps | stated: issue 30, Deliver 4; measured: issue 30 (`make test-farend`, reports/farend.md) |
| the transmitter's power at 12.5 Gb/s with its feed: taps, bias and the CMOS row part that makes the tap streams | < 33 mW (the same abstract; demo/channel.yaml targets) | not measured: the taps, their tails and bias and the tap drivers take 10.45 mW (fitted set; 9.00 to 11.27 mW over the sets and rates), judged by the check as `power_taps@12.5`; the feed, the routed row part `txrow`, signs off at 0.769 Gb/s at tt25 (reports/pnr.md) and has not been simulated at 12.5 Gb/s, so its power there is in no figure | stated: issue 30, Deliver 4; measured: issue 30 (`make test-farend`, reports/farend.md) |
