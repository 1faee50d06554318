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
| gtl_dfrbp_1 | 0.96..1.03 | 0.98..1.04 | ok | 0.99..1.07 | 1.00 | 0.97..1.00 | 0.98..1.01 | 0.99..1.00 | 0.98..1.02 | 1.00..1.03 | 0.98..1.00 | 312 | 0 |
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
| gtl_dfrbp_1 | 0.96..1.04 | 0.99..1.04 | ok | 0.94..1.08 | 1.00 | 0.95..1.00 | 0.97..1.01 | 0.99..1.01 | 0.97..1.02 | 1.00..1.01 | 0.98..1.02 | 312 | 0 |
| gtl_inv_1 | 1.00..1.10 | 0.99..1.02 | ok | 0.97..1.01 | 1.00 | 1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_2 | 1.00..1.18 | 1.00..1.07 | ok | 0.97..1.00 | 1.00 | 1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_4 | 1.00..1.21 | 1.00..1.10 | ok | 0.95..1.00 | 1.00 | 1.00..1.01 | - | - | - | - | - | 87 | 0 |
| gtl_inv_8 | 1.00..1.19 | 1.00..1.13 | ok | 0.88..1.00 | 1.00 | 1.00..1.01 | - | - | - | - | - | 87 | 0 |
| gtl_sdfrbp_1 | 0.96..1.04 | 0.99..1.05 | ok | 0.94..1.13 | 1.00 | 0.94..1.03 | 1.00..1.02 | 0.98..1.03 | 0.97..1.02 | 1.00..1.01 | 0.97..1.01 | 574 | 0 |
| gtl_sermux2_1 | 0.99..1.04 | 0.99..1.02 | ok | 0.97..1.04 | 1.00..1.02 | 0.96..1.02 | 0.98..1.05 | **1.02..1.14** | - | - | 0.99..1.00 | 321 | 1 |
| gtl_xor2_1 | 1.00..1.03 | 0.98..1.01 | ok | 0.99..1.01 | 1.00..1.01 | 0.97..1.03 | - | - | - | - | - | 307 | 0 |

## Failing entries

Every failing entry, worst first within its key (the keys NOT_MET.md names).

- `gtl_sermux2_1/D1/hold`: 1 failing
  - BAD ffm40 gtl_sermux2_1/D1/hold D1 hold_rising fall_constraint (related CLK) Liberty/bench 0.876 (Liberty -120.4, bench -137.6; |diff| <= 5 % + 0.01 ns) at 0.25 / 0.08 ns (off; worst of 1 case(s): D0=0) (ps)

## Cost

- gtl_dfrbp_1 tt25: 129 ngspice runs, 200 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 129 runs from the cache)
- gtl_inv_1 tt25: 26 ngspice runs, 5 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_2 tt25: 26 ngspice runs, 6 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_4 tt25: 28 ngspice runs, 8 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 28 runs from the cache)
- gtl_inv_8 tt25: 28 ngspice runs, 13 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 28 runs from the cache)
- gtl_sdfrbp_1 tt25: 441 ngspice runs, 732 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 441 runs from the cache)
- gtl_sermux2_1 tt25: 152 ngspice runs, 133 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 152 runs from the cache)
- gtl_xor2_1 tt25: 100 ngspice runs, 35 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 100 runs from the cache)
- all cells tt25: 1132 CPU-s
- gtl_dfrbp_1 ss125: 129 ngspice runs, 254 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 129 runs from the cache)
- gtl_inv_1 ss125: 26 ngspice runs, 6 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_2 ss125: 26 ngspice runs, 8 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_4 ss125: 28 ngspice runs, 12 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 28 runs from the cache)
- gtl_inv_8 ss125: 28 ngspice runs, 19 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 28 runs from the cache)
- gtl_sdfrbp_1 ss125: 441 ngspice runs, 977 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 441 runs from the cache)
- gtl_sermux2_1 ss125: 152 ngspice runs, 147 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 152 runs from the cache)
- gtl_xor2_1 ss125: 100 ngspice runs, 33 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 100 runs from the cache)
- all cells ss125: 1456 CPU-s
- gtl_dfrbp_1 ffm40: 129 ngspice runs, 250 CPU-s (one thread each; this run 50 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_1 ffm40: 26 ngspice runs, 4 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_2 ffm40: 26 ngspice runs, 4 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 26 runs from the cache)
- gtl_inv_4 ffm40: 28 ngspice runs, 7 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 28 runs from the cache)
- gtl_inv_8 ffm40: 28 ngspice runs, 11 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 28 runs from the cache)
- gtl_sdfrbp_1 ffm40: 441 ngspice runs, 786 CPU-s (one thread each; this run 145 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_sermux2_1 ffm40: 152 ngspice runs, 128 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 152 runs from the cache)
- gtl_xor2_1 ffm40: 100 ngspice runs, 37 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 100 runs from the cache)
- all cells ffm40: 1227 CPU-s
