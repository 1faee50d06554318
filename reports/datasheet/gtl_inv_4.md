# gtl_inv_4

![layout of gtl_inv_4](../../build/datasheet/gtl_inv_4.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Y = !A`

**Size:** 2.88 x 3.78 um = 10.8864 um2 (6 sites); nearest kit cell sg13g2_inv_4: 10.8864 um2, ratio **1.00**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Y | output | - | diff 1.4592 um2 |
| A | input | 12.67 | gate 0.9984 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 40 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | A->Y | 73.0 | 71.5 | 71.4 / 68.1 | 1.04 | 247.6 | 251.9 | 7.52 | 5.49 | - | - | - | - |
| ss125 1.08 V 125 C | A->Y | 100.7 | 99.0 | 97.7 / 93.7 | 1.04 | 1266.5 | 1225.7 | 6.05 | 4.38 | - | - | - | - |
| ffm40 1.32 V -40 C | A->Y | 52.6 | 53.6 | 51.4 / 50.5 | 1.04 | 469.9 | 473.8 | 10.23 | 7.93 | - | - | - | - |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
