# gtl_dfrbp_1

![layout of gtl_dfrbp_1](../../build/datasheet/gtl_dfrbp_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Q = IQ; Q_N = IQN`  
**State:** `ff (IQ, IQN) clocked_on: CLK, next_state: D, clear: !RESET_B`

**Size:** 12.96 x 3.78 um = 48.9888 um2 (27 sites); nearest kit cell sg13g2_dfrbp_1: 52.6176 um2, ratio **0.93**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Q | output | - | diff 0.8415 um2 |
| Q_N | output | - | diff 0.6732 um2 |
| CLK | clock | 3.03 | gate 0.2028 um2 |
| D | input | 2.78 | gate 0.1768 um2 |
| RESET_B | input | 7.95 | gate 0.4212 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | CLK->Q | 244.0 | 221.1 | 251.4 / 230.8 | 0.96 | 502.9 | 567.0 | 36.72 | 73.71 | 32.27 | 23.77 | 139.7 | 125.8 |
| ss125 1.08 V 125 C | CLK->Q | 367.3 | 329.9 | 374.3 / 347.7 | 0.97 | 2232.4 | 2633.7 | 29.34 | 58.75 | 25.86 | 19.29 | 220.1 | 205.2 |
| ffm40 1.32 V -40 C | CLK->Q | 170.1 | 153.0 | 172.2 / 161.8 | 0.97 | 1125.5 | 1160.7 | 45.67 | 92.31 | 40.03 | 29.24 | 92.8 | 84.0 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
