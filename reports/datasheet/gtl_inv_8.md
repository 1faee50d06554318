# gtl_inv_8

![layout of gtl_inv_8](../../build/datasheet/gtl_inv_8.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Y = !A`

**Size:** 4.80 x 3.78 um = 18.1440 um2 (10 sites); nearest kit cell sg13g2_inv_8: 18.1440 um2, ratio **1.00**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Y | output | - | diff 2.9184 um2 |
| A | input | 25.00 | gate 1.9968 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 80 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | A->Y | 73.0 | 71.5 | 71.2 / 67.9 | 1.04 | 495.2 | 503.8 | 14.95 | 11.01 | - | - | - | - |
| ss125 1.08 V 125 C | A->Y | 100.5 | 98.9 | 97.5 / 93.4 | 1.04 | 2533.1 | 2451.4 | 12.00 | 8.80 | - | - | - | - |
| ffm40 1.32 V -40 C | A->Y | 52.7 | 53.7 | 51.4 / 50.5 | 1.04 | 939.9 | 947.6 | 20.40 | 15.92 | - | - | - | - |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
