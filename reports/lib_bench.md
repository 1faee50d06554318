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
| gtl_dfrbp_1 | **0.96..1.35** | **0.64..1.00** | ok | **0.99..1.63, no group** | **0.40..0.80** | 0.95..1.01 | 0.98..1.03 | 0.97..0.99 | 0.99..1.05 | 1.00..1.03 | **0.16..1.02** | 260 | 42 |
| gtl_inv_1 | 0.99..1.07 | 0.94..1.01 | ok | 0.98..1.02 | 1.00 | 0.96..1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_2 | 0.99..1.16 | 0.95..1.02 | ok | 0.98..1.05 | 1.00 | 0.95..1.00 | - | - | - | - | - | 81 | 0 |
| gtl_inv_4 | 0.99..1.18 | 0.96..1.05 | ok | 0.96..1.02 | 1.00 | 0.95..1.00 | - | - | - | - | - | 87 | 0 |
| gtl_inv_8 | 0.99..1.20 | 0.96..1.14 | ok | 0.89..1.00 | 1.00 | 0.95..1.00 | - | - | - | - | - | 87 | 0 |
| gtl_sdfrbp_1 | **0.96..1.35** | **0.64..1.00** | ok | **0.95..1.64, no group** | **0.40..0.89** | **0.87..1.05** | 1.00..1.03 | 0.98..1.01 | 1.00..1.03 | 1.01..1.03 | **0.16..1.01** | 334 | 83 |
| gtl_sermux2_1 | 0.99..1.03 | **0.71..1.00** | ok | **0.79..1.85, no group** | **0.48..0.70** | 0.93..1.00 | 0.99..1.02 | 0.99..1.09 | - | - | **0.21..1.97** | 287 | 43 |
| gtl_xor2_1 | 0.98..1.02 | **0.80..1.01** | ok | **-2.67..1.30** | **0.43..1.00** | 0.96..1.00 | - | - | - | - | - | 307 | 15 |

## ss125 (ss125: mos_ss hbt_wcs res_wcs 1.08 V 125 C)

| cell | delay | transition | sense | power | leakage | capacitance | setup | hold | recovery | removal | min_pulse_width | compared | failing |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gtl_dfrbp_1 | **0.96..1.33** | **0.65..1.00** | ok | **1.00..1.64, no group** | **0.72..1.00** | 0.96..1.01 | 1.00..1.03 | 0.98..1.03 | 1.00..1.05 | 1.00..1.03 | **0.19..1.01** | 260 | 36 |
| gtl_inv_1 | 0.99..1.04 | 0.94..1.01 | ok | 0.97..1.04 | 1.00 | 0.98..1.01 | - | - | - | - | - | 81 | 0 |
| gtl_inv_2 | 0.99..1.11 | 0.94..1.01 | ok | 0.97..1.08 | 1.00 | 0.97..1.01 | - | - | - | - | - | 81 | 0 |
| gtl_inv_4 | 0.99..1.14 | 0.94..1.03 | ok | 0.98..1.06 | 1.00 | 0.98..1.02 | - | - | - | - | - | 87 | 0 |
| gtl_inv_8 | 0.99..1.20 | 0.95..1.12 | ok | 0.93..1.02 | 1.00 | 0.98..1.02 | - | - | - | - | - | 87 | 0 |
| gtl_sdfrbp_1 | **0.96..1.34** | **0.64..1.00** | ok | **0.98..1.66, no group** | **0.72..1.00** | **0.87..1.05** | 0.99..1.02 | 0.98..1.01 | 1.00..1.05 | 1.01..1.05 | **0.20..1.01** | 334 | 57 |
| gtl_sermux2_1 | 0.98..1.03 | **0.70..1.00** | ok | **0.81..1.85, no group** | **0.82..1.04** | 0.94..1.00 | 1.00..1.01 | 0.98..1.05 | - | - | **0.26..2.11** | 287 | 41 |
| gtl_xor2_1 | 0.96..1.02 | **0.77..1.00** | ok | **-10.61..26.99** | **0.87..1.00** | 0.96..1.00 | - | - | - | - | - | 307 | 17 |

## Failing entries

Every failing entry, worst first within its key (the keys NOT_MET.md names).

- `gtl_dfrbp_1/-/leakage`: 20 failing
  - BAD tt25 gtl_dfrbp_1/-/leakage when CLK & !D & !RESET_B & !Q Liberty/bench 2.474 (Liberty 1168, bench 472.2; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_dfrbp_1/-/leakage when CLK & D & !RESET_B & !Q Liberty/bench 2.203 (Liberty 1065, bench 483.5; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_dfrbp_1/-/leakage when !CLK & D & !RESET_B & !Q Liberty/bench 2.172 (Liberty 1044, bench 480.5; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_dfrbp_1/-/leakage when !CLK & !D & RESET_B & Q Liberty/bench 1.708 (Liberty 890, bench 521.1; |diff| <= 10 % + 1 pW) 1 state(s)
- `gtl_dfrbp_1/CLK/min_pulse_width`: 4 failing
  - BAD tt25 gtl_dfrbp_1/CLK/min_pulse_width CLK min_pulse_width rise_constraint Liberty/bench 6.291 (Liberty 1757, bench 279.3; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
  - BAD ss125 gtl_dfrbp_1/CLK/min_pulse_width CLK min_pulse_width rise_constraint Liberty/bench 5.181 (Liberty 2030, bench 391.8; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
  - BAD tt25 gtl_dfrbp_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 3.732 (Liberty 1673, bench 448.2; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
  - BAD ss125 gtl_dfrbp_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 3.060 (Liberty 1842, bench 601.9; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
- `gtl_dfrbp_1/CLK/power`: 4 failing
  - BAD tt25 gtl_dfrbp_1/CLK/power CLK rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01704; an event of 17.04 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 0, 'IQ': 0})
  - BAD tt25 gtl_dfrbp_1/CLK/power CLK fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02972; an event of 29.72 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/CLK/power CLK rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01362; an event of 13.62 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 0, 'IQ': 0})
  - BAD ss125 gtl_dfrbp_1/CLK/power CLK fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02377; an event of 23.77 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbp_1/D/power`: 4 failing
  - BAD tt25 gtl_dfrbp_1/D/power D rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01377; an event of 13.77 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 0})
  - BAD tt25 gtl_dfrbp_1/D/power D fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01398; an event of 13.98 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/D/power D rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01088; an event of 10.88 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 0})
  - BAD ss125 gtl_dfrbp_1/D/power D fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01106; an event of 11.06 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbp_1/Q<-CLK/transition`: 8 failing
  - BAD ss125 gtl_dfrbp_1/Q<-CLK/transition Q <- CLK rising_edge rise_transition Liberty/bench 1.535 (Liberty 0.05939, bench 0.03869; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): CLKr {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 0})
  - BAD tt25 gtl_dfrbp_1/Q<-CLK/transition Q <- CLK rising_edge rise_transition Liberty/bench 1.460 (Liberty 0.0362, bench 0.0248; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): CLKr {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 0})
  - BAD ss125 gtl_dfrbp_1/Q<-CLK/transition Q <- CLK rising_edge fall_transition Liberty/bench 1.345 (Liberty 0.06392, bench 0.04751; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q<-CLK/transition Q <- CLK rising_edge rise_transition Liberty/bench 1.334 (Liberty 0.03313, bench 0.02484; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): CLKr {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 0})
- `gtl_dfrbp_1/Q<-RESET_B/delay`: 4 failing
  - BAD tt25 gtl_dfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.741 (Liberty 0.2222, bench 0.3001; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.750 (Liberty 0.3501, bench 0.4671; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.826 (Liberty 0.3009, bench 0.3642; |diff| <= 5 % + 2.9 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.827 (Liberty 0.4655, bench 0.563; |diff| <= 5 % + 2.8 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbp_1/Q<-RESET_B/power`: 6 failing
  - BAD ss125 gtl_dfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.608 (Liberty 0.01612, bench 0.02652; |diff| <= 10 % + 0.1 % interp. + 0.0003 pJ) at 0.45 ns, 0.085 pF (o1; worst of 4 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 16.12 < 25.90 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 16.12 < 26.47 fJ
  - BAD tt25 gtl_dfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.613 (Liberty 0.02053, bench 0.03351; |diff| <= 10 % + 0.0 % interp. + 0.0003 pJ) at 0.45 ns, 0.085 pF (o1; worst of 4 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 20.53 < 32.62 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 20.53 < 33.36 fJ
  - BAD ss125 gtl_dfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.614 (Liberty 0.01607, bench 0.02616; |diff| <= 10 % + 0.0 % interp. + 0.0003 pJ) at 0.05 ns, 0.015 pF (o0; worst of 4 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 16.07 < 25.68 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 16.07 < 26.15 fJ
  - BAD tt25 gtl_dfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.620 (Liberty 0.0205, bench 0.03305; |diff| <= 10 % + 0.1 % interp. + 0.0003 pJ) at 0.05 ns, 0.015 pF (o0; worst of 4 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 20.50 < 32.32 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'IQ': 1}: 20.50 < 32.98 fJ
- `gtl_dfrbp_1/Q<-RESET_B/transition`: 4 failing
  - BAD ss125 gtl_dfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.457 (Liberty 0.1158, bench 0.07948; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.261 (Liberty 0.09992, bench 0.07924; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.212 (Liberty 0.06034, bench 0.04977; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.130 (Liberty 0.05606, bench 0.04962; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbp_1/Q_N<-CLK/transition`: 8 failing
  - BAD ss125 gtl_dfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge rise_transition Liberty/bench 1.464 (Liberty 0.06661, bench 0.04551; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge rise_transition Liberty/bench 1.405 (Liberty 0.06393, bench 0.04551; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge rise_transition Liberty/bench 1.362 (Liberty 0.03968, bench 0.02912; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge fall_transition Liberty/bench 1.264 (Liberty 0.05947, bench 0.04706; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): CLKr {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 0})
- `gtl_dfrbp_1/Q_N<-RESET_B/delay`: 4 failing
  - BAD ss125 gtl_dfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.881 (Liberty 0.537, bench 0.6097; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.888 (Liberty 0.3447, bench 0.3881; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.916 (Liberty 0.6288, bench 0.6865; |diff| <= 5 % + 0.4 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.916 (Liberty 0.4037, bench 0.4407; |diff| <= 5 % + 0.3 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 4 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbp_1/Q_N<-RESET_B/transition`: 6 failing
  - BAD tt25 gtl_dfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.553 (Liberty 0.05219, bench 0.0336; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.550 (Liberty 0.08142, bench 0.05253; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): RESET_Bf {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 1})
  - BAD ss125 gtl_dfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.503 (Liberty 0.07888, bench 0.05248; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
  - BAD tt25 gtl_dfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.456 (Liberty 0.04889, bench 0.03357; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'IQ': 1})
- `gtl_dfrbp_1/RESET_B/min_pulse_width`: 2 failing
  - BAD tt25 gtl_dfrbp_1/RESET_B/min_pulse_width RESET_B min_pulse_width fall_constraint Liberty/bench 3.497 (Liberty 1673, bench 478.3; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): CLK=0) (ps)
  - BAD ss125 gtl_dfrbp_1/RESET_B/min_pulse_width RESET_B min_pulse_width fall_constraint Liberty/bench 2.782 (Liberty 1842, bench 661.9; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): CLK=0) (ps)
- `gtl_dfrbp_1/RESET_B/power`: 4 failing
  - BAD tt25 gtl_dfrbp_1/RESET_B/power RESET_B rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01447; an event of 14.47 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 0, 'IQ': 0})
  - BAD tt25 gtl_dfrbp_1/RESET_B/power RESET_B fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01062; an event of 10.62 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 0})
  - BAD ss125 gtl_dfrbp_1/RESET_B/power RESET_B rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01155; an event of 11.55 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 0, 'IQ': 0})
  - BAD ss125 gtl_dfrbp_1/RESET_B/power RESET_B fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.00838; an event of 8.38 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'IQ': 0})
- `gtl_sdfrbp_1/-/leakage`: 72 failing
  - BAD tt25 gtl_sdfrbp_1/-/leakage when CLK & !D & !RESET_B & !SCD & !SCE & !Q Liberty/bench 2.499 (Liberty 1524, bench 609.9; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_sdfrbp_1/-/leakage when CLK & D & !RESET_B & !SCD & !SCE & !Q Liberty/bench 2.280 (Liberty 1427, bench 625.6; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_sdfrbp_1/-/leakage when !CLK & D & !RESET_B & !SCD & !SCE & !Q Liberty/bench 2.261 (Liberty 1407, bench 622.5; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_sdfrbp_1/-/leakage when !CLK & !D & RESET_B & SCD & !SCE & !Q Liberty/bench 2.190 (Liberty 1282, bench 585.6; |diff| <= 10 % + 1 pW) 1 state(s)
- `gtl_sdfrbp_1/CLK/min_pulse_width`: 4 failing
  - BAD tt25 gtl_sdfrbp_1/CLK/min_pulse_width CLK min_pulse_width rise_constraint Liberty/bench 6.198 (Liberty 1757, bench 283.5; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
  - BAD ss125 gtl_sdfrbp_1/CLK/min_pulse_width CLK min_pulse_width rise_constraint Liberty/bench 5.112 (Liberty 2030, bench 397.1; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
  - BAD tt25 gtl_sdfrbp_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 3.703 (Liberty 1673, bench 451.7; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
  - BAD ss125 gtl_sdfrbp_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 3.037 (Liberty 1842, bench 606.4; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Q=1) (ps)
- `gtl_sdfrbp_1/CLK/power`: 4 failing
  - BAD tt25 gtl_sdfrbp_1/CLK/power CLK rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01894; an event of 18.94 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 15 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 0})
  - BAD tt25 gtl_sdfrbp_1/CLK/power CLK fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.03023; an event of 30.23 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/CLK/power CLK rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01512; an event of 15.12 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 15 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 0})
  - BAD ss125 gtl_sdfrbp_1/CLK/power CLK fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02415; an event of 24.15 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
- `gtl_sdfrbp_1/D/power`: 4 failing
  - BAD tt25 gtl_sdfrbp_1/D/power D rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02708; an event of 27.08 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 0})
  - BAD tt25 gtl_sdfrbp_1/D/power D fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02544; an event of 25.44 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/D/power D rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02152; an event of 21.52 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 0})
  - BAD ss125 gtl_sdfrbp_1/D/power D fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02024; an event of 20.24 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
- `gtl_sdfrbp_1/Q<-CLK/transition`: 8 failing
  - BAD ss125 gtl_sdfrbp_1/Q<-CLK/transition Q <- CLK rising_edge rise_transition Liberty/bench 1.565 (Liberty 0.06063, bench 0.03875; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 0})
  - BAD tt25 gtl_sdfrbp_1/Q<-CLK/transition Q <- CLK rising_edge rise_transition Liberty/bench 1.473 (Liberty 0.03667, bench 0.0249; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): CLKr {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 0})
  - BAD tt25 gtl_sdfrbp_1/Q<-CLK/transition Q <- CLK rising_edge rise_transition Liberty/bench 1.398 (Liberty 0.03478, bench 0.02488; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 0})
  - BAD ss125 gtl_sdfrbp_1/Q<-CLK/transition Q <- CLK rising_edge fall_transition Liberty/bench 1.329 (Liberty 0.06312, bench 0.0475; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): CLKr {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1})
- `gtl_sdfrbp_1/Q<-RESET_B/delay`: 4 failing
  - BAD tt25 gtl_sdfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.740 (Liberty 0.2223, bench 0.3005; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.749 (Liberty 0.3501, bench 0.4674; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.826 (Liberty 0.301, bench 0.3646; |diff| <= 5 % + 2.9 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q<-RESET_B/delay Q <- RESET_B clear cell_fall Liberty/bench 0.826 (Liberty 0.4655, bench 0.5633; |diff| <= 5 % + 2.8 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
- `gtl_sdfrbp_1/Q<-RESET_B/power`: 6 failing
  - BAD ss125 gtl_sdfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.603 (Liberty 0.01598, bench 0.02649; |diff| <= 10 % + 0.1 % interp. + 0.0003 pJ) at 0.45 ns, 0.085 pF (o1; worst of 16 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.98 < 25.75 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 15.98 < 25.76 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 15.98 < 25.77 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.98 < 25.77 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 15.98 < 26.47 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 15.98 < 26.48 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.98 < 26.36 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 15.98 < 26.37 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 15.98 < 26.47 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 15.98 < 26.38 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.98 < 26.38 fJ
  - BAD tt25 gtl_sdfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.609 (Liberty 0.02038, bench 0.03346; |diff| <= 10 % + 0.0 % interp. + 0.0003 pJ) at 0.45 ns, 0.085 pF (o1; worst of 16 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.38 < 32.43 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 20.38 < 32.44 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 20.38 < 32.45 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.38 < 32.45 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 20.38 < 33.44 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 20.38 < 33.45 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.38 < 33.22 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 20.38 < 33.24 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 20.38 < 33.44 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 20.38 < 33.25 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.38 < 33.25 fJ
  - BAD ss125 gtl_sdfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.610 (Liberty 0.01595, bench 0.02613; |diff| <= 10 % + 0.0 % interp. + 0.0003 pJ) at 0.05 ns, 0.015 pF (o0; worst of 16 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.95 < 25.54 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 15.95 < 25.55 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 15.95 < 25.57 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.95 < 25.58 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 15.95 < 26.11 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 15.95 < 26.13 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.95 < 26.04 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 15.95 < 26.05 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 15.95 < 26.11 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 15.95 < 26.08 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 15.95 < 26.09 fJ
  - BAD tt25 gtl_sdfrbp_1/Q<-RESET_B/power RESET_B fall moving Q-, Q_N+ [Q:fall_power, Q_N:rise_power] Liberty/bench 0.617 (Liberty 0.02037, bench 0.03301; |diff| <= 10 % + 0.1 % interp. + 0.0003 pJ) at 0.05 ns, 0.015 pF (o0; worst of 16 state(s): {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}); charged less than it costs: {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.37 < 32.14 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 20.37 < 32.14 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 20.37 < 32.17 fJ; {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.37 < 32.17 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 20.37 < 32.99 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 20.37 < 33.00 fJ; {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.37 < 32.84 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1}: 20.37 < 32.85 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1}: 20.37 < 32.98 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1}: 20.37 < 32.88 fJ; {'CLK': 1, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1}: 20.37 < 32.89 fJ
- `gtl_sdfrbp_1/Q<-RESET_B/transition`: 4 failing
  - BAD ss125 gtl_sdfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.457 (Liberty 0.1158, bench 0.07948; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.261 (Liberty 0.09991, bench 0.07924; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.212 (Liberty 0.06034, bench 0.04977; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/Q<-RESET_B/transition Q <- RESET_B clear fall_transition Liberty/bench 1.130 (Liberty 0.05607, bench 0.04962; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
- `gtl_sdfrbp_1/Q_N<-CLK/transition`: 8 failing
  - BAD ss125 gtl_sdfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge rise_transition Liberty/bench 1.471 (Liberty 0.06689, bench 0.04548; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge rise_transition Liberty/bench 1.421 (Liberty 0.06464, bench 0.04548; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge rise_transition Liberty/bench 1.386 (Liberty 0.04038, bench 0.02913; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): CLKr {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q_N<-CLK/transition Q_N <- CLK rising_edge fall_transition Liberty/bench 1.299 (Liberty 0.06116, bench 0.04708; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 4 case(s): CLKr {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 0})
- `gtl_sdfrbp_1/Q_N<-RESET_B/delay`: 4 failing
  - BAD ss125 gtl_sdfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.880 (Liberty 0.537, bench 0.61; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.887 (Liberty 0.3448, bench 0.3885; |diff| <= 5 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.915 (Liberty 0.4037, bench 0.4411; |diff| <= 5 % + 0.3 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q_N<-RESET_B/delay Q_N <- RESET_B preset cell_rise Liberty/bench 0.916 (Liberty 0.6288, bench 0.6869; |diff| <= 5 % + 0.4 % interp. + 0.002) at 0.05 ns, 0.015 pF (o0; worst of 16 case(s): RESET_Bf {'CLK': 1, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 0, 'IQ': 1})
- `gtl_sdfrbp_1/Q_N<-RESET_B/transition`: 6 failing
  - BAD tt25 gtl_sdfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.553 (Liberty 0.05219, bench 0.0336; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.551 (Liberty 0.08146, bench 0.05252; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 16 case(s): RESET_Bf {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.503 (Liberty 0.0789, bench 0.05248; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/Q_N<-RESET_B/transition Q_N <- RESET_B preset rise_transition Liberty/bench 1.456 (Liberty 0.04888, bench 0.03357; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): RESET_Bf {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
- `gtl_sdfrbp_1/RESET_B/min_pulse_width`: 2 failing
  - BAD tt25 gtl_sdfrbp_1/RESET_B/min_pulse_width RESET_B min_pulse_width fall_constraint Liberty/bench 3.497 (Liberty 1673, bench 478.3; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): CLK=0) (ps)
  - BAD ss125 gtl_sdfrbp_1/RESET_B/min_pulse_width RESET_B min_pulse_width fall_constraint Liberty/bench 2.782 (Liberty 1842, bench 661.9; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): CLK=0) (ps)
- `gtl_sdfrbp_1/RESET_B/power`: 4 failing
  - BAD tt25 gtl_sdfrbp_1/RESET_B/power RESET_B rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01462; an event of 14.62 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 15 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 0, 'SCD': 0, 'SCE': 0, 'IQ': 0})
  - BAD tt25 gtl_sdfrbp_1/RESET_B/power RESET_B fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01048; an event of 10.48 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 15 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 0})
  - BAD ss125 gtl_sdfrbp_1/RESET_B/power RESET_B rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01167; an event of 11.67 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 15 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 0, 'SCD': 0, 'SCE': 0, 'IQ': 0})
  - BAD ss125 gtl_sdfrbp_1/RESET_B/power RESET_B fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.008286; an event of 8.29 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 15 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 0})
- `gtl_sdfrbp_1/SCD/capacitance`: 2 failing
  - BAD tt25 gtl_sdfrbp_1/SCD/capacitance rise_capacitance_range Liberty/bench 1.149 (Liberty 2.069, bench 1.802; covers 1.802..2.202 fF within 10 %) range 2.069..2.202 fF
  - BAD ss125 gtl_sdfrbp_1/SCD/capacitance rise_capacitance_range Liberty/bench 1.147 (Liberty 2.016, bench 1.757; covers 1.757..2.135 fF within 10 %) range 2.016..2.138 fF
- `gtl_sdfrbp_1/SCD/power`: 4 failing
  - BAD tt25 gtl_sdfrbp_1/SCD/power SCD rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02373; an event of 23.73 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 0})
  - BAD tt25 gtl_sdfrbp_1/SCD/power SCD fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02321; an event of 23.21 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/SCD/power SCD rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01886; an event of 18.86 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 0})
  - BAD ss125 gtl_sdfrbp_1/SCD/power SCD fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01845; an event of 18.45 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 0, 'RESET_B': 1, 'SCD': 1, 'SCE': 1, 'IQ': 1})
- `gtl_sdfrbp_1/SCE/power`: 4 failing
  - BAD tt25 gtl_sdfrbp_1/SCE/power SCE rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02924; an event of 29.24 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
  - BAD tt25 gtl_sdfrbp_1/SCE/power SCE fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02641; an event of 26.41 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 0})
  - BAD ss125 gtl_sdfrbp_1/SCE/power SCE rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.02324; an event of 23.24 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1})
  - BAD ss125 gtl_sdfrbp_1/SCE/power SCE fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.0211; an event of 21.10 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 23 state(s): {'CLK': 0, 'D': 1, 'RESET_B': 1, 'SCD': 0, 'SCE': 1, 'IQ': 0})
- `gtl_sermux2_1/-/leakage`: 23 failing
  - BAD tt25 gtl_sermux2_1/-/leakage state CLK=1 D0=0 D1=0 IQ=0 (Liberty nan, bench 217.7; ) 2 leakage_power groups match this state (when !D0 & !D1 & CLK, !D0 & !D1 & CLK)
  - BAD tt25 gtl_sermux2_1/-/leakage state CLK=1 D0=0 D1=0 IQ=1 (Liberty nan, bench 248.6; ) 2 leakage_power groups match this state (when !D0 & !D1 & CLK, !D0 & !D1 & CLK)
  - BAD tt25 gtl_sermux2_1/-/leakage state CLK=1 D0=0 D1=1 IQ=0 (Liberty nan, bench 225.1; ) 2 leakage_power groups match this state (when !D0 & D1 & CLK, !D0 & D1 & CLK)
  - BAD tt25 gtl_sermux2_1/-/leakage state CLK=1 D0=0 D1=1 IQ=1 (Liberty nan, bench 228.5; ) 2 leakage_power groups match this state (when !D0 & D1 & CLK, !D0 & D1 & CLK)
- `gtl_sermux2_1/CLK/min_pulse_width`: 4 failing
  - BAD tt25 gtl_sermux2_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 4.850 (Liberty 1673, bench 344.9; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Z=1) (ps)
  - BAD ss125 gtl_sermux2_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 3.853 (Liberty 1842, bench 478; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.5164 / 0.5164 ns (s1; worst of 1 case(s): Z=1) (ps)
  - BAD ss125 gtl_sermux2_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 0.473 (Liberty 157, bench 331.8; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.0186 / 0.0186 ns (s0; worst of 2 case(s): Z=1) (ps)
  - BAD tt25 gtl_sermux2_1/CLK/min_pulse_width CLK min_pulse_width fall_constraint Liberty/bench 0.507 (Liberty 105.2, bench 207.5; 0.97 x .. 1.30 x bench + 0.005 ns) at 0.0186 / 0.0186 ns (s0; worst of 2 case(s): Z=1) (ps)
- `gtl_sermux2_1/CLK/power`: 4 failing
  - BAD tt25 gtl_sermux2_1/CLK/power CLK fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01356; an event of 13.56 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'D0': 0, 'D1': 1, 'CLK': 1, 'IQ': 0})
  - BAD tt25 gtl_sermux2_1/CLK/power CLK rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.004475; an event of 4.47 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 1 state(s): {'D0': 1, 'D1': 1, 'CLK': 0, 'IQ': 1})
  - BAD ss125 gtl_sermux2_1/CLK/power CLK fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.01083; an event of 10.83 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 3 state(s): {'D0': 0, 'D1': 1, 'CLK': 1, 'IQ': 0})
  - BAD ss125 gtl_sermux2_1/CLK/power CLK rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.00362; an event of 3.62 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 1 state(s): {'D0': 1, 'D1': 1, 'CLK': 0, 'IQ': 1})
- `gtl_sermux2_1/D0/power`: 2 failing
  - BAD tt25 gtl_sermux2_1/D0/power D0 rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.0004037; an event of 0.40 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 2 state(s): {'D0': 0, 'D1': 1, 'CLK': 1, 'IQ': 1})
  - BAD ss125 gtl_sermux2_1/D0/power D0 rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.000342; an event of 0.34 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 2 state(s): {'D0': 0, 'D1': 1, 'CLK': 1, 'IQ': 1})
- `gtl_sermux2_1/D1/power`: 4 failing
  - BAD tt25 gtl_sermux2_1/D1/power D1 rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.0101; an event of 10.10 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'D0': 1, 'D1': 0, 'CLK': 0, 'IQ': 0})
  - BAD tt25 gtl_sermux2_1/D1/power D1 fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.006722; an event of 6.72 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'D0': 1, 'D1': 1, 'CLK': 0, 'IQ': 1})
  - BAD ss125 gtl_sermux2_1/D1/power D1 rise (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.008044; an event of 8.04 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'D0': 1, 'D1': 0, 'CLK': 0, 'IQ': 0})
  - BAD ss125 gtl_sermux2_1/D1/power D1 fall (no output moves): no internal_power group Liberty/bench 0.000 (Liberty 0, bench 0.005348; an event of 5.35 fJ needs a group) at 0.0186 ns, 0.001 pF (s0; worst of 5 state(s): {'D0': 1, 'D1': 1, 'CLK': 0, 'IQ': 1})
- `gtl_sermux2_1/Z<-CLK/power`: 30 failing
  - BAD tt25 gtl_sermux2_1/Z<-CLK/power CLK fall moving Z+ [Z:rise_power] Liberty/bench 0.539 (Liberty 0.01127, bench 0.02091; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.001 pF (g00; worst of 2 state(s): {'D0': 1, 'D1': 1, 'CLK': 1, 'IQ': 0})
  - BAD ss125 gtl_sermux2_1/Z<-CLK/power CLK fall moving Z+ [Z:rise_power] Liberty/bench 0.540 (Liberty 0.009083, bench 0.01683; |diff| <= 10 % + 0.3 % interp. + 0.0003 pJ) at 0.05 ns, 0.015 pF (o0; worst of 2 state(s): {'D0': 1, 'D1': 1, 'CLK': 1, 'IQ': 0})
  - BAD tt25 gtl_sermux2_1/Z<-CLK/power CLK fall moving Z+ [Z:rise_power] Liberty/bench 0.540 (Liberty 0.01139, bench 0.02111; |diff| <= 10 % + 0.2 % interp. + 0.0003 pJ) at 0.05 ns, 0.015 pF (o0; worst of 2 state(s): {'D0': 1, 'D1': 1, 'CLK': 1, 'IQ': 0})
  - BAD ss125 gtl_sermux2_1/Z<-CLK/power CLK fall moving Z+ [Z:rise_power] Liberty/bench 0.545 (Liberty 0.009067, bench 0.01663; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.001 pF (g00; worst of 2 state(s): {'D0': 1, 'D1': 1, 'CLK': 1, 'IQ': 0})
- `gtl_sermux2_1/Z<-CLK/transition`: 12 failing
  - BAD ss125 gtl_sermux2_1/Z<-CLK/transition Z <- CLK combinational when D0 fall_transition Liberty/bench 1.429 (Liberty 0.0821, bench 0.05747; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): CLKr {'D0': 1, 'D1': 0, 'CLK': 0, 'IQ': 0})
  - BAD ss125 gtl_sermux2_1/Z<-CLK/transition Z <- CLK combinational when D0 rise_transition Liberty/bench 1.423 (Liberty 0.07357, bench 0.05168; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 2 case(s): CLKf {'D0': 1, 'D1': 1, 'CLK': 1, 'IQ': 0})
  - BAD tt25 gtl_sermux2_1/Z<-CLK/transition Z <- CLK combinational when D0 rise_transition Liberty/bench 1.326 (Liberty 0.04279, bench 0.03226; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 2 case(s): CLKf {'D0': 1, 'D1': 1, 'CLK': 1, 'IQ': 0})
  - BAD ss125 gtl_sermux2_1/Z<-CLK/transition Z <- CLK combinational when D0 rise_transition Liberty/bench 1.314 (Liberty 0.06648, bench 0.05059; |diff| <= 8 % + 0.002) at 0.0966 ns, 0.001 pF (g10; worst of 1 case(s): CLKf {'D0': 1, 'D1': 0, 'CLK': 1, 'IQ': 0})
- `gtl_sermux2_1/Z<-D0/transition`: 5 failing
  - BAD tt25 gtl_sermux2_1/Z<-D0/transition Z <- D0 combinational fall_transition Liberty/bench 1.416 (Liberty 0.05093, bench 0.03596; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 2 case(s): D0f {'D0': 1, 'D1': 0, 'CLK': 0, 'IQ': 0})
  - BAD ss125 gtl_sermux2_1/Z<-D0/transition Z <- D0 combinational rise_transition Liberty/bench 1.333 (Liberty 0.0672, bench 0.05039; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 2 case(s): D0r {'D0': 0, 'D1': 1, 'CLK': 0, 'IQ': 1})
  - BAD ss125 gtl_sermux2_1/Z<-D0/transition Z <- D0 combinational fall_transition Liberty/bench 1.250 (Liberty 0.07136, bench 0.05709; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 2 case(s): D0f {'D0': 1, 'D1': 0, 'CLK': 0, 'IQ': 0})
  - BAD tt25 gtl_sermux2_1/Z<-D0/transition Z <- D0 combinational rise_transition Liberty/bench 1.207 (Liberty 0.03787, bench 0.03137; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 2 case(s): D0r {'D0': 0, 'D1': 1, 'CLK': 0, 'IQ': 1})
- `gtl_xor2_1/-/leakage`: 5 failing
  - BAD tt25 gtl_xor2_1/-/leakage when A & B Liberty/bench 2.332 (Liberty 359.9, bench 154.3; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_xor2_1/-/leakage when A & !B Liberty/bench 1.825 (Liberty 239.7, bench 131.3; |diff| <= 10 % + 1 pW) 1 state(s)
  - BAD tt25 gtl_xor2_1/-/leakage cell_leakage_power (mean of the states) Liberty/bench 1.701 (Liberty 245.2, bench 144.2; |diff| <= 10 % + 1 pW) 4 states
  - BAD tt25 gtl_xor2_1/-/leakage when !A & B Liberty/bench 1.662 (Liberty 227, bench 136.6; |diff| <= 10 % + 1 pW) 1 state(s)
- `gtl_xor2_1/X<-A/power`: 11 failing
  - BAD tt25 gtl_xor2_1/X<-A/power A rise moving X+ [X:rise_power] Liberty/bench -0.392 (Liberty -0.00307, bench 0.007827; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 0, 'B': 0})
  - BAD tt25 gtl_xor2_1/X<-A/power A rise moving X- [X:fall_power] Liberty/bench -2.374 (Liberty -0.008161, bench 0.003438; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 0, 'B': 1})
  - BAD tt25 gtl_xor2_1/X<-A/power A fall moving X- [X:fall_power] Liberty/bench -0.374 (Liberty -0.002867, bench 0.007656; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 1, 'B': 0})
  - BAD tt25 gtl_xor2_1/X<-A/power A fall moving X+ [X:rise_power] Liberty/bench -1.116 (Liberty -0.006153, bench 0.005513; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 1, 'B': 1})
- `gtl_xor2_1/X<-A/transition`: 3 failing
  - BAD ss125 gtl_xor2_1/X<-A/transition X <- A combinational when !B fall_transition Liberty/bench 1.254 (Liberty 0.05359, bench 0.04272; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): Af {'A': 1, 'B': 0})
  - BAD tt25 gtl_xor2_1/X<-A/transition X <- A combinational when !B fall_transition Liberty/bench 1.236 (Liberty 0.03301, bench 0.02671; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): Af {'A': 1, 'B': 0})
  - BAD ss125 gtl_xor2_1/X<-A/transition X <- A combinational when !B rise_transition Liberty/bench 1.163 (Liberty 0.06949, bench 0.05977; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): Ar {'A': 0, 'B': 0})
- `gtl_xor2_1/X<-B/power`: 9 failing
  - BAD tt25 gtl_xor2_1/X<-B/power B rise moving X+ [X:rise_power] Liberty/bench -0.666 (Liberty -0.004581, bench 0.00688; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 0, 'B': 0})
  - BAD tt25 gtl_xor2_1/X<-B/power B fall moving X- [X:fall_power] Liberty/bench -0.653 (Liberty -0.004365, bench 0.00668; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 0, 'B': 1})
  - BAD tt25 gtl_xor2_1/X<-B/power B rise moving X- [X:fall_power] Liberty/bench -1.671 (Liberty -0.006942, bench 0.004154; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 1, 'B': 0})
  - BAD tt25 gtl_xor2_1/X<-B/power B fall moving X+ [X:rise_power] Liberty/bench -2.314 (Liberty -0.007952, bench 0.003437; |diff| <= 10 % + 0.0003 pJ) at 0.0186 ns, 0.3 pF (g06; worst of 1 state(s): {'A': 1, 'B': 1})
- `gtl_xor2_1/X<-B/transition`: 4 failing
  - BAD ss125 gtl_xor2_1/X<-B/transition X <- B combinational when !A fall_transition Liberty/bench 1.303 (Liberty 0.05574, bench 0.04279; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): Bf {'A': 0, 'B': 1})
  - BAD tt25 gtl_xor2_1/X<-B/transition X <- B combinational when !A fall_transition Liberty/bench 1.246 (Liberty 0.03335, bench 0.02677; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): Bf {'A': 0, 'B': 1})
  - BAD ss125 gtl_xor2_1/X<-B/transition X <- B combinational when A rise_transition Liberty/bench 1.144 (Liberty 0.06767, bench 0.05915; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): Bf {'A': 1, 'B': 1})
  - BAD ss125 gtl_xor2_1/X<-B/transition X <- B combinational when !A rise_transition Liberty/bench 1.112 (Liberty 0.07765, bench 0.06982; |diff| <= 8 % + 0.002) at 0.0186 ns, 0.001 pF (g00; worst of 1 case(s): Br {'A': 0, 'B': 0})

## Cost

- gtl_dfrbp_1 tt25: 126 ngspice runs, 180 CPU-s (one thread each; this run 23 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_1 tt25: 26 ngspice runs, 3 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_2 tt25: 26 ngspice runs, 4 CPU-s (one thread each; this run 0 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_4 tt25: 28 ngspice runs, 6 CPU-s (one thread each; this run 1 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_8 tt25: 28 ngspice runs, 9 CPU-s (one thread each; this run 1 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_sdfrbp_1 tt25: 422 ngspice runs, 432 CPU-s (one thread each; this run 55 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_sermux2_1 tt25: 151 ngspice runs, 92 CPU-s (one thread each; this run 12 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_xor2_1 tt25: 100 ngspice runs, 24 CPU-s (one thread each; this run 3 s with 8 jobs on 8 cores, 0 runs from the cache)
- all cells tt25: 750 CPU-s
- gtl_dfrbp_1 ss125: 126 ngspice runs, 257 CPU-s (one thread each; this run 33 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_1 ss125: 26 ngspice runs, 4 CPU-s (one thread each; this run 1 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_2 ss125: 26 ngspice runs, 5 CPU-s (one thread each; this run 1 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_4 ss125: 28 ngspice runs, 9 CPU-s (one thread each; this run 1 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_inv_8 ss125: 28 ngspice runs, 15 CPU-s (one thread each; this run 2 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_sdfrbp_1 ss125: 422 ngspice runs, 798 CPU-s (one thread each; this run 101 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_sermux2_1 ss125: 151 ngspice runs, 140 CPU-s (one thread each; this run 18 s with 8 jobs on 8 cores, 0 runs from the cache)
- gtl_xor2_1 ss125: 100 ngspice runs, 36 CPU-s (one thread each; this run 5 s with 8 jobs on 8 cores, 0 runs from the cache)
- all cells ss125: 1266 CPU-s
