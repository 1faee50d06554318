# gtl_tx6 simulated from its own flops (release 0.3)

Written by `python -m gtl.macrosim report` (`make macro-sim`).  One ngspice deck per corner holds the
whole macro: the row part at transistor level (our cells extracted, the kit's as its SPICE, the TAP
nets' routed RC), every block as its own Magic extraction, the macro's wiring capacitance (Magic,
the wires alone), driven by the macro's clock and reset; the PRBS7 comes out of its own flops
(gtl/macrosim.py).  The formulas are “A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane
applications”, Sec. 1, eqs. (1) and (2), from the simulated tap currents (demo/bench.py).

| corner | clock (the sign-off corner's rate) | TAP streams | 010: sim / formula | 111: sim / formula | static power: sim / sum I x VCC | max V_CE | eye height x width | ngspice |
|---|---|---|---|---|---|---|---|---|
| tt27 | 1.3 ns, 0.769 Gb/s (tt25) | PRBS7, 0 of 786 bits differ | 115.80 / 116.66 mV (-0.7%) | 34.17 / 33.97 mV (+0.6%) | 9.657 / 9.297 mW (+3.9%) | 1.201 V | 136.6 mV x 1209 ps | 909 s |
| ss125 | 2.05 ns, 0.488 Gb/s (ss125) | PRBS7, 0 of 786 bits differ | 117.82 / 119.91 mV (-1.7%) | 35.62 / 34.86 mV (+2.2%) | 9.556 / 9.206 mW (+3.8%) | 1.199 V | 142.4 mV x 1906 ps | 1101 s |

Limits (demo/demo.yaml limits, taps/supply.yaml): swings within 10%, static power within 5%, each tail current within 10% of its coefficient, V_CE below 1.6 V over the whole transient; TAP streams equal to the PRBS7 reference (pnr/block.py).

| corner | tap currents (mA, pre main post1..4) |
|---|---|
| tt27 | 0.752, 5.025, 1.003, 0.502, 0.251, 0.251 |
| ss125 | 0.746, 4.989, 0.997, 0.499, 0.250, 0.250 |

## Planted faults

Each on the analogue part replaying the good run's TAP waveforms (the row part not simulated again).

| case | verdict | what the checks said |
|---|---|---|
| macrosim_cut_load_ss125 | caught | caught by swing: swing: 010 173.34 mV vs formula 119.96 mV (+44.5%); 111 51.69 mV vs formula 34.91 mV (+48.1%) (limit +-10%) |
| macrosim_cut_load_tt27 | caught | caught by swing: swing: 010 173.95 mV vs formula 116.66 mV (+49.1%); 111 50.97 mV vs formula 33.97 mV (+50.0%) (limit +-10%) |
| macrosim_tail_open_ss125 | caught | caught by coef: power: P 3.590 mW vs sum(I)*vcc 3.275 mW (+9.6%, limit +-5%); coef: tail currents off their coefficients: TAP1 0.000 mA vs 5.000 mA (limit +-10%) |
| macrosim_tail_open_tt27 | caught | caught by coef: power: P 3.621 mW vs sum(I)*vcc 3.301 mW (+9.7%, limit +-5%); coef: tail currents off their coefficients: TAP1 0.000 mA vs 5.000 mA (limit +-10%) |

## Eyes

![tt27](macro_eye_tt27.png)
![ss125](macro_eye_ss125.png)
