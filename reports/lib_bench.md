# The independent Liberty check

Our Liberty (lib/gtl_stdcell_*.lib) entry by entry against gtl/libbench, a bench that shares no
code with the characteriser, on the extracted netlists (`python -m gtl.libbench check`;
tolerances and their reasons in gtl/libbench/tolerances.yaml).  Per cell and entry type the
range of bench / Liberty over every entry compared (**bold** where an entry of that type
fails; 'no group': an event the Liberty charges nothing; entries whose bench value is under 3 x
the absolute tolerance, e.g. a passive edge of -0.06 fJ, are left out), and the entries compared /
failing.  Delay, transition, power: at 4 grid points and 2 off it (0.05 ns / 15 fF, 0.45 ns /
85 fF, allowed the bench's own interpolation error there); constraints at the first grid
point and 0.25 / 0.08 ns; pulse widths at the first two slews.

## tt25 (tt25: mos_tt hbt_typ res_typ 1.20 V 25 C)

| cell | delay | transition | sense | power | leakage | capacitance | setup | hold | recovery | removal | min_pulse_width | compared | failing |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gtl_dfrbp_1 | 0.96..1.03 | 0.98..1.04 | ok | 0.98..1.09 | 0.99..1.01 | 0.97..1.00 | 0.97..1.01 | 0.98..1.00 | 0.98..1.01 | 1.01..1.02 | 0.99..1.00 | 312 | 0 |
| gtl_dfrbp_2 | **0.94..1.05** | 0.98..1.06 | ok | 0.95..1.09 | 0.99..1.01 | 0.97..1.00 | 0.97..1.01 | 0.99..1.01 | 0.98..1.01 | 1.01..1.02 | 0.99..1.00 | 312 | 7 |
| gtl_dfrbpq_1 | 1.00..1.04 | 0.98..1.06 | ok | 0.98..1.09 | 0.99..1.01 | 0.97..1.00 | 0.97..1.00 | 0.99..1.00 | 0.98..1.01 | 1.01..1.02 | 0.97..1.00 | 224 | 0 |
| gtl_dfrbpq_2 | 1.00..1.06 | **0.99..1.12** | ok | 0.96..1.09 | 0.99..1.01 | 0.97..1.00 | 0.97..1.01 | 0.99..1.00 | 0.98..1.02 | 1.01..1.02 | 0.99..1.00 | 224 | 1 |
| gtl_inv_1 | 1.00..1.07 | 0.97..1.01 | ok | 0.99..1.02 | 1.00 | 1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_2 | 1.00..1.15 | 0.98..1.02 | ok | 0.98..1.04 | 1.00 | 1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_4 | 1.00..1.18 | 1.00..1.06 | ok | 0.96..1.02 | 1.00 | 1.00..1.01 | - | - | - | - | - | 87 | 0 |
| gtl_inv_8 | 1.00..1.19 | 1.00..1.14 | ok | 0.89..1.00 | 1.00 | 1.00..1.01 | - | - | - | - | - | 87 | 0 |
| gtl_sdfrbp_1 | 0.96..1.03 | 0.98..1.05 | ok | 0.97..1.14 | 0.99..1.01 | 0.96..1.04 | 0.99..1.03 | 0.99..1.02 | 0.98..1.01 | 1.01..1.02 | 0.99..1.00 | 564 | 0 |
| gtl_sermux2_1 | 0.99..1.03 | 0.98..1.01 | ok | 0.98..1.01 | 0.99..1.00 | 0.98..1.01 | 0.99..1.02 | 1.00..1.09 | - | - | 0.97..1.00 | 321 | 0 |
| gtl_xor2_1 | 0.99..1.03 | 0.98..1.01 | ok | 0.96..1.02 | 1.00 | 0.98..1.02 | - | - | - | - | - | 307 | 0 |

## ss125 (ss125: mos_ss hbt_wcs res_wcs 1.08 V 125 C)

| cell | delay | transition | sense | power | leakage | capacitance | setup | hold | recovery | removal | min_pulse_width | compared | failing |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gtl_dfrbp_1 | 0.96..1.02 | 0.97..1.03 | ok | 0.99..1.07 | 1.00 | 0.97..1.00 | 0.98..1.01 | 0.99..1.00 | 0.98..1.02 | 1.00..1.03 | 0.98..1.00 | 312 | 0 |
| gtl_dfrbp_2 | **0.94..1.04** | 0.98..1.06 | ok | 0.99..1.07 | 1.00 | 0.97..1.00 | 0.99..1.01 | 0.99..1.02 | 0.98..1.02 | 1.00..1.03 | 1.00 | 312 | 8 |
| gtl_dfrbpq_1 | 1.00..1.04 | 0.98..1.05 | ok | 0.99..1.07 | 1.00 | 0.97..1.00 | 0.99..1.01 | 0.99..1.00 | 0.98..1.02 | 1.00..1.03 | 0.98..1.00 | 224 | 0 |
| gtl_dfrbpq_2 | 1.00..1.06 | **0.98..1.11** | ok | 0.97..1.07 | 1.00 | 0.97..1.00 | 0.99..1.01 | 0.99..1.02 | 0.98..1.02 | 1.00..1.03 | 1.00 | 224 | 1 |
| gtl_inv_1 | 1.00..1.04 | 0.97..1.01 | ok | 1.00..1.03 | 1.00 | 1.00..1.01 | - | - | - | - | - | 81 | 0 |
| gtl_inv_2 | 1.00..1.10 | 0.95..1.01 | ok | 0.99..1.07 | 1.00 | 1.00..1.01 | - | - | - | - | - | 81 | 0 |
| gtl_inv_4 | 1.00..1.14 | 0.96..1.03 | ok | 0.98..1.05 | 1.00 | 1.00..1.02 | - | - | - | - | - | 87 | 0 |
| gtl_inv_8 | 1.00..1.19 | 0.97..1.12 | ok | 0.94..1.02 | 1.00 | 1.00..1.02 | - | - | - | - | - | 87 | 0 |
| gtl_sdfrbp_1 | 0.96..1.03 | 0.97..1.04 | ok | 0.98..1.11 | 1.00 | 0.97..1.04 | 1.00..1.02 | 0.99..1.01 | 0.98..1.02 | 1.00..1.03 | 0.99..1.00 | 564 | 0 |
| gtl_sermux2_1 | 0.99..1.03 | 0.97..1.01 | ok | 0.98..1.02 | 1.00 | 0.98..1.00 | 0.99..1.02 | 1.00..1.05 | - | - | 0.99..1.00 | 321 | 0 |
| gtl_xor2_1 | 1.00..1.02 | 0.99..1.00 | ok | 0.99..1.02 | 1.00 | 0.98..1.01 | - | - | - | - | - | 307 | 0 |

## ffm40 (ffm40: mos_ff hbt_bcs res_bcs 1.32 V -40 C)

| cell | delay | transition | sense | power | leakage | capacitance | setup | hold | recovery | removal | min_pulse_width | compared | failing |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gtl_dfrbp_1 | 0.97..1.03 | 0.98..1.04 | ok | 0.94..1.08 | 1.00 | 0.96..1.00 | 0.97..1.01 | 0.99..1.01 | 0.98..1.03 | 1.00..1.01 | 0.97..1.02 | 312 | 0 |
| gtl_dfrbp_2 | **0.94..1.05** | 0.99..1.07 | ok | **0.87..1.08** | 1.00 | 0.96..1.00 | 0.97..1.00 | 0.99..1.01 | 0.97..0.99 | 1.00..1.01 | 0.99..1.00 | 312 | 6 |
| gtl_dfrbpq_1 | 1.00..1.04 | 0.99..1.05 | ok | 0.98..1.08 | 1.00 | 0.96..1.00 | 0.97..1.01 | 1.00..1.01 | 0.97..1.00 | 1.00..1.01 | 0.97..1.01 | 224 | 0 |
| gtl_dfrbpq_2 | 1.00..1.06 | 0.99..1.10 | ok | 0.93..1.08 | 1.00 | 0.96..1.00 | 0.97..1.00 | 1.00..1.02 | 0.97..1.00 | 1.00..1.01 | 0.96..1.00 | 224 | 0 |
| gtl_inv_1 | 1.00..1.10 | 0.99..1.02 | ok | 0.97..1.01 | 1.00 | 1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_2 | 1.00..1.18 | 1.00..1.07 | ok | 0.97..1.00 | 1.00 | 1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_4 | 1.00..1.21 | 1.00..1.10 | ok | 0.95..1.00 | 1.00 | 1.00..1.01 | - | - | - | - | - | 87 | 0 |
| gtl_inv_8 | 1.00..1.19 | 1.00..1.13 | ok | 0.88..1.00 | 1.00 | 1.00..1.01 | - | - | - | - | - | 87 | 0 |
| gtl_sdfrbp_1 | 0.96..1.04 | 0.99..1.05 | ok | 0.94..1.13 | 1.00 | 0.94..1.03 | 1.00..1.02 | 0.98..1.03 | 0.97..1.02 | 1.00..1.01 | 0.97..1.01 | 574 | 0 |
| gtl_sermux2_1 | 0.99..1.04 | 0.99..1.02 | ok | 0.97..1.04 | 1.00..1.02 | 0.96..1.02 | 0.98..1.05 | **1.02..1.14** | - | - | 0.99..1.00 | 321 | 1 |
| gtl_xor2_1 | 1.00..1.03 | 0.98..1.01 | ok | 0.99..1.01 | 1.00..1.01 | 0.97..1.03 | - | - | - | - | - | 307 | 0 |

## Failing entries

Every failing entry, worst first within its key (the keys NOT_MET.md names).

- `gtl_dfrbp_2/Q<-RESET_B/power`: 1 failing
  - BAD ffm40 gtl_dfrbp_2/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power, RESET_B:fall_power] Liberty/bench 1.150 (Liberty 0.05227, bench 0.04544; |diff| <= 10 % + 0.0003 pJ) at 2.507 ns, 0.6 pF (g66; worst of 1 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbp_2/Q_N<-RESET_B/delay`: 20 failing
  - BAD tt25 gtl_dfrbp_2/Q_N<-RESET_B/delay Q_N <- RESET_B preset when !CLK & !D & Q cell_rise Liberty/bench 1.061 (Liberty 0.5258, bench 0.4954; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.0468 pF (g01; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ffm40 gtl_dfrbp_2/Q_N<-RESET_B/delay Q_N <- RESET_B preset when !CLK & !D & Q cell_rise Liberty/bench 1.060 (Liberty 0.3401, bench 0.3209; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.0468 pF (g01; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_2/Q_N<-RESET_B/delay Q_N <- RESET_B preset when !CLK & !D & Q cell_rise Liberty/bench 1.060 (Liberty 1.13, bench 1.066; |diff| <= 5 % + 0.002) at 0.3294 ns, 0.1296 pF (g33; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ffm40 gtl_dfrbp_2/Q_N<-RESET_B/delay Q_N <- RESET_B preset when !CLK & !D & Q cell_rise Liberty/bench 1.059 (Liberty 0.578, bench 0.5458; |diff| <= 5 % + 0.002) at 0.6408 ns, 0.1296 pF (g43; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbpq_2/Q<-RESET_B/transition`: 2 failing
  - BAD tt25 gtl_dfrbpq_2/Q<-RESET_B/transition Q <- RESET_B clear when !CLK & D & Q fall_transition Liberty/bench 0.896 (Liberty 0.08511, bench 0.09501; |diff| <= 8 % + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbpq_2/Q<-RESET_B/transition Q <- RESET_B clear when !CLK & D & Q fall_transition Liberty/bench 0.897 (Liberty 0.1346, bench 0.15; |diff| <= 8 % + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1})
- `gtl_sermux2_1/D1/hold`: 1 failing
  - BAD ffm40 gtl_sermux2_1/D1/hold D1 hold_rising fall_constraint (related CLK) Liberty/bench 0.876 (Liberty -120.4, bench -137.6; |diff| <= 5 % + 0.01 ns) at 0.25 / 0.08 ns (off; worst of 1 case(s): D0=0) (ps)

## Cost

- gtl_dfrbp_1 tt25: 129 ngspice runs, 187 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbp_2 tt25: 129 ngspice runs, 209 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbpq_1 tt25: 129 ngspice runs, 201 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbpq_2 tt25: 129 ngspice runs, 194 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_inv_1 tt25: 26 ngspice runs, 4 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_2 tt25: 26 ngspice runs, 4 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_4 tt25: 28 ngspice runs, 6 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 28 runs from the cache)
- gtl_inv_8 tt25: 28 ngspice runs, 9 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 28 runs from the cache)
- gtl_sdfrbp_1 tt25: 441 ngspice runs, 625 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 441 runs from the cache)
- gtl_sermux2_1 tt25: 152 ngspice runs, 92 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 152 runs from the cache)
- gtl_xor2_1 tt25: 100 ngspice runs, 22 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 100 runs from the cache)
- all cells tt25: 1552 CPU-s
- gtl_dfrbp_1 ss125: 129 ngspice runs, 219 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbp_2 ss125: 129 ngspice runs, 242 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbpq_1 ss125: 129 ngspice runs, 204 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbpq_2 ss125: 129 ngspice runs, 220 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_inv_1 ss125: 26 ngspice runs, 4 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_2 ss125: 26 ngspice runs, 5 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_4 ss125: 28 ngspice runs, 8 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 28 runs from the cache)
- gtl_inv_8 ss125: 28 ngspice runs, 12 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 28 runs from the cache)
- gtl_sdfrbp_1 ss125: 441 ngspice runs, 879 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 441 runs from the cache)
- gtl_sermux2_1 ss125: 152 ngspice runs, 144 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 152 runs from the cache)
- gtl_xor2_1 ss125: 100 ngspice runs, 29 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 100 runs from the cache)
- all cells ss125: 1964 CPU-s
- gtl_dfrbp_1 ffm40: 129 ngspice runs, 198 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbp_2 ffm40: 129 ngspice runs, 271 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbpq_1 ffm40: 129 ngspice runs, 233 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_dfrbpq_2 ffm40: 129 ngspice runs, 216 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 129 runs from the cache)
- gtl_inv_1 ffm40: 26 ngspice runs, 3 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_2 ffm40: 26 ngspice runs, 4 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_4 ffm40: 28 ngspice runs, 6 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 28 runs from the cache)
- gtl_inv_8 ffm40: 28 ngspice runs, 8 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 28 runs from the cache)
- gtl_sdfrbp_1 ffm40: 441 ngspice runs, 678 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 441 runs from the cache)
- gtl_sermux2_1 ffm40: 152 ngspice runs, 87 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 152 runs from the cache)
- gtl_xor2_1 ffm40: 100 ngspice runs, 22 CPU-s (one thread each; this run 0 s with 4 jobs on 8 cores, 100 runs from the cache)
- all cells ffm40: 1726 CPU-s
