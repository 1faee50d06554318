# Issue 29: the rate search's verdict (pnr/rate.py: search, judge) and the tap-to-tap skew gate
# (pnr/signoff.py: skew), on planted inputs; tests/test_pnr.py runs every case and prints the verdict.
#
# rate: a made-up STA closes at period p when p >= `closes` (ns) at that corner, or only at the
# periods listed (`closes_at`); the search runs over `periods` (start, step, steps), longest first,
# against pnr/block.yaml's targets (ss125 >= 2.5 Gb/s = 0.40 ns, tt25 >= 5.0 Gb/s = 0.20 ns), with a
# made-up NOT_MET.md holding `keys` (pnr_rate keys; none: no row).  One step of the list is 0.01 ns.
case: ci_pnr_rate_skew
check: pnr_rate
record: false   # a case of the CI itself: no damage record
periods: {start_ns: 0.50, step_ns: 0.01, steps: 40}          # 0.50 .. 0.11 ns
rate:
  - {name: both_at_target, closes: {tt25: 0.20, ss125: 0.40}, ok: true,
     says: ["rate@tt25", "rate@ss125"], why: "each corner closes exactly at its target period"}
  - {name: ss125_one_step_short, closes: {tt25: 0.20, ss125: 0.41}, ok: false,
     says: ["rate@ss125: 2.439 Gb/s (0.41 ns) at ss125, target >= 2.5"], why: "ss125 one step past its target, tt25 at its own"}
  - {name: tt25_one_step_short, closes: {tt25: 0.21, ss125: 0.40}, ok: false,
     says: ["rate@tt25: 4.762 Gb/s (0.21 ns) at tt25, target >= 5.0"], why: "tt25 one step past its target, ss125 at its own"}
  - {name: ss125_listed, closes: {tt25: 0.20, ss125: 0.41}, keys: ["txrow/rate@ss125 >= 2.439"], ok: true,
     says: ["listed miss"], why: "the miss is the listed figure at its listed value"}
  - {name: ss125_listed_one_step_worse, closes: {tt25: 0.20, ss125: 0.42}, keys: ["txrow/rate@ss125 >= 2.439"],
     ok: false, says: ["worse than"], why: "one step below the listed value"}
  - {name: listed_met_now, closes: {tt25: 0.20, ss125: 0.40}, keys: ["txrow/rate@ss125 >= 2.439"], ok: false,
     says: ["met now"], why: "the listed figure passes: the row must go"}
  - {name: listed_other_corner_fails, closes: {tt25: 0.21, ss125: 0.41}, keys: ["txrow/rate@ss125 >= 2.439"],
     ok: false, says: ["rate@tt25"], why: "the row excuses ss125 only, tt25 fails on its own"}
  - {name: longest_fails, closes: {tt25: 0.20, ss125: 0.55}, keys: ["txrow/rate@ss125 >= 0.1"], ok: false,
     says: ["closes at no period"], why: "no closing period at ss125: fatal, whatever the list says"}
  - {name: every_period_closes, closes: {tt25: 0.05, ss125: 0.40}, keys: ["txrow/rate@tt25 >= 0.1"], ok: false,
     says: ["undecided"], why: "tt25 closes down to the list's end: the limit was not found"}
  - {name: stops_at_first_failure, closes_at: {tt25: [0.50, 0.49, 0.48, 0.46, 0.45, 0.44, 0.43, 0.2],
                                               ss125: [0.50, 0.49, 0.48, 0.47, 0.46, 0.45, 0.44, 0.43, 0.42, 0.41, 0.40]},
     ok: false, period: {tt25: 0.48, ss125: 0.40}, says: ["rate@tt25: 2.083 Gb/s (0.48 ns)"],
     why: "tt25 fails at 0.47 ns: the shorter periods that close after it do not count"}
# skew: six pins per group (TAPt rise, TAPt fall, TAPt_N rise, TAPt_N fall), every edge 1.000 ns after
# its clock edge except the one moved by `delta` (ns, late +, early -); period 2.0 ns, limit 10 % =
# 0.200 ns, a spread must stay under it.
skew_period: 2.0
skew:
  - {name: all_equal, ok: true}
  - {name: tap_late_just_inside, pin: TAP3, edge: rise, delta: 0.1999, ok: true}
  - {name: tap_late_just_past, pin: TAP3, edge: rise, delta: 0.2001, ok: false}
  - {name: tap_at_limit, pin: TAP3, edge: rise, delta: 0.2000, ok: false}
  - {name: tap_early_just_inside, pin: TAP0, edge: rise, delta: -0.1999, ok: true}
  - {name: tap_early_just_past, pin: TAP0, edge: rise, delta: -0.2001, ok: false}
  - {name: tap_fall_late_just_inside, pin: TAP5, edge: fall, delta: 0.1999, ok: true}
  - {name: tap_fall_late_just_past, pin: TAP5, edge: fall, delta: 0.2001, ok: false}
  - {name: tap_fall_early_just_inside, pin: TAP1, edge: fall, delta: -0.1999, ok: true}
  - {name: tap_fall_early_just_past, pin: TAP1, edge: fall, delta: -0.2001, ok: false}
  - {name: tapn_rise_late_just_inside, pin: TAP2_N, edge: rise, delta: 0.1999, ok: true}
  - {name: tapn_rise_late_just_past, pin: TAP2_N, edge: rise, delta: 0.2001, ok: false}
  - {name: tapn_rise_early_just_inside, pin: TAP4_N, edge: rise, delta: -0.1999, ok: true}
  - {name: tapn_rise_early_just_past, pin: TAP4_N, edge: rise, delta: -0.2001, ok: false}
  - {name: tapn_fall_late_just_inside, pin: TAP0_N, edge: fall, delta: 0.1999, ok: true}
  - {name: tapn_fall_late_just_past, pin: TAP0_N, edge: fall, delta: 0.2001, ok: false}
  - {name: tapn_fall_early_just_inside, pin: TAP5_N, edge: fall, delta: -0.1999, ok: true}
  - {name: tapn_fall_early_just_past, pin: TAP5_N, edge: fall, delta: -0.2001, ok: false}
  - {name: missing_pin, pin: TAP4, edge: fall, drop: true, ok: false}
