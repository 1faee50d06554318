# GoTapLink

A cell library for the IHP SG13G2 130 nm SiGe BiCMOS open kit, built around one circuit idea: the
BiCMOS current-mode transmitter tap, where a minimum-length CMOS inverter drives an npn13G2 current
switch and symbol-spaced taps sum into a shared load for FIR pre-emphasis. Around it: the CMOS
pattern, serialiser and delay cells that feed it, in 3.78 um rows that abut `sg13g2_stdcell`.

## Two commands

```
make          # builds every cell and view from source, prints the summary table
make test     # runs every check (what CI runs: 27 C typical and 125 C slow)
```

Both set themselves up on a fresh machine (`scripts/setup.sh`, idempotent): they check the EDA
tools and the kit, install missing Debian packages with apt, and build a Python 3.11 venv
(`.venv`, pinned `requirements.txt`). They need `PDK_ROOT` (holding `ihp-sg13g2`), `FLOW_HOME`
(OpenROAD-flow-scripts' `flow` folder) and `PYTHON_EXE` (a Python with the `klayout` module, for
the kit's `run_drc.py` / `run_lvs.py`). Use `make -jN` for N cores; `.ci/run` runs `make -j$(nproc) -k test`.

`make corners` runs the full PVT sweep (MOS tt/ss/ff/sf/fs, HBT typ/wcs/bcs, resistor typ/wcs/bcs,
supply +-10 %, -40 ... 175 C).

## Where is a cell?

`python -m gtl.cells [NAME]` (with `PYTHONPATH=.`, or `.venv/bin/python -m gtl.cells`) prints, for
each cell, its generator, schematic, Verilog model, LEF and built GDS. The one description of a cell
is `cells/<family>/cells.yaml`; beside it are the generator (`*.rb`), the hand-written schematic
(`<cell>.cdl`), the Verilog model (`<cell>.v`) and the LEF (`<cell>.lef`). Liberty files are in
`lib/`, reports in `reports/`, everything built in `build/` (GDS, extraction, logs, check records
in `build/results/<check>/<cell>.json`). See `README-DEV.md` for the layout of the repository.

## The checks and what each guards

| check | guards | one cell |
|---|---|---|
| `cells` | the KLayout Ruby generator builds the layout from source (SG13_dev PCells + drawn wiring) | `make cells CELL=gtl_inv_1` |
| `drc` | the kit's `run_drc.py --no_density`, full rule set (main + maximal deck): zero errors | `make drc CELL=gtl_inv_1` |
| `abut` | the cell abutted to itself, flipped left-right, in mirrored rows above and below, and between kit cells (inv_1, dfrbp_1, xor2_1): kit DRC zero errors | `make abut CELL=...` |
| `lvs` | the kit's `run_lvs.py --run_mode=deep` against the hand-written schematic; the verdict is read from the log and from the `.lvsdb` (every circuit matched and every pin on the net of its own name: the kit script exits 0 on a mismatch and its pin check alone misses a topologically symmetric swap) | `make lvs CELL=...` |
| `pex` | Magic RC extraction (`magic/pex.tcl`, kit magicrc) | `make pex CELL=...` |
| `sim` | ngspice on the extracted netlist follows the Verilog model (Icarus) over vectors that cover every transition, with full logic levels (within 10 % of the rails), at tt 1.20 V 27 C and ss 1.08 V 125 C | `make sim CELL=...` |
| `xor` | KLayout XOR of Activ, GatPoly, Metal1 against all 84 kit cells in all 8 orientations: no cell of ours equals a kit cell | `make xor CELL=...` |
| `test-damage` | every damaged copy in `tests/cases/` is caught by the check meant for it (spacing cut, only contact removed, A/Y swap in the schematic, model swap, edge shape in abutment, kit cells fed to the XOR check) | `.venv/bin/python -m gtl.damage CASE` |
| `test-unit` | bad input (unknown cell, malformed spec, missing tool, empty generator) gives a clear error and no half-written output | |

Parasitic extraction uses **Magic** rather than klayout-pex: Magic and the kit's tech and rc files
are already on the machine, one cell extracts in about a second, and the probe found klayout-pex's
Magic engine gives the same netlist while its bundled IHP LVS deck has drifted from the kit's
(klayout-pex issue #174) and it needs a separate Python 3.12 venv. Magic 8.3.629 is older than the
8.3.679 that klayout-pex asks for (sidewall capacitance counted twice), so our extracted delays are
pessimistic, not optimistic.

## Cells

| family | cells | what for |
|---|---|---|
| inv | gtl_inv_1, gtl_inv_2, gtl_inv_4, gtl_inv_8 | pre-drivers of the npn13G2 bases, sized by the sweep in `reports/sizing.md` (`make sizing`) |
