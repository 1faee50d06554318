# gtl_dfrbpq_2

![layout of gtl_dfrbpq_2](../../build/datasheet/gtl_dfrbpq_2.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Q = IQ`  
**State:** `ff (IQ, IQN) clocked_on: CLK, next_state: D, clear: !RESET_B`

**Size:** 12.96 x 3.78 um = 48.9888 um2 (27 sites); nearest kit cell sg13g2_dfrbpq_2: 50.8032 um2, ratio **0.96**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Q | output | - | diff 0.7524 um2 |
| CLK | clock | 3.21 | gate 0.2028 um2 |
| D | input | 3.30 | gate 0.1768 um2 |
| RESET_B | input | 8.93 | gate 0.4212 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 20 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | CLK->Q | 255.1 | 241.8 | 234.8 / 230.2 | 1.07 | 516.8 | 573.1 | 35.06 | 28.74 | 31.71 | 24.05 | 146.9 | 125.8 |
| ss125 1.08 V 125 C | CLK->Q | 383.9 | 360.1 | 349.3 / 344.9 | 1.07 | 2362.7 | 2715.2 | 27.84 | 22.74 | 25.34 | 21.09 | 233.6 | 207.0 |
| ffm40 1.32 V -40 C | CLK->Q | 178.3 | 166.7 | 162.4 / 160.9 | 1.07 | 1150.0 | 1172.9 | 43.99 | 36.25 | 39.44 | 29.81 | 98.1 | 84.0 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
