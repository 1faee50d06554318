# gtl_dfrbp_1

![layout of gtl_dfrbp_1](../../build/datasheet/gtl_dfrbp_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Q = IQ; Q_N = IQN`  
**State:** `ff (IQ, IQN) clocked_on: CLK, next_state: D, clear: !RESET_B`

**Size:** 13.44 x 3.78 um = 50.8032 um2 (28 sites); nearest kit cell sg13g2_dfrbp_1: 52.6176 um2, ratio **0.97**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Q | output | - | diff 0.6732 um2 |
| Q_N | output | - | diff 0.6732 um2 |
| CLK | clock | 3.21 | gate 0.2028 um2 |
| D | input | 3.30 | gate 0.1768 um2 |
| RESET_B | input | 8.92 | gate 0.4212 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | CLK->Q | 242.8 | 217.7 | 251.4 / 230.8 | 0.95 | 503.1 | 567.0 | 37.41 | 73.71 | 31.70 | 23.77 | 149.3 | 125.8 |
| ss125 1.08 V 125 C | CLK->Q | 364.5 | 324.2 | 374.3 / 347.7 | 0.95 | 2232.4 | 2633.7 | 29.84 | 58.75 | 25.33 | 19.29 | 233.5 | 205.2 |
| ffm40 1.32 V -40 C | CLK->Q | 169.4 | 150.8 | 172.2 / 161.8 | 0.96 | 1125.7 | 1160.7 | 46.54 | 92.31 | 39.43 | 29.24 | 98.1 | 84.0 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
