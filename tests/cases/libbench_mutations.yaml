# Damaged copies of the committed Liberty for the independent Liberty check (gtl/libbench), made in
# memory by tests/test_libbench.py from lib/gtl_stdcell_<corner>.lib and compared with the bench's
# results of `make lib-bench` (no new simulation).  Each must produce a failing entry under the key
# `catch` that the committed Liberty does not fail (an entry already failing, a NOT_MET row, proves
# nothing); `catch: none` is a just-inside copy that must add no failing entry.
#   select: cell, pin, group (timing | internal_power | leakage_power | pin), and the group's
#           related_pin / timing_type / when where one is needed to pick one group
#   op: scale (table x factor)   swap (two tables of the group exchanged)
#       set (attribute := value) swap_types (two timing groups' timing_type exchanged)
#       min_case (table x the bench's fastest case / its slowest, at the first grid point)
#       edge (table, or a pin's attribute, scaled until its worst compared point sits at `at` x
#             its allowance: 0.9 just inside, 1.1 just past; `side` up or down)
#       scale_to_bench (a pulse-width table at the first slew := factor x the bench's capture
#             limit, or with side: over, factor x the pessimistic limit (1 + over) x bench + abs)
case: libbench_mutations
check: lib_bench
kind: libbench
mutations:
  # the five mutations of issue 12, and a pulse width 10 % under the capture limit
  - {name: delay_x2, corner: tt25, cell: gtl_inv_1, pin: Y, group: timing, related_pin: A,
     op: scale, table: cell_rise, factor: 2.0, catch: gtl_inv_1/Y<-A/delay}
  - {name: power_x2, corner: ss125, cell: gtl_inv_2, pin: Y, group: internal_power, related_pin: A,
     op: scale, table: rise_power, factor: 2.0, catch: gtl_inv_2/Y<-A/power}
  - {name: transition_rise_fall_swapped, corner: tt25, cell: gtl_inv_4, pin: Y, group: timing,
     related_pin: A, op: swap, tables: [rise_transition, fall_transition], catch: gtl_inv_4/Y<-A/transition}
  - {name: clk_q_rise_fall_swapped, corner: ss125, cell: gtl_dfrbp_1, pin: Q, group: timing,
     related_pin: CLK, op: swap, tables: [cell_rise, cell_fall], catch: gtl_dfrbp_1/Q<-CLK/delay}
  - {name: sense_swapped, corner: tt25, cell: gtl_xor2_1, pin: X, group: timing, related_pin: A, when: B,
     op: set, attr: timing_sense, value: positive_unate, catch: gtl_xor2_1/X<-A/sense}
  - {name: setup_as_hold, corner: tt25, cell: gtl_dfrbp_1, pin: D, group: timing, related_pin: CLK,
     op: swap_types, types: [setup_rising, hold_rising], catch: gtl_dfrbp_1/D/setup}
  # (the clear splits by `when` into the cases that differ: CLK high is the slow one)
  - {name: min_for_max_clear, corner: tt25, cell: gtl_dfrbp_1, pin: Q, group: timing, related_pin: RESET_B,
     when: "CLK & Q", op: min_case, table: cell_fall, catch: gtl_dfrbp_1/Q<-RESET_B/delay}
  - {name: mpw_10pc_under, corner: tt25, cell: gtl_sdfrbp_1, pin: CLK, group: timing, timing_type: min_pulse_width,
     op: scale_to_bench, table: rise_constraint, factor: 0.9, catch: gtl_sdfrbp_1/CLK/min_pulse_width}
  # just inside / just past each side of the tolerances, on entries the committed Liberty meets
  - {name: delay_just_inside, corner: tt25, cell: gtl_inv_4, pin: Y, group: timing, related_pin: A,
     op: edge, table: cell_fall, at: 0.9, side: up, catch: none}
  - {name: delay_just_past, corner: tt25, cell: gtl_inv_4, pin: Y, group: timing, related_pin: A,
     op: edge, table: cell_fall, at: 1.1, side: up, catch: gtl_inv_4/Y<-A/delay}
  - {name: delay_just_past_under, corner: tt25, cell: gtl_inv_4, pin: Y, group: timing, related_pin: A,
     op: edge, table: cell_fall, at: 1.1, side: down, catch: gtl_inv_4/Y<-A/delay}
  - {name: transition_just_inside, corner: ss125, cell: gtl_inv_2, pin: Y, group: timing, related_pin: A,
     op: edge, table: rise_transition, at: 0.9, side: down, catch: none}
  - {name: transition_just_past, corner: ss125, cell: gtl_inv_2, pin: Y, group: timing, related_pin: A,
     op: edge, table: rise_transition, at: 1.1, side: down, catch: gtl_inv_2/Y<-A/transition}
  - {name: power_just_inside, corner: tt25, cell: gtl_inv_1, pin: Y, group: internal_power, related_pin: A,
     op: edge, table: fall_power, at: 0.9, side: up, catch: none}
  - {name: power_just_past, corner: tt25, cell: gtl_inv_1, pin: Y, group: internal_power, related_pin: A,
     op: edge, table: fall_power, at: 1.1, side: up, catch: gtl_inv_1/Y<-A/power}
  - {name: setup_just_inside, corner: tt25, cell: gtl_dfrbp_1, pin: D, group: timing, related_pin: CLK,
     timing_type: setup_rising, op: edge, table: rise_constraint, at: 0.9, side: down, catch: none}
  - {name: setup_just_past, corner: tt25, cell: gtl_dfrbp_1, pin: D, group: timing, related_pin: CLK,
     timing_type: setup_rising, op: edge, table: rise_constraint, at: 1.1, side: down, catch: gtl_dfrbp_1/D/setup}
  - {name: mpw_just_inside, corner: tt25, cell: gtl_sdfrbp_1, pin: CLK, group: timing, timing_type: min_pulse_width,
     op: scale_to_bench, table: rise_constraint, factor: 0.975, catch: none}
  - {name: mpw_just_past, corner: tt25, cell: gtl_sdfrbp_1, pin: CLK, group: timing, timing_type: min_pulse_width,
     op: scale_to_bench, table: rise_constraint, factor: 0.965, catch: gtl_sdfrbp_1/CLK/min_pulse_width}
  - {name: leakage_just_inside, corner: tt25, cell: gtl_inv_8, pin: "-", group: leakage_power, when: A,
     op: edge, table: value, at: 0.9, side: up, catch: none}
  - {name: leakage_just_past, corner: tt25, cell: gtl_inv_8, pin: "-", group: leakage_power, when: A,
     op: edge, table: value, at: 1.1, side: up, catch: gtl_inv_8/-/leakage}
  # the other side of each: over where the cases above go under, and under where they go over
  - {name: transition_just_past_over, corner: ss125, cell: gtl_inv_2, pin: Y, group: timing, related_pin: A,
     op: edge, table: rise_transition, at: 1.1, side: up, catch: gtl_inv_2/Y<-A/transition}
  - {name: power_just_past_under, corner: tt25, cell: gtl_inv_1, pin: Y, group: internal_power, related_pin: A,
     op: edge, table: fall_power, at: 1.1, side: down, catch: gtl_inv_1/Y<-A/power}
  - {name: setup_just_past_over, corner: tt25, cell: gtl_dfrbp_1, pin: D, group: timing, related_pin: CLK,
     timing_type: setup_rising, op: edge, table: rise_constraint, at: 1.1, side: up, catch: gtl_dfrbp_1/D/setup}
  - {name: leakage_just_past_under, corner: tt25, cell: gtl_inv_8, pin: "-", group: leakage_power, when: A,
     op: edge, table: value, at: 1.1, side: down, catch: gtl_inv_8/-/leakage}
  - {name: mpw_over_just_inside, corner: tt25, cell: gtl_sdfrbp_1, pin: CLK, group: timing, timing_type: min_pulse_width,
     op: scale_to_bench, table: rise_constraint, side: over, factor: 0.99, catch: none}
  - {name: mpw_over_just_past, corner: tt25, cell: gtl_sdfrbp_1, pin: CLK, group: timing, timing_type: min_pulse_width,
     op: scale_to_bench, table: rise_constraint, side: over, factor: 1.01, catch: gtl_sdfrbp_1/CLK/min_pulse_width}
  - {name: capacitance_just_inside, corner: tt25, cell: gtl_inv_1, pin: A, group: pin,
     op: edge, table: rise_capacitance, at: 0.9, side: up, catch: none}
  - {name: capacitance_just_past, corner: tt25, cell: gtl_inv_1, pin: A, group: pin,
     op: edge, table: rise_capacitance, at: 1.1, side: up, catch: gtl_inv_1/A/capacitance}
  - {name: capacitance_just_past_under, corner: tt25, cell: gtl_inv_1, pin: A, group: pin,
     op: edge, table: rise_capacitance, at: 1.1, side: down, catch: gtl_inv_1/A/capacitance}
