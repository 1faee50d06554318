# gtl_dfrbp_2

![layout of gtl_dfrbp_2](../../build/datasheet/gtl_dfrbp_2.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Q = IQ; Q_N = IQN`  
**State:** `ff (IQ, IQN) clocked_on: CLK, next_state: D, clear: !RESET_B`

**Size:** 14.40 x 3.78 um = 54.4320 um2 (30 sites); nearest kit cell sg13g2_dfrbp_2: 54.4320 um2, ratio **1.00**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Q | output | - | diff 0.7524 um2 |
| Q_N | output | - | diff 0.7524 um2 |
| CLK | clock | 3.21 | gate 0.2028 um2 |
| D | input | 3.30 | gate 0.1768 um2 |
| RESET_B | input | 8.92 | gate 0.4212 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 20 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | CLK->Q | 256.5 | 243.2 | 303.9 / 269.0 | 0.87 | 630.5 | 686.1 | 46.22 | 102.67 | 31.71 | 23.88 | 146.5 | 124.0 |
| ss125 1.08 V 125 C | CLK->Q | 386.2 | 362.4 | 454.4 / 406.0 | 0.87 | 2890.5 | 3213.9 | 36.58 | 81.30 | 25.33 | 19.39 | 233.4 | 205.3 |
| ffm40 1.32 V -40 C | CLK->Q | 179.3 | 167.5 | 206.9 / 188.5 | 0.88 | 1365.7 | 1383.5 | 58.38 | 129.15 | 39.43 | 29.43 | 98.0 | 84.0 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
