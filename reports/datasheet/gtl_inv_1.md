# gtl_inv_1

![layout of gtl_inv_1](../../build/datasheet/gtl_inv_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Y = !A`

**Size:** 1.44 x 3.78 um = 5.4432 um2 (3 sites); nearest kit cell sg13g2_inv_1: 5.4432 um2, ratio **1.00**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Y | output | - | diff 0.6528 um2 |
| A | input | 3.37 | gate 0.2496 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | A->Y | 76.8 | 75.1 | 75.0 / 71.1 | 1.04 | 61.9 | 63.0 | 2.24 | 1.58 | - | - | - | - |
| ss125 1.08 V 125 C | A->Y | 105.8 | 104.0 | 102.4 / 97.9 | 1.05 | 316.7 | 306.5 | 1.85 | 1.30 | - | - | - | - |
| ffm40 1.32 V -40 C | A->Y | 55.2 | 56.1 | 53.9 / 52.7 | 1.04 | 117.5 | 118.5 | 2.92 | 2.16 | - | - | - | - |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
