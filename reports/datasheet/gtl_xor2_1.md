# gtl_xor2_1

![layout of gtl_xor2_1](../../build/datasheet/gtl_xor2_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `X = A ^ B`

**Size:** 3.84 x 3.78 um = 14.5152 um2 (8 sites); nearest kit cell sg13g2_xor2_1: 14.5152 um2, ratio **1.00**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| X | output | - | diff 0.5868 um2 |
| A | input | 5.80 | gate 0.3744 um2 |
| B | input | 5.92 | gate 0.3744 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | A->X | 181.1 | 161.5 | 162.2 / 141.7 | 1.13 | 144.2 | 184.8 | 7.35 | 4.88 | - | - | - | - |
| ss125 1.08 V 125 C | A->X | 268.0 | 242.2 | 236.9 / 207.8 | 1.15 | 697.1 | 861.6 | 5.92 | 3.99 | - | - | - | - |
| ffm40 1.32 V -40 C | A->X | 124.4 | 109.7 | 112.6 / 96.6 | 1.12 | 322.1 | 407.8 | 9.12 | 5.97 | - | - | - | - |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
