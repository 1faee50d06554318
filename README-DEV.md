# GoTapLink — structure and conventions for contributors

## Where things are

| path | what |
|---|---|
| `corners.yaml` | **the one table of named corners** (tt25, tt27, ss125, ffm40), their sets (liberty, ci, arc, signoff) and the `make corners` sweep. Every tool reads it via `gtl/corners.py` (`corner(name)`, `corner_set(name)`, `sweep()`); an unknown name is an error listing the known ones. No other file defines a corner (tests/test_tooling.py greps for one). |
| `cells/<family>/cells.yaml` | **the one description of each row cell**: generator, function, pins (Verilog/CDL port order), kit cell compared with, width in sites, generator params, test vectors. Every tool reads it via `gtl/cells.py`. |
| `cells/<family>/<gen>.rb` | KLayout Ruby generator (`klayout -zz -r gen.rb -rd cell=.. -rd out=.. -rd params=JSON`) |
| `cells/<family>/<cell>.cdl` | layout-independent schematic (kit CDL style) |
| `cells/<family>/<cell>.v` | Verilog model (kit style: same port order as CDL, functional body, specify block) |
| `cells/<family>/<cell>.lef` | generated LEF abstract (committed) |
| `klayout/gtl_row.rb` | shared row-template library (`GTL::RowCell`): boundary, rails, tie strips, wells, PCell placement, pins, atomic write |
| `klayout/*.py` | KLayout Python helpers run by `$PYTHON_EXE` (abutment arrays, XOR vs kit, lvsdb reader, rendering) |
| `magic/pex.tcl` | Magic RC extraction |
| `gtl/` | Python 3.11 drivers: `env` (kit/tool paths), `cells` (registry), `build`, `drc`, `lvs` (kit LVS + port order against the descriptions), `lvsfaults` (the LVS fault list on every cell and block), `routecheck` (static pin rules and the OpenROAD router check per cell), `pinaccess` (Via1 access points per pin on the Metal2 track grids), `pex`, `corners` (the corner table), `logicsim` (Verilog model vs ngspice on PEX), `spice` (ngspice runner with the kit .spiceinit), `check` (one check on one cell -> `build/results/<check>/<cell>.json`), `checktable`, `summary`, `sizing`, `mkrules`, `jobs` (every process pool: slots from make's jobserver), `cost` (the ledger's cost table and `.ci/budget.yaml`) |
| `scripts/recipe.sh`, `scripts/counted`, `scripts/bin/` | make's SHELL and the tool links that write the cost ledger (`build/cost/`) |
| `.ci/run`, `.ci/budget.yaml` | CI's entry point; each check's budget of tool runs, with its reason |
| `mk/*.mk` | Make fragments, one per area, included by `Makefile`. A fragment adds its goals to `ALL_TARGETS` (make), `TEST_TARGETS` (make test) and `CORNER_TARGETS` (make corners). |
| `taps/` | release 0.2 tap circuits (schematic level, ngspice benches), `taps/supply.yaml` (the tap supply) |
| `blocks/` | release 0.2 tap blocks (layout, LEF) |
| `macro/` | release 0.3's six-tap macro `gtl_tx6`: its description (`gtl_tx6.yaml`; taps from `demo/demo.yaml`, tails chosen from `blocks/blocks.yaml` by coefficient), its KLayout generator (`tx6.rb`), and the committed views written from them (`gtl_tx6.cdl`, `gtl_tx6.v`, `gtl_tx6.lef`); drivers `gtl/macro.py` (layout, CDL, Verilog, DRC, LVS, project deck, report), `gtl/macrolef.py` (LEF), `gtl/macrodamage.py` (damaged copies), `gtl/macrosim.py` (the macro simulated from its own flops: the row part at transistor level, the blocks' extractions, the wiring's capacitance; release 0.3's checks and eyes) |
| `demo/` | release 0.3's analogue proof (`demo.yaml`, `bench.py`: six extracted taps with ideal edges) and issue 30's far-end eye (`channel.yaml` the channels, rates and targets; `channel.py` the lossy line by scikit-rf, the eye, the fit, the gate; `farend.py` the runs and the check `farend`; `channel_coefs.yaml` the fitted sets, written by `make farend-fit`) |
| `pnr/` | OpenROAD-flow-scripts runs: the project's block `txrow` (`block.yaml`, `config.mk`, `flow.py`, `signoff.py`, ...) and ORFS's own gcd, kit only and with our cells (`gcd.yaml` the spec, `gcd.py`); both call ORFS through `flow.orfs_make` and sign off with `signoff.py` |
| `lib/` | Liberty files (generated, committed) |
| `gtl/libbench/` | the independent Liberty check: its own logic model (`logic.py`), stimulus, deck writer and measurements (`sim.py`), events (`events.py`), constraint searches (`search.py`), the plan and pool (`bench.py`), the comparison (`compare.py`) and its tolerances (`tolerances.yaml`); it must not import gtl/char*.py (tests/test_libbench.py) |
| `reports/` | short committed reports (markdown) |
| `tests/` | pytest tests (`test_evidence.py`: each verdict's evidence, no layout needed); `tests/cases/` damaged inputs we wrote; `tests/fixtures/` inputs taken from elsewhere |
| `build/` | everything generated and not committed (GDS, extraction, logs, results) |

## Pools and cost
A process pool goes through `gtl.jobs.imap(fn, items, workers)` (threads with `threads=True`): under
`make -jN` its first task runs on the recipe's own slot and each further one on a slot taken from
make's jobserver, so N bounds the processes at work; a multi-threaded tool asks `gtl.jobs.slots(n)`.
gtl/char.py keeps its own pool (its text is hashed into lib/manifest.json): its callers wrap it in
`gtl.jobs.char_jobs()`, which sets GTL_JOBS from the free slots (tests/test_jobs.py checks both).
A new check, or one that runs more tools, raises its entry in `.ci/budget.yaml` with the reason;
`make test` fails (record `budget/make_test`) on a check over its budget or without one.

## Committed references
Three results CI does not recompute are committed with the prints of their inputs, and a check fails
naming the input when a print differs: reports/logic_vs_kit.json (the fair comparison's figures;
`make logic-vs-kit`), reports/gcd.json (ORFS's kit-only gcd; `make gcd`), reports/route_kit.json
(the kit side of each router check; `make route-kit-ref`).  A change to their code (proofs/timing.py,
pnr/gcd.py and the sign-off it calls, the router check's job) is followed by its target in the same
commit.

## Recording a check
A check writes its verdict with `gtl.check.record(check, subject, ok, summary, report, seconds, **extra)`
into `build/results/<check>/<subject>.json` (file names in the summary are made repository-relative).
`make test` ends with `python -m gtl.checktable`, which prints every record and fails if any record
failed, if one that `gtl/expected.py` expects is missing, or if one is there that nothing expects
(a new check must be declared in gtl/expected.py). Damaged-copy tests record too: check name
`damage`, subject `<case>`, ok = "the damage was caught by <check>"; a case of the CI itself
(`tests/cases/ci_*.yaml`) says `record: false`.

A check's main returns `gtl.check.exit_code(ok)`: 0, or 3 (`EXIT_RECORDED`) after recording a
failure; bad input is 2 and records nothing. Its Make recipe ends with `$(OK_IF_RECORDED)` (accepts
3 only), so an uncaught exception (exit 1) stops make. A measured value that may be NaN goes through
`gtl.num.worst_max` / `worst_min`, and a gate is written so that NaN fails (`x <= limit`, not
`not x > limit`). Reports that `make test` regenerates go under `build/reports/` with a
`report_fresh` check against the committed copy (gtl/reportfresh.py).

## Running
- `make` / `make test` / `make reports` / `make corners`; one check on one cell: `make lvs CELL=gtl_inv_1` (also pex, sim, xor; `make drc` and `make abut` run every cell in one kit DRC run, `python -m gtl.check drc gtl_inv_1` one cell alone).
  `make sim` runs the cell's sim check at each corner of corners.yaml's set `ci`
  (`python -m gtl.check sim gtl_inv_1 tt27` -> `build/results/sim_tt27/gtl_inv_1.json`, likewise `sim_ss125`).
- Corners: name one from corners.yaml (`tt27`, `ss125`, ...) or a set (`corner_set("ci")`); never write a
  mos/temperature pair into a tool. A sweep that needs a new list adds it to the table's `sweep` section.
- Python: `PYTHONPATH=. .venv/bin/python -m gtl.<module>`; the Makefile exports PYTHONPATH and PDK.
- `PDK=ihp-sg13g2` must be set (the Makefile exports it; `.ci/run` too); the drivers refuse another PDK name
  or a PDK_ROOT without ihp-sg13g2 (gtl/env.py `pdk_root()`), and a direct `python -m` run in a shell
  where PDK names another kit says so.
- KLayout thread count: `GTL_KLAYOUT_THREADS` (default 1) for every DRC; ngspice one thread.

## Row template facts (klayout/gtl_row.rb)
3.78 um high, 0.48 um sites; Metal1 rails 0.44 um centred on y=0 (VSS) and y=3.78 (VDD); Activ tie
strips 0.30 um high on both rails, Cont at x = 0.24 + 0.48 k; pSD over the VSS strip (-0.07..W+0.07,
+-0.18) and over the PMOS half (y 1.76..3.60); NWell y 1.75..4.17, x -0.24..W+0.24.
Device zones used by the inverters: NMOS Activ from y = 0.48 (pSD.j: NFET gate 0.30 from the tie pSD)
up to <= 1.44 (NWell 0.31 away); PMOS Activ from y >= 2.06 (NWell enclosure 0.31) up to <= 3.30
(the PCell's own pSD reaches 0.30 above its Activ and must stay under 3.60). Metal1 0.18 from the rails.
