# gtl_sdfrbp_1

![layout of gtl_sdfrbp_1](../../build/datasheet/gtl_sdfrbp_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Q = IQ; Q_N = IQN`  
**State:** `ff (IQ, IQN) clocked_on: CLK, next_state: (D*!SCE)+(SCD*SCE), clear: !RESET_B`

**Size:** 18.24 x 3.78 um = 68.9472 um2 (38 sites); nearest kit cell sg13g2_sdfrbp_1: 68.9472 um2, ratio **1.00**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Q | output | - | diff 0.8415 um2 |
| Q_N | output | - | diff 0.6732 um2 |
| CLK | clock | 3.01 | gate 0.2028 um2 |
| D | input | 2.68 | gate 0.1508 um2 |
| RESET_B | input | 7.90 | gate 0.4212 um2 |
| SCD | input | 2.07 | gate 0.1508 um2 |
| SCE | input | 5.14 | gate 0.2626 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | CLK->Q | 248.4 | 222.3 | 252.0 / 230.9 | 0.97 | 669.1 | 825.0 | 37.63 | 72.66 | 33.87 | 20.68 | 320.2 | 226.5 |
| ss125 1.08 V 125 C | CLK->Q | 373.7 | 331.5 | 375.1 / 347.7 | 0.98 | 3020.0 | 3777.3 | 30.07 | 57.90 | 27.12 | 13.53 | 511.2 | 360.0 |
| ffm40 1.32 V -40 C | CLK->Q | 173.2 | 153.9 | 172.8 / 161.9 | 0.98 | 1477.0 | 1733.5 | 46.78 | 91.89 | 42.02 | 25.56 | 206.9 | 140.0 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
