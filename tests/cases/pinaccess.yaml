# Cases for the pin access check (gtl/pinaccess.py, issue 18): LEF macros 4.80 um (10 sites) wide,
# each pin Metal1 rectangles [x1, y1, x2, y2] (um), obstructions on Metal1 (obs) and Metal2 (m2obs).
# The rails (VDD 3.56..4.00, VSS -0.22..0.22) are added to every macro.  `least` is each pin's least
# count of access points over every placement (tracks: make_tracks.tcl 0.42 um, tech LEF 0.48 um);
# `grid` the grid where a failing pin has too few (make_tracks: make_tracks.tcl's 0.42 um; tech_lef:
# the tech LEF's Metal2 PITCH 0.48 um).  The limit is 2: each kind of cause has a case one
# manufacturing-grid step (0.005 um) past it, which fails, and one at it, which passes.
case: pinaccess
check: access
kind: pinaccess   # tests/test_pinaccess.py records each as check 'damage', subject pinaccess_<name>
width: 4.8
cases:
  # the bar's own length on the 0.42 um grid: the track at x 1.74 is lost
  - {name: span_just_inside, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, least: {A: 2}, ok: true}
  - {name: span_just_past, pins: {A: [[0.96, 1.5, 1.735, 1.8]]}, least: {A: 1}, ok: false, grid: make_tracks}
  # the 0.48 um grid: the bar must hold two multiples of 0.48 (1.44, 1.92); the 0.42 grid gives 2 on both
  - {name: align_just_inside, pins: {A: [[1.0, 1.5, 1.92, 1.8]]}, least: {A: 2}, ok: true}
  - {name: align_just_past, pins: {A: [[1.0, 1.5, 1.915, 1.8]]}, least: {A: 1}, ok: false, grid: tech_lef}
  # Metal1 of another net beside the bar: the via pad (0.105 um half width) keeps 0.18 um (M1.b)
  - {name: m1_right_just_inside, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, obs: [[2.025, 1.5, 2.2, 1.8]], least: {A: 2}, ok: true}
  - {name: m1_right_just_past, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, obs: [[2.02, 1.5, 2.2, 1.8]], least: {A: 1}, ok: false, grid: make_tracks}
  - {name: m1_left_just_inside, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, obs: [[0.5, 1.5, 0.675, 1.8]], least: {A: 2}, ok: true}
  - {name: m1_left_just_past, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, obs: [[0.5, 1.5, 0.68, 1.8]], least: {A: 1}, ok: false, grid: make_tracks}
  # ... the other net a signal pin (B, wide enough to pass itself) instead of an obstruction
  - {name: pin_right_just_inside, pins: {A: [[0.96, 1.5, 1.74, 1.8]], B: [[2.025, 1.0, 3.3, 2.4]]}, least: {A: 2, B: 2}, ok: true}
  - {name: pin_right_just_past, pins: {A: [[0.96, 1.5, 1.74, 1.8]], B: [[2.02, 1.0, 3.3, 2.4]]}, least: {A: 1, B: 2}, ok: false, grid: make_tracks}
  # Metal2 of another net above the bar everywhere and below it from x 2.05 (right) or to x 0.65 (left):
  # the track leaves downward if the Metal2 wire (0.10 half width) keeps 0.21 um (M2.b)
  - {name: m2_right_just_inside, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, m2obs: [[0.3, 2.2, 4.5, 3.5], [2.05, 0.3, 4.5, 1.2]], least: {A: 2}, ok: true}
  - {name: m2_right_just_past, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, m2obs: [[0.3, 2.2, 4.5, 3.5], [2.045, 0.3, 4.5, 1.2]], least: {A: 1}, ok: false, grid: make_tracks}
  - {name: m2_left_just_inside, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, m2obs: [[0.3, 2.2, 4.5, 3.5], [0.3, 0.3, 0.65, 1.2]], least: {A: 2}, ok: true}
  - {name: m2_left_just_past, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, m2obs: [[0.3, 2.2, 4.5, 3.5], [0.3, 0.3, 0.655, 1.2]], least: {A: 1}, ok: false, grid: make_tracks}
  - {name: m2_both_ways_blocked, pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, m2obs: [[0.3, 2.2, 4.5, 3.5], [0.3, 0.3, 4.5, 1.2]], least: {A: 0}, ok: false, grid: make_tracks}
  # one pin failing among several that pass: the verdict names it alone
  - {name: one_pin_among_three, pins: {A: [[0.96, 1.5, 1.74, 1.8]], B: [[0.96, 2.5, 1.735, 2.8]], C: [[2.88, 1.5, 3.84, 1.8]]}, least: {A: 2, B: 1, C: 2}, ok: false, grid: make_tracks}
  # a pin with no Metal1 and no Metal2 shape (only Metal3) has no access point
  - {name: no_metal1_shape, pins: {A: []}, m3pins: {A: [[0.96, 1.5, 1.74, 1.8]]}, least: {A: 0}, ok: false, grid: make_tracks}
