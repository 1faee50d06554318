# gtl_sdfrbp_1

![layout of gtl_sdfrbp_1](../../build/datasheet/gtl_sdfrbp_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Q = IQ; Q_N = IQN`  
**State:** `ff (IQ, IQN) clocked_on: CLK, next_state: (D*!SCE)+(SCD*SCE), clear: !RESET_B`

**Size:** 18.72 x 3.78 um = 70.7616 um2 (39 sites); nearest kit cell sg13g2_sdfrbp_1: 68.9472 um2, ratio **1.03**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Q | output | - | diff 0.6732 um2 |
| Q_N | output | - | diff 0.6732 um2 |
| CLK | clock | 2.99 | gate 0.2028 um2 |
| D | input | 2.49 | gate 0.1508 um2 |
| RESET_B | input | 8.86 | gate 0.4212 um2 |
| SCD | input | 2.19 | gate 0.1508 um2 |
| SCE | input | 5.17 | gate 0.2626 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | CLK->Q | 239.2 | 214.6 | 252.0 / 230.9 | 0.94 | 665.4 | 825.0 | 35.63 | 72.66 | 31.77 | 20.68 | 329.4 | 226.5 |
| ss125 1.08 V 125 C | CLK->Q | 359.5 | 319.4 | 375.1 / 347.7 | 0.94 | 3017.0 | 3777.3 | 28.42 | 57.90 | 25.42 | 13.53 | 525.3 | 360.0 |
| ffm40 1.32 V -40 C | CLK->Q | 166.9 | 148.7 | 172.8 / 161.9 | 0.94 | 1472.7 | 1733.5 | 44.39 | 91.89 | 39.48 | 25.56 | 211.1 | 140.0 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
