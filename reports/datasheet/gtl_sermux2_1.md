# gtl_sermux2_1

![layout of gtl_sermux2_1](../../build/datasheet/gtl_sermux2_1.png)

*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*

**Function:** `Z = (CLK*IQ)+(!CLK*D0)`  
**State:** `latch (IQ, IQN) enable: !CLK, data_in: D1`

**Size:** 7.68 x 3.78 um = 29.0304 um2 (16 sites); nearest kit cell sg13g2_mux2_1 + sg13g2_dlhq_1: 48.9888 um2, ratio **0.59**

## Pins

| pin | direction | capacitance tt25 (fF) | LEF antenna |
|---|---|---|---|
| Z | output | - | diff 0.7905 um2 |
| D0 | input | 2.55 | gate 0.1118 um2 |
| D1 | input | 2.32 | gate 0.1118 um2 |
| CLK | clock | 6.79 | gate 0.3354 um2 |
| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |

## Key figures (slew 96.6 ps, load 10 fF)

| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt25 1.20 V 25 C | D0->Z | 188.3 | 218.0 | 140.8 / 159.1 | 1.35 | 219.2 | 614.9 | 7.94 | 8.58 | 8.85 | 22.93 | 174.6 | 117.6 |
| ss125 1.08 V 125 C | D0->Z | 287.0 | 327.4 | 203.7 / 230.8 | 1.41 | 1084.5 | 2757.6 | 6.34 | 6.51 | 7.14 | 19.03 | 264.7 | 178.9 |
| ffm40 1.32 V -40 C | D0->Z | 131.8 | 147.6 | 97.4 / 111.5 | 1.34 | 445.4 | 1306.9 | 9.98 | 10.91 | 11.02 | 28.46 | 120.3 | 80.4 |

Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over the states in which neither edge moves an output.
