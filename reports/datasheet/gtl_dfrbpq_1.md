# gtl_dfrbpq_1

![layout of gtl_dfrbpq_1](../../build/datasheet/gtl_dfrbpq_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Q = IQ`  
**State:** `ff (IQ, IQN) clocked_on: CLK, next_state: D, clear: !RESET_B`

**Size:** 12.48 x 3.78 um = 47.1744 um2 (26 sites); nearest kit cell sg13g2_dfrbpq_1: 48.9888 um2, ratio **0.96**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Q | output | - | diff 0.6732 um2 |
| CLK | clock | 3.21 | gate 0.2028 um2 |
| D | input | 3.30 | gate 0.1768 um2 |
| RESET_B | input | 8.92 | gate 0.4212 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | CLK->Q | 239.1 | 213.4 | 220.3 / 213.9 | 1.04 | 446.3 | 510.5 | 30.49 | 25.33 | 31.71 | 23.86 | 150.0 | 126.1 |
| ss125 1.08 V 125 C | CLK->Q | 358.8 | 317.2 | 326.7 / 320.9 | 1.04 | 1968.4 | 2384.3 | 24.32 | 20.14 | 25.33 | 20.13 | 234.5 | 207.0 |
| ffm40 1.32 V -40 C | CLK->Q | 166.9 | 147.9 | 152.2 / 149.8 | 1.04 | 1017.8 | 1055.4 | 37.93 | 31.85 | 39.43 | 29.42 | 98.2 | 85.8 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
