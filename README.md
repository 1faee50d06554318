# GoTapLink

A cell library for the IHP SG13G2 130 nm SiGe BiCMOS open kit, built around one circuit idea: the
BiCMOS current-mode transmitter tap, where a minimum-length CMOS inverter drives an npn13G2 current
switch and symbol-spaced taps sum into a shared load for FIR pre-emphasis. Around it: the CMOS
pattern, serialiser and delay cells that feed it, in 3.78 um rows that abut `sg13g2_stdcell`.

## Commands

```
make          # the library a user receives: every cell's and block's GDS, LEF, Liberty (as lib/manifest.json allows), datasheets
make test     # every check (what CI runs: tt27 = 27 C typical and ss125 = 125 C slow)
make reports  # the studies' committed reports (below, each with its cost)
make corners  # the full PVT sweep (-40 ... 175 C)
```

They set themselves up on a fresh machine (`scripts/setup.sh`, idempotent, nothing read from or
written to `$HOME`): they check the kit and the tool variables, run `apt-get update` and install the
Debian packages the project uses (`make`; `time`, which ORFS times its steps with and the cost
ledger reads; `git`, for CI's clean clone and its work-tree check), and build a Python 3.11 venv
(`.venv`, pinned `requirements.txt`); any failed step stops with a message naming it. They need
`PDK_ROOT` (holding `ihp-sg13g2`), `FLOW_HOME` (OpenROAD-flow-scripts' `flow` folder) and
`PYTHON_EXE` (a Python with the `klayout` module, for the kit's `run_drc.py` / `run_lvs.py`).
GoTapLink is for `ihp-sg13g2` only: `make PDK=<another kit>`, or a `PDK_ROOT` without `ihp-sg13g2`,
is refused with a message naming both (a `PDK` left in the environment for other projects is
replaced by the Makefile). Use `make -jN` for N cores: N is also the most processes at work at once,
the pools inside recipes included (below).

`make` builds and checks nothing else: it writes the committed LEF of a cell or block only when the
layout changed it, re-characterises only the cells whose Liberty lib/manifest.json calls stale, and
rewrites a datasheet page only when its content changed; it ends with the summary table (what the
library holds, per cell and block) and the cost table. No target writes a committed file whose
content changed only in a run time, a core or job count (`gtl/reportfresh.py` write_if_changed).

The studies, each a named target (`make reports` runs them all), with the cost each report or run
states (one ngspice or KLayout thread a process):

| target | writes | cost, as stated where |
|---|---|---|
| `make logic-vs-kit` | reports/logic_vs_kit.md and its manifest reports/logic_vs_kit.json: our cells against the kit's, both extracted, in one deck | the report's run-time line (1955 CPU-s, 1073 s with 3 ngspice processes) |
| `make lib-bench-report` | reports/lib_bench.md: the independent Liberty check at tt25, ss125 and ffm40 | the report's cost lines: 1552 + 1964 + 1726 CPU-s (tt25, ss125, ffm40; tt25 and ss125 are in `make test`) |
| `make blocks-report` | reports/blocks.md: the tap blocks' checks, damaged copies and measured tables | the tap tables' simulations after `make test-blocks`; not timed |
| `make taps` | reports/taps/taps.md: the tap circuits' measured tables | the report's line: 2.4 min on 8 processes |
| `make demo` | reports/demo.md: the six-tap demonstrator at the CI corners and its planted faults | the report's line: 487 s with 2 ngspice processes |
| `make pnr` | reports/pnr.md: the routed block txrow | its flow and sign-off, as in `make test` (cost table) |
| `make farend` | reports/farend.md and reports/farend_eye_<channel>.png: the transmitter's far-end eye through 14 in and 30 in of FR4 stripline at 5, 10 and 12.5 Gb/s with today's, main-only and channel-fitted coefficients (`make farend-fit` rewrites demo/channel_coefs.yaml from the main-tap-only runs) | issue 30's run: 12 ngspice runs, 7 min 12 s on 8 cores with the blocks' extraction (`make test-farend`) |
| `make macro-sim` | reports/macro_sim.md and the eyes reports/macro_eye_<corner>.png: the macro simulated from its own flops at tt27 and ss125, its planted faults | the report's ngspice column (the two corners' decks, then four fault replays), as in `make test` (cost table) |
| `make macro` | reports/macro.md and its picture: the six-tap macro gtl_tx6, its sign-off, damaged copies and areas | the macro's layout, kit DRC, kit LVS and project deck after `make pnr-flow blocks`, as in `make test` (cost table) |
| `make gcd` | reports/gcd.md and reports/gcd.json: ORFS's gcd kit only and with ours; the kit-only run's reference | two ORFS runs with sign-off: issue 31's last kit-only run 386 s to the merged GDS on 2 threads, beside other runs, then DRC, LVS, STA |
| `make route-kit-ref` | reports/route_kit.json: the kit side of every cell's router check | eleven OpenROAD runs, the kit half of the router check's; not timed |
| `make char-accuracy` | reports/char_accuracy.md: the characteriser on the kit's own netlists against the kit's Liberty | the report's line: 208 s with 6 ngspice jobs |
| `make corners` | reports/corners_cells.md, reports/taps/corners.md, reports/blocks_corners.md, reports/demo_corners.md | hours |

## CI

`.ci/run` (what CI runs on a clean clone; `NPROC` sets the make jobs, default `nproc`): set-up,
`make -j$NPROC -k test`, then a check that the work tree is as it was. `make test` ends with the
cost table, the check table and the list of figures not met:
- **Cost per check, held to a budget counted in runs.** make's SHELL is `scripts/recipe.sh` and the
  tools are found through `scripts/bin` (links to `scripts/counted`): every recipe line and every run
  of ngspice, KLayout, Magic, OpenROAD, OpenSTA, Yosys, Icarus and Netgen appends a line to the run's
  ledger (`build/cost/ci.tsv` in CI). `gtl/cost.py` prints, per check (the make target's record
  folder), the recipes, the runs of each tool (ngspice runs are the simulations), CPU-s (every
  process a recipe waited for; ORFS's own OpenROAD, OpenSTA and Yosys runs, which it starts by the
  paths of its install, count there, not in the tool columns) and the summed wall seconds, and holds
  each check to
  `.ci/budget.yaml`: a check that runs more of a tool than its budget, or that has none, fails the
  record `budget/make_test` until the budget is raised in the same commit, with its reason. Counts,
  not seconds: a shared machine's seconds vary by a factor of two (tests/test_cost.py).
- **Every pool within make's cores.** A recipe holds one make job slot; every process pool inside
  one (`gtl/jobs.py`: the characteriser's, the independent bench's, the tap and demonstrator
  benches', the fair comparison's) runs further tasks only on slots taken from make's jobserver and
  given back when they end, and ORFS's threads (`NUM_CORES`) are this slot plus the ones free when
  the flow starts; outside make a pool runs at most NPROC at once (tests/test_jobs.py: three
  recipes of 4-task pools under `make -j2` never run more than 2 at once).
- **Less work, the same checks** (issue 31): a damaged copy that damages a schematic only is
  compared with the layout netlist the good run already extracted, through the kit's own
  netlist-vs-netlist flow (`run_lvs.py --layout_netlist`: the deck's alignment, netlist options and
  compare; the LVS faults, the schematic swaps of the proofs, cells, blocks and the routed block);
  reports/logic_vs_kit.md is not regenerated but checked against the prints of its inputs and a
  fixed sample of its simulations re-run (`report_fresh`, below); ORFS's kit-only gcd and the kit
  side of each router check use nothing of ours, so CI takes them from their committed references
  (reports/gcd.json, reports/route_kit.json) while the print of every input is today's, and fails
  naming the input otherwise.
- **Exit codes.** A check exits 0 (passed), 3 (ran and recorded a failure) or anything else (bad
  input 2, a crash 1). Recipes accept 3 only (`$(OK_IF_RECORDED)`), so a recorded failure lets make
  go on to the table while a crash stops make.
- **The check table** (`gtl/checktable.py`) compares the records with the ones the descriptions
  ask for (`python -m gtl.expected`: cells, corners, blocks, cases, the routed block, the demo):
  a missing record or one nobody expects (left from an earlier run) fails the run.
- **Nothing passes on nothing.** A check with nothing to compare fails (no devices extracted, a
  timing group with no table); a NaN from an ngspice `.meas` fails the check that reads it
  (`gtl/num.py`: Python's `max()` drops a NaN).
- **Bounded by count.** No wall-clock time-outs: an ngspice run is bounded by its stop time and
  ngspice's iteration limits and minimum step, a search by its rounds and points; ORFS's router
  seed is fixed (`OR_SEED` in pnr/config.mk).
- **Reports.** `make test` writes the reports it makes (pnr.md, gcd.md) under `build/reports/` and
  compares pnr.md with the committed copy (`report_fresh`; run times and core counts aside); the
  study targets (above) rewrite the committed copies. reports/logic_vs_kit.md is not regenerated
  (about 2500 CPU-s): its `report_fresh` (proofs/fresh.py, `python -m proofs.timing --fresh`) passes when (1) the prints of its
  inputs equal those its manifest reports/logic_vs_kit.json records (proofs/timing.py, the kit's model
  files, GDS and CDL, the descriptions' pins, kit cells and widths by SHA-256 -- the checker itself is
  not among them, so its own edits do not stale the report; every extracted
  netlist, ours and the kit's, by topology and values within 0.1 % as lib/manifest.json does), (2) the
  committed report is what the manifest's figures render to, and (3) a fixed sample re-simulated now
  (the inverters at tt27, the XOR at ss125, the combinational cells' leakage at tt27, gtl_dfrbp_1's
  CLK->Q, setup, hold and energies at tt27: about 200 CPU-s) gives the manifest's figures within 0.2 %
  (tests/test_timing_fresh.py: each term just past and just inside, garbled manifests). Reports name
  files relative to the repository.
- **Our cells against the kit's, on equal terms.** `reports/logic_vs_kit.md` (`make logic-vs-kit`,
  proofs/timing.py) compares each cell with the kit cell(s) it replaces with both sides extracted by
  the same Magic flow: ours from our layout, the kit's from the kit's own GDS (proofs/kitcells.py,
  `build/kitcells/`, each extraction's devices checked against the kit CDL; a failed one stops make,
  there is no fallback to the kit's schematic netlist). Both are instances of one ngspice deck, same
  stimulus and loads, each with its own VDD source: delays, setup and hold, energy per output
  transition, idle clock energy, settled leakage, area, ours / kit, at tt27 and ss125 (about
  2500 CPU-s since the five flops: issue 31's run, 990 s with 6 ngspice processes on 8 cores).
- **Figures not met.** `NOT_MET.md` lists every stated figure not met yet (figure, target,
  measured, where); `make test` prints it, and `make release` refuses while it holds a row. A row
  that a check reads names each figure exactly, `<check>: `<subject>/<item> <bound>`` with the
  measured value as the bound (`>= 4.43`, `<= 1`, `in 1..1.27`, `= gtl_dfrbp`), and excuses that
  figure only: a crash, a missing report, another item or a worse value still fails, and the figure
  met fails as "met now" (gtl/notmet.py; cases per check in tests/cases/ci_listed_misses.yaml,
  tests/test_route.py and tests/test_gcd.py).
- **Our Liberty against an independent bench.** `make lib-bench` (gtl/libbench, which shares no
  code with the characteriser) simulates every state, input edge and constraint of every cell at
  tt25 and ss125 and compares every Liberty entry with it; the committed report
  (reports/lib_bench.md, `make lib-bench-report`, a study) covers ffm40 as well (about a third more). An entry that
  fails passes only where a NOT_MET.md row names its item and every failing point's value lies in
  the row's range (`lib_bench: `<cell>/<pin>[<-pin]/<entry>/<table>@<corner> in LO..HI``, the value
  being (Liberty - bench) / the allowed difference, past +-1 failing): a failure no row names, or
  outside its range, fails the run, and so does a row whose entry passes now (remove it, with the
  measurement). It measures every case a table covers at every point it compares (a scan
  flop's setup with SCD at 0 and at 1, a clear pulse with the clock low and high): a table must
  hold the worst of them. It is the longest part of `make test` (its cost: the cost table), cached
  by content in build/libbench/.

Corners: `corners.yaml` is the one table of named corners (tt25, tt27, ss125, ffm40: process,
temperature, supply, Liberty names), its sets (`liberty` tt25/ss125/ffm40, `ci` tt27/ss125, `arc`,
`signoff` and `libbench` tt25/ss125, `libbench_all` tt25/ss125/ffm40) and the `make corners` sweep; every tool reads it through `gtl/corners.py`
(`python -m gtl.corners` prints it) and nothing else defines a corner. A name says process and
temperature: tt is 25 C in the Liberty (the kit's point) and 27 C in CI, so they are two names.

`make corners` runs the full PVT sweep (MOS tt/ss/ff/sf/fs, HBT typ/wcs/bcs, resistor typ/wcs/bcs,
supply +-10 %, -40 ... 175 C) of the row cells' functional check, the tap circuits, the extracted
tap blocks and the demonstrator (reports/corners_cells.md, reports/taps/, reports/blocks_corners.md,
reports/demo_corners.md).

Views: LEF abstracts sit beside each cell (`cells/<family>/<cell>.lef`, `blocks/<block>.lef`);
Liberty for the kit's three points (tt25 1.20 V 25 C, ss125 1.08 V 125 C, ffm40 1.32 V -40 C) is in
`lib/gtl_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`, written by our own
characteriser (`gtl/char.py`, `make lib`; about an hour on 8 cores, so CI checks the committed
files against `lib/manifest.json` and re-simulates what fits). What it tables, in a tool's terms:
- **the worst case** where a table has no `when` that separates its cases: a timing group runs
  every state from which its pin moves its output (a clear with CLK low and high, a scan flop's
  clock edge whatever SCD is, the latch-mux clock edge that flips the reopened latch) at every
  point; a constraint table the worst of its cases (searched at the first and last points, the
  worst at all);
- **every input edge's energy**: each input pin has an internal_power group per state it can
  rest in (`when` = the other inputs and the stored bit, named by Q as the kit does, else `IQ`),
  0 where the edge moves an output (its output group charges it), and a default group (the mean);
- **energy windows that end when the outputs have settled**, judged from the waveforms by a
  count of samples (every output within 0.2 % of its level and the rails' internal currents within
  50 nA for 10 samples); a point not settled by the end of its step runs again with its quiet
  times doubled; the load's share is taken by its actual swing;
- **settled leakage**: each state held 60 us (Gear), the last 10 us within 2 % of the 10 us before;
- **min_pulse_width** = the narrowest pulse (50 %-50 %; where its edges overlap the leading edge
  turns around) whose capture shows within 10 % push-out at the edge that shows it, the output's
  last 50 % crossing judged (a glitch back counts);
- output edges read with ngspice's truncation-error tolerance at 0.1 (short edges had read 20-45 %
  long at the default).
Magic writes a cell's coupling capacitors in hash-table order and, rarely, one value differs in its
5th digit between runs; `gtl/pex.py` writes them in one canonical order and the manifest records the
netlist's topology hash plus its values, compared to 0.1 % (tests/cases/view_lib_netlist_changed.yaml:
a Magic-like rerun passes, one capacitor +2 % is caught). Every ngspice run uses one OpenMP thread (`set num_threads=1`,
gtl/spice.py): ngspice's default of two spinning threads made a 15 s deck take 5 minutes once
several ran per core.

## Where is a cell?

`python -m gtl.cells [NAME]` (with `PYTHONPATH=.`, or `.venv/bin/python -m gtl.cells`) prints, for
each cell, its generator, schematic, Verilog model, LEF and built GDS. The one description of a cell
is `cells/<family>/cells.yaml`; beside it are the generator (`*.rb`), the layout-independent schematic
(`<cell>.cdl`), the Verilog model (`<cell>.v`) and the LEF (`<cell>.lef`). Liberty files are in
`lib/`, reports in `reports/`, everything built in `build/` (GDS, extraction, logs, check records
in `build/results/<check>/<cell>.json`). See `README-DEV.md` for the layout of the repository.

## The checks and what each guards

| check | guards | one cell |
|---|---|---|
| `cells` | the KLayout Ruby generator builds the layout from source (SG13_dev PCells + drawn wiring) | `make cells CELL=gtl_inv_1` |
| `drc` | the kit's `run_drc.py --no_density`, full rule set (main + maximal deck): zero errors. In `make test` every cell in one layout, 25 um apart (beyond the deck's farthest reach, LU.a/LU.b's 20 um), one run; each marker goes to the cell whose rows hold it (gtl/check.py many_drc; the damaged copies run the same path beside a good cell, and must be given to the damaged one) | `.venv/bin/python -m gtl.check drc gtl_inv_1` (one cell alone) |
| `abut` | the cell abutted to itself, flipped left-right, in mirrored rows above and below, and between kit cells (inv_1, dfrbp_1, xor2_1): kit DRC zero errors; in `make test` every cell's array in one layout, one run, as for `drc` | `.venv/bin/python -m gtl.check abut gtl_inv_1` |
| `lvs` | the kit's `run_lvs.py --run_mode=deep` against the layout-independent schematic. A match needs its evidence (gtl/lvs.py): the log's PASS line; in the `.lvsdb`, the top circuit with devices and pins compared, every circuit matched, no unmatched net or device, no device pair whose parameters differ, every pin on the net of its own name (the kit script exits 0 on a mismatch and its pin check alone misses a topologically symmetric swap); and every `.subckt` line of a cell or block we describe lists its ports in the description's order (cells.yaml pins then VDD VSS; blocks.yaml pins), which the Verilog, LEF and Liberty follow: KLayout pairs the top pins by name, a netlister by position. Device sizes: the kit deck sets no tolerance for MOS, npn13G2 or rppd, so KLayout's default applies, 1e-6 relative (gtl/lvs.py `REL_TOL`) | `make lvs CELL=...` |
| `test-lvs-faults` | for every row cell and tap block, LVS alone catches a fixed list of damaged schematic copies (tests/cases/lvs_faults.yaml, gtl/lvsfaults.py): one device's W, and in another copy its L, scaled 1 +- 1.2e-6 (just past the tolerance, each side) fails for a device-parameter mismatch naming that device; W and L scaled 1 +- 0.8e-6 match; two signal ports, and the supply pair, exchanged on the `.subckt` line fail for port order. A copy that fails for another reason is not a catch. Each copy is compared with the layout netlist the subject's own `lvs` run extracted, by the kit's netlist-vs-netlist flow (`run_lvs.py --layout_netlist`; the just-inside copies matching show that netlist carries the sizes the extraction found) | `.venv/bin/python -m gtl.lvsfaults gtl_inv_1` |
| `pex` | Magic RC extraction (`magic/pex.tcl`, kit magicrc) | `make pex CELL=...` |
| `sim` | ngspice on the extracted netlist follows the Verilog model (Icarus) over vectors that cover every transition, with full logic levels (within 10 % of the rails), and no glitch (an output the model holds stays within 10 % of its rail between samples); a step with no sample, or a waveform that stops before the stop time, fails; at tt27 (1.20 V 27 C) and ss125 (1.08 V 125 C), recorded as `sim_tt27` and `sim_ss125` | `make sim CELL=...` |
| `xor` | KLayout XOR of Activ, GatPoly, Metal1 against all 84 kit cells in all 8 orientations: no cell of ours equals a kit cell | `make xor CELL=...` |
| `test-damage` | every damaged copy in `tests/cases/` is caught by the check meant for it (spacing cut, only contact removed, A/Y swap in the schematic, model swap, edge shape in abutment, kit cells fed to the XOR check, the flop without reset gating of its master — a glitch) | `.venv/bin/python -m gtl.damage CASE` |
| `test-unit` | bad input (unknown cell, malformed spec, missing tool, empty generator) gives a clear error and no half-written output; the CI itself (tests/test_ci.py, cases tests/cases/ci_*.yaml): KLayout runs the thread count asked, a kit named `nokit` is refused by make, set-up and a check, set-up and one check pass with an empty HOME, a check made to crash fails make while a recorded failure does not, a deleted or stray record fails the check table, a NaN measurement fails its check, every fixture is committed with its source named | |
| `pins`, `access`, `route` (`make test-route`) | cells that survive a real flow (gtl/routecheck.py, gtl/pinaccess.py). `access`: from the LEF, the Via1 access points of every signal pin, at least 2 (gtl/pinaccess.py MIN_POINTS): the Metal2 tracks on which a Via1 lands on the pin with its Metal1 pad (Via1_XX or Via1_YY) 0.18 um from every other net's Metal1 in the cell and 0.075 um from the cell's left and right edges, and its track leaving up or down clear of other nets' Metal2; counted on ORFS's make_tracks.tcl Metal2 grid (0.42 um) and on the tech LEF's Metal2 pitch (0.48 um), the least over every placement of the cell on the 0.48 um site grid, flipped or not (tests/cases/pinaccess.yaml: each cause one grid step past its limit and at it). `pins`: from the LEF, every signal pin 0.22 um or more from the cell's left and right edges (M1.b 0.18 um less the 0.105 um at which the kit's nearest pin, sg13g2_and2_1 A, sits from its edge, plus the 0.145 um that a Via1_XX Metal1 pad reaches from a via centred on the pin's edge), and no more Metal2+ obstruction than the kit's comparable cell. `route`: the cell placed in 28 short rows (the 7 positions of a 0.48 um site against ORFS's 0.42 um Metal2 tracks x the cell flipped or not x its neighbours flipped or not) between two sg13g2_and2_1 (the kit cell whose pins come nearest its edges), every pin wired to a kit cell a few sites away, OpenROAD pin access and detailed routing (seed 42, 16 iterations), the kit's comparable cell in the same 28 contexts (the same rows and the same DUT position in each, so the same track phase: a job of its own on the same die; issue 44 moved it there from rows of its own 0.24 um off in track phase), the kit's job taken from reports/route_kit.json while its print (netlist, placement, settings, every file's content, the script, OpenROAD's version) is today's (`make route-kit-ref`): fails on a violation left at our cell or a pin with fewer access points per context than the kit's pin (compared unrounded), on a DRC report missing or with a line it cannot read, on a report whose markers differ from the log's count, on no signal pin; prints the violations after the router's iteration 1 per instance (drc.rpt-1.rpt), ours and the kit's. A failure passes only as a listed miss where a NOT_MET.md row names that pin with its value (`pins: `cell/pin >= um``, `access: `cell/pin >= n``, `route: `cell/pin >= per context``, `left` for violations left), no worse; the figure met, or any other failure, fails | `.venv/bin/python -m gtl.routecheck route gtl_xor2_1` |
| `report_fresh` | reports/pnr.md regenerated under build/reports/ equals the committed one (run times and core counts aside) and names no machine path; reports/logic_vs_kit.md by the prints of its inputs, its manifest and a re-simulated sample (CI, above) | `python -m proofs.timing --fresh` |
| `budget` | every check's runs of each tool within `.ci/budget.yaml` (CI, above) | `python -m gtl.cost` |
| `prbs7`, `proof-faults` | a PRBS7 chain of our cells' Verilog models equals a Python LFSR (x^7+x^6+1) over the full period for all 127 seeds; the latch-mux with select and data swapped (model, schematic) and the flop with an inner node cut fail | `make prbs7` |
| `test-views` | the LEF regenerated from the layout equals the committed one, our LEF checker (grid, SIZE, pins on their layout shapes, Metal1/Via1/Metal2 obstructions) and openroad read it; OpenSTA and our structural check read each Liberty with no warning; the committed Liberty comes from today's extracted netlists (lib/manifest.json); combinational cells re-characterised equal the committed text; one arc per cell re-simulates within 10 % at tt25 and ss125; the characteriser run on sg13g2_inv_1/inv_4/dfrbp_1 matches the kit's Liberty (median within 10 %); a LEF pin moved, a Liberty delay halved and other damaged views are caught | `make view-arc` |
| `lib_bench` | the independent Liberty check (`gtl/libbench`, which imports nothing from the characteriser): every state, input edge and constraint of every cell simulated on the extracted netlist at tt25 and ss125 with its own driver-shaped edges, deck writer and waveform measurements, at table points and off them (with its own interpolation error stated), against every entry of our Liberty as a tool reads it — delay, transition, timing_sense, internal power per `when` (and a group for every state the cell can be in), settled leakage per state, pin capacitance, setup, hold, recovery, removal, min_pulse_width (the narrowest pulse that still captures within 10 % push-out); tolerances and reasons in `gtl/libbench/tolerances.yaml`; a failing entry passes only where a NOT_MET.md row names its item and range; a factor of 2, swapped rise/fall, a swapped sense, setup as hold, min for max and a pulse width 10 % under the capture limit are caught, just-inside copies pass (`tests/cases/libbench_mutations.yaml`); report `reports/lib_bench.md` | `make lib-bench` |
| `test-taps` | release 0.2 tap circuits at tt27 (27 C typical) and ss125 (125 C slow, rails +-10 %): every npn13G2 V_CE below 1.6 V over the whole transient (ngspice .meas), the stated swing, a cut collector load fails the swing check, the 33 mW 12.5 Gbps BiCMOS transmitter paper's swing formulas on three taps | `make test-taps` |
| `test-blocks` | the tap blocks (LEF macros): kit DRC alone and abutted to rows of our and the kit's cells, kit LVS, the project DRC deck (`klayout/gtl_project.drc`: tap symmetry, HBT spacing, bias on Metal3+ only; it fails unless every rule the block's description asks for reports that it ran and the deck reached its end), Magic RC extraction (devices per model equal the flattened schematic's, at least one R and one C), extracted swing/tail/edges/V_CE or DC tests; each project rule catches its damaged copy | `make blk-drc BLOCK=gtl_tap_bcml_2m` |
| `gcd` (`make test-gcd`) | a real design through ORFS (pnr/gcd.py, spec pnr/gcd.yaml): ORFS's own ihp-sg13g2 gcd, read in place from $FLOW_HOME, run twice with OR_SEED 42: kit only (subject `kit`; in `make test` the committed run of `make gcd`, reports/gcd.json, while the print of every input it reads is today's: ORFS's Makefile, scripts, platform and design, the kit's DRC and LVS decks, the tools' versions, our flow and sign-off code) and with our LEF/Liberty/GDS added and the kit cells ours replace marked dont_use (subject `gtl`). Each must reach the merged GDS with kit DRC 0 errors, kit LVS match, OpenSTA at tt25 with setup and hold slack >= 0 and every endpoint constrained, no violation left by the detailed router; `gtl` must map every function pnr/gcd.yaml counts to ours, at least the spec's count of each (flops, inverters, xor2), with every kit sequential cell (flops, scan flops, latches, clock gates) dont_use and none placed (tests/test_gcd.py, tests/test_pnr.py: each term at its limit and just past). The kit DRC's exit code, its logged error counts and the report's markers must agree (gtl/drc.py). The table ours / kit (area, power, first-iteration route violations, slacks; the detailed router's CPU seconds, a machine's figure, only in each run's record) is build/reports/gcd.md; a failure passes only as a listed miss where NOT_MET.md names that figure with its value (`gcd: `kit/drc/M1.b <= 1``): a crash, another rule, an LVS or STA failure or a worse count fails | `make gcd` |
| `test-demo` | release 0.3: six extracted BCML taps into the shared rppd load, driven by the routed block's TAP/TAP_N streams: pattern 010 = R_L*I_tail/4 and 111 = R_L*(I_tail/4 - I_pre/2 - I_post/2) within 10 % from the simulated tap currents, static power = sum of tap currents x supply within 5 %, V_CE; a cut load and an open tail are caught | `make test-demo` |
| `test-macro` | release 0.3's six-tap macro gtl_tx6 (macro/, gtl/macro.py): its layout from the routed row part and the tap blocks (`macro_gds`), kit DRC zero errors (`macro_drc`), kit LVS (deep) match against the layout-independent top-level CDL with the row part's routed netlist and every cell's and block's CDL (`macro_lvs`), the project deck in macro mode -- HBT spacing and orientation at any depth, the bias nets IB0..IB5 and H on Metal3+ and off the rails, the shared output pair mirror-symmetric around every tap (SYM.c), each supply one net (PWR.a: a tail's VDD carries only well ties, so the kit LVS's netlist simplification cannot see it left off the supply) (`macro_deck`), the committed LEF, CDL and Verilog model equal the regenerated ones (`macro_lef`, `macro_cdl`, `macro_verilog`); damaged copies (tests/cases/macro_*.yaml) and the LVS fault list each caught for their own reason; reports/macro.md regenerated equals the committed one | `make test-macro` |
| `test-farend` | issue 30: the far-end eye (demo/farend.py, check `farend`, one record per channel of demo/channel.yaml): through each lossy line, at each rate, the channel-fitted set's eye no smaller than the main tap alone at equal total current; through 14 in at 12.5 Gb/s an eye of at least 120 mV, at most 24 ps peak-to-peak jitter and the taps' power under 33 mW (demo/channel.yaml targets; misses listed in NOT_MET.md); the committed fitted sets equal to the fit the runs give; the fitted levels within 10 % of the main-only pulse response's prediction; the line against closed forms and ngspice's LTRA line, its causality, the eye and the gate just past and just inside each limit (tests/test_channel.py, tests/cases/ci_farend_gate.yaml) | `make test-farend` |
| `test-macro-sim` | release 0.3's checks on the macro driven by its own flops (gtl/macrosim.py; `macro_sim_tt27`, `macro_sim_ss125`): one deck per corner with the row part at transistor level (our cells extracted, the kit's SPICE, the TAP nets' routed RC), each block as its extraction, the macro's wiring capacitance, the clock at the rate the row part signs off at (tt27 at tt25's, ss125 at ss125's; VDD at the corner's 1.20 / 1.08 V); the TAP streams decoded from the simulation equal the PRBS7 reference; 010 and 111 within 10 % of the formulas from the simulated tap currents, static power within 5 %, every V_CE below 1.6 V, each tail within 10 % of its coefficient; a cut collector load and an open tail caught at both corners (on the analogue part, replaying the good run's TAP waveforms); every gate just past and just inside its limit (tests/test_macrosim.py) | `make test-macro-sim` |
| `test-pnr` | the OpenROAD row part `txrow` (PRBS7 word and its history on CLK/4, a 4:1 serialiser per tap whose last 2:1 stage alone runs at the bit rate, every gtl_ cell): merged GDS kit DRC zero errors and kit LVS match, a rate search over a fixed list of bit periods (`pnr_rate`; its targets in NOT_MET.md), OpenSTA at tt25 and ss125 at each corner's signed-off period (`pnr_sta_tt25`, `pnr_sta_ss125`) and the tap-to-tap skew under 10 % of it (`pnr_skew_tt25`, `pnr_skew_ss125`) with our Liberty and routed parasitics (a pass needs at least one clock, an empty `check_setup -no_clock -unconstrained_endpoints` and finite slacks: tests/test_evidence.py runs a tiny block without its clock and without an output delay), gate-level Icarus simulation of the routed netlist (`pnr_gls_tt25`, `pnr_gls_ss125`) equals the PRBS7 reference at every tap, one symbol apart, and shifts scan bits through the scan flop; damaged copies caught | `make pnr` |

Parasitic extraction uses **Magic** rather than klayout-pex: Magic and the kit's tech and rc files
are already on the machine, one cell extracts in about a second, and the probe found klayout-pex's
Magic engine gives the same netlist while its bundled IHP LVS deck has drifted from the kit's
(klayout-pex issue #174) and it needs a separate Python 3.12 venv. Magic 8.3.629 is older than the
8.3.679 that klayout-pex asks for (sidewall capacitance counted twice), so our extracted delays are
pessimistic, not optimistic; the kit cells we compare with (reports/logic_vs_kit.md) go through the
same flow, so the comparison carries the same error on both sides.

## Cells

| family | cells | what for |
|---|---|---|
| inv | gtl_inv_1, gtl_inv_2, gtl_inv_4, gtl_inv_8 | pre-drivers of the npn13G2 bases, sized by the sweep in `reports/sizing.md` (`make sizing`) |
| dfrbp | gtl_dfrbp_1, gtl_dfrbp_2, gtl_dfrbpq_1, gtl_dfrbpq_2, gtl_sdfrbp_1 | the tap delay: reset D flop (RESET_B gates the master as well as the slave, so no clock edge leaks through a reset) at drive 1 and 2, with Q and Q_N or Q only (Liberty footprints gtl_dfrbp and gtl_dfrbpq: the resizer swaps drives within each), and its scan-enable version (SCD/SCE; its Liberty footprint is still gtl_dfrbp, NOT_MET.md) |
| sermux | gtl_sermux2_1 | 2:1 serialiser latch-mux: two parallel bits out on both clock phases, the second retimed by the cell's own latch |
| xor2 | gtl_xor2_1 | the PRBS7 feedback XOR |

Release 0.2 tap blocks (`blocks/`, one description `blocks/blocks.yaml`, LEF macros beside their
generators): `gtl_tap_bcml_{2m,5m}` (inverter-driven npn13G2 pair), `gtl_tap_c3mos_{2m,5m}` (the
pure-MOS comparison), `gtl_tail_{2m,5m}` (tail with bias mirror) and, for the six-tap macro's
coefficients, `gtl_tail_{1m,0m75,0m5,0m25}` (the 2 mA tail with round(60 x I / 2 mA) fingers: the
same reference and per-finger current, `fingers_of: 2`), `gtl_term_rppd_{2m,5m}` (rppd
collector loads), `gtl_decap`. The tap supply is one number in `taps/supply.yaml` (vcc = vdd = 1.2 V;
why: there). Tables: `reports/taps/taps.md` (schematic) and `reports/blocks.md` (extracted).

Release 0.3: the six-tap macro `gtl_tx6` (`macro/`: the description `macro/gtl_tx6.yaml`, the KLayout
generator `macro/tx6.rb`, and the views a user receives -- `gtl_tx6.lef` (CLASS BLOCK), `gtl_tx6.cdl`
(layout-independent top level), `gtl_tx6.v` (Verilog model); its layout in build/macro/), assembled
from `pnr/` (the routed row part `txrow`) and the tap blocks; `demo/` is the analogue proof (six
extracted taps with ideal edges) and, through a lossy FR4 line, the far-end eye (`demo/channel.yaml`,
issue 30). Reports `reports/macro.md`, `reports/pnr.md`, `reports/demo.md` and `reports/farend.md`.

## Packages

Everything runs on the tools already on the machine (klayout, magic, netgen, ngspice, openroad/sta,
yosys, iverilog, ORFS in `$FLOW_HOME`, the kit in `$PDK_ROOT`). The venv holds only what the Python
drivers import (`requirements.txt`: PyYAML, NumPy, matplotlib, pytest, and scikit-rf with SciPy and
pandas for the lossy line of demo/channel.py). klayout-pex is not used
(see above), so no Python 3.12 venv is needed.
