# A listed miss excuses its own figure only (issue 44), for the router check `route` and the static
# pin rules `pins` (gtl/routecheck.py; tests/test_route.py runs these through main() with a made-up
# NOT_MET.md of one row holding `keys`).  Each case: the row's keys (none: no row), the planted
# evidence, the exit code (0 pass, 3 a recorded failure, 2 the check cannot run) and what the
# verdict must say.
#
# route: gtl_inv_1 against sg13g2_inv_1, 28 pin-access patterns on each side; the kit's Y has
# 140 access points (5 per context), its A 336 (12).  Ours planted: access points of Y and A over
# 28 patterns, `left` violations left after routing at our DUT instances, the OpenROAD exit code.
# One step of an access-point figure is one access point over the 28 patterns (1/28): 139/28 =
# 4.964285..., listed as `>= 4.9642`.
case: ci_route_listed
check: route
record: false   # a case of the CI itself (what a NOT_MET.md row excuses): no damage record
route:
  - name: y_at_listed_value
    why: "Y at 139/28, the row's value; A and left meet their limits: a listed miss"
    keys: ["gtl_inv_1/Y >= 4.9642"]
    aps: {Y: 139, A: 336}
    rc: 0
    says: ["PASS", "Y: 4.96 access points per context (139/28 = 4.964286)", "listed miss, NOT_MET.md line 3"]
  - name: y_one_step_worse
    why: "Y at 138/28, one access point under the row's value"
    keys: ["gtl_inv_1/Y >= 4.9642"]
    aps: {Y: 138, A: 336}
    rc: 3
    says: ["FAIL", "Y: 4.93 access points per context", "worse than NOT_MET.md line 3 lists (`gtl_inv_1/Y >= 4.9642`)"]
  - name: y_one_step_better_met_now
    why: "Y at 140/28, the kit's: the figure met while the row still lists it"
    keys: ["gtl_inv_1/Y >= 4.9642"]
    aps: {Y: 140, A: 336}
    rc: 3
    says: ["FAIL", "Y met now", "remove the row"]
  - name: another_item_fails
    why: "A one access point under the kit's beside a listed Y at its value: the row names Y only"
    keys: ["gtl_inv_1/Y >= 4.9642"]
    aps: {Y: 139, A: 335}
    rc: 3
    says: ["FAIL", "A: 11.96 access points per context (335/28", "Y: 4.96 access points per context"]
  - name: another_item_left_fails
    why: "one violation left at our cell beside a listed Y at its value"
    keys: ["gtl_inv_1/Y >= 4.9642"]
    aps: {Y: 139, A: 336}
    left: 1
    rc: 3
    says: ["FAIL", "left: 1 violation(s) left after routing at our instances"]
  - name: listed_subject_crashes
    why: "OpenROAD killed (rc 139) on the listed cell: never a listed miss"
    keys: ["gtl_inv_1/Y >= 4.9642"]
    aps: {Y: 139, A: 336}
    openroad_rc: 139
    rc: 3
    says: ["FAIL", "openroad did not finish (rc=139)"]
  - name: listed_subject_kit_side_missing
    why: "the kit side not in the reference: nothing to compare with, never a listed miss"
    keys: ["gtl_inv_1/Y >= 4.9642"]
    aps: {Y: 139, A: 336}
    kit: missing
    rc: 3
    says: ["FAIL", "kit side: route_kit.json: no usable reference"]
  - name: left_at_listed_value
    why: "one violation left, the row's value"
    keys: ["gtl_inv_1/left <= 1"]
    aps: {Y: 140, A: 336}
    left: 1
    rc: 0
    says: ["PASS", "left: 1 violation(s) left", "listed miss"]
  - name: left_one_step_worse
    why: "two violations left, one more than the row's"
    keys: ["gtl_inv_1/left <= 1"]
    aps: {Y: 140, A: 336}
    left: 2
    rc: 3
    says: ["FAIL", "left: 2 violation(s) left", "worse than NOT_MET.md line 3 lists (`gtl_inv_1/left <= 1`)"]
  - name: left_met_now
    why: "none left while the row lists one"
    keys: ["gtl_inv_1/left <= 1"]
    aps: {Y: 140, A: 336}
    left: 0
    rc: 3
    says: ["FAIL", "left met now", "remove the row"]
  - name: not_listed_fails
    why: "Y at 139/28 with no row"
    keys: []
    aps: {Y: 139, A: 336}
    rc: 3
    says: ["FAIL", "Y: 4.96 access points per context"]
  - name: not_listed_passes
    why: "every figure met, no row"
    keys: []
    aps: {Y: 140, A: 336}
    rc: 0
    says: ["PASS", "Y 5.00 vs 5.00, A 12.00 vs 12.00"]

# pins: a copy of gtl_xor2_1's LEF (X 0.22 um from its left edge, exactly PIN_EDGE; A and B farther;
# no Metal2+ obstruction, as sg13g2_xor2_1) with pins moved (um, in x) and Metal2 obstruction
# rectangles added.  One step is the LEF grid, 0.005 um, or one rectangle.
pins:
  - name: x_at_listed_value
    why: "X 0.215 um from the edge, the row's value"
    keys: ["gtl_xor2_1/X >= 0.215"]
    move: {X: -0.005}
    rc: 0
    says: ["PASS", "X: 0.215 um from the cell edge (< 0.22)", "listed miss, NOT_MET.md line 3"]
  - name: x_one_step_worse
    why: "X 0.210 um from the edge, one grid step nearer than the row's value"
    keys: ["gtl_xor2_1/X >= 0.215"]
    move: {X: -0.010}
    rc: 3
    says: ["FAIL", "X: 0.210 um from the cell edge", "worse than NOT_MET.md line 3 lists (`gtl_xor2_1/X >= 0.215`)"]
  - name: x_one_step_better_met_now
    why: "X back at 0.22 um, the limit met while the row lists it"
    keys: ["gtl_xor2_1/X >= 0.215"]
    move: {}
    rc: 3
    says: ["FAIL", "X met now", "remove the row"]
  - name: another_item_fails
    why: "one Metal2 obstruction rectangle beside a listed X at its value"
    keys: ["gtl_xor2_1/X >= 0.215"]
    move: {X: -0.005}
    m2obs: 1
    rc: 3
    says: ["FAIL", "obs: 1 obstruction rectangle(s) on Metal2 (the kit's comparable cell has 0)", "X: 0.215 um"]
  - name: another_pin_fails
    why: "B moved to 0.215 um from the right edge beside a listed X at its value"
    keys: ["gtl_xor2_1/X >= 0.215"]
    move: {X: -0.005, B: 0.305}
    rc: 3
    says: ["FAIL", "B: 0.215 um from the cell edge"]
  - name: listed_subject_cannot_run
    why: "the listed cell's LEF garbled (no SIZE): an error, never a listed miss"
    keys: ["gtl_xor2_1/X >= 0.215"]
    lef: garbled
    rc: 2
    says: ["routecheck: error", "MACRO gtl_xor2_1: no SIZE"]
  - name: listed_subject_no_signal_pin
    why: "the listed cell's LEF without signal pins: fatal, never a listed miss"
    keys: ["gtl_xor2_1/X >= 0.215"]
    lef: no_signal_pin
    rc: 3
    says: ["FAIL", "no signal pin"]
  - name: obs_at_listed_value
    why: "one Metal2 rectangle, the row's value"
    keys: ["gtl_xor2_1/obs <= 1"]
    move: {}
    m2obs: 1
    rc: 0
    says: ["PASS", "obs: 1 obstruction rectangle(s)", "listed miss"]
  - name: obs_one_step_worse
    why: "two Metal2 rectangles, one more than the row's"
    keys: ["gtl_xor2_1/obs <= 1"]
    move: {}
    m2obs: 2
    rc: 3
    says: ["FAIL", "obs: 2 obstruction rectangle(s)", "worse than NOT_MET.md line 3 lists (`gtl_xor2_1/obs <= 1`)"]
  - name: obs_met_now
    why: "none while the row lists one"
    keys: ["gtl_xor2_1/obs <= 1"]
    move: {}
    m2obs: 0
    rc: 3
    says: ["FAIL", "obs met now", "remove the row"]
  - name: not_listed_fails
    why: "X at 0.215 um with no row"
    keys: []
    move: {X: -0.005}
    rc: 3
    says: ["FAIL", "X: 0.215 um from the cell edge (< 0.22)"]
  - name: not_listed_passes
    why: "the cell as drawn, no row"
    keys: []
    move: {}
    rc: 0
    says: ["PASS", "X 0.220"]
