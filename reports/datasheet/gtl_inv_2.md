# gtl_inv_2

![layout of gtl_inv_2](../../build/datasheet/gtl_inv_2.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Y = !A`

**Size:** 1.92 x 3.78 um = 7.2576 um2 (4 sites); nearest kit cell sg13g2_inv_2: 7.2576 um2, ratio **1.00**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Y | output | - | diff 0.7296 um2 |
| A | input | 6.48 | gate 0.4992 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 20 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | A->Y | 73.6 | 72.0 | 72.3 / 68.7 | 1.03 | 123.8 | 126.0 | 3.81 | 2.75 | - | - | - | - |
| ss125 1.08 V 125 C | A->Y | 101.4 | 99.7 | 98.7 / 94.5 | 1.04 | 633.3 | 612.9 | 3.08 | 2.22 | - | - | - | - |
| ffm40 1.32 V -40 C | A->Y | 52.9 | 53.8 | 52.1 / 51.0 | 1.04 | 235.0 | 236.9 | 5.15 | 3.95 | - | - | - | - |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
