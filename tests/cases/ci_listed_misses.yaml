# A listed miss excuses its own figure only (issue 44): for each check that reads NOT_MET.md, the
# cases a row must not excuse and the one it must.  Each case: the check's input, whether the row
# is in NOT_MET.md, the exit code (0 pass, 3 a recorded failure, 2 the check cannot run) and what
# the verdict must say.  The route, pins and gcd cases sit in tests/test_route.py and
# tests/test_pnr.py beside their checks' other cases.
#
# access: gtl/pinaccess.py on gtl_inv_1's pins; the row is `access: `gtl_inv_1/A >= 1``.
# A [0.96, 1.74] gives A 2 points (the limit), [0.96, 1.6] 1, [0.96, 1.2] 0 (least over every
# placement on the 0.42 and 0.48 um grids); Y [3.0, 1.5, 4.0, 1.8] gives 2, [3.0, 0.5, 3.8, 0.9] 1.
case: ci_listed_misses
check: notmet
record: false   # a case of the CI itself (what a NOT_MET.md row excuses): no damage record
access:
  - name: at_listed_value
    why: "A at 1 point, the row's value, Y at its limit: a listed miss"
    listed: true
    pins: {A: [0.96, 1.5, 1.6, 1.8], Y: [3.0, 1.5, 4.0, 1.8]}
    rc: 0
    says: ["PASS", "A: 1 access point(s)", "listed miss"]
  - name: one_step_worse
    why: "A at 0, one point under the row's value"
    listed: true
    pins: {A: [0.96, 1.5, 1.2, 1.8], Y: [3.0, 1.5, 4.0, 1.8]}
    rc: 3
    says: ["FAIL", "A: 0 access point(s)", "worse than NOT_MET.md line 3 lists (`gtl_inv_1/A >= 1`)"]
  - name: one_step_better_met_now
    why: "A at 2, the limit met while the row still lists it"
    listed: true
    pins: {A: [0.96, 1.5, 1.74, 1.8], Y: [3.0, 1.5, 4.0, 1.8]}
    rc: 3
    says: ["FAIL", "A met now", "remove the row"]
  - name: another_item_fails
    why: "Y at 1 point beside a listed A at its value; the row names A only"
    listed: true
    pins: {A: [0.96, 1.5, 1.6, 1.8], Y: [3.0, 0.5, 3.8, 0.9]}
    rc: 3
    says: ["FAIL", "Y: 1 access point(s)", "A: 1 access point(s)"]
  - name: listed_subject_cannot_run
    why: "the listed cell's LEF garbled (no END of the macro): an error, never a listed miss"
    listed: true
    lef: garbled
    rc: 2
    says: ["pinaccess: error", "no MACRO gtl_inv_1"]
  - name: not_listed_fails
    why: "the same A at 1 with no row"
    listed: false
    pins: {A: [0.96, 1.5, 1.6, 1.8], Y: [3.0, 1.5, 4.0, 1.8]}
    rc: 3
    says: ["FAIL", "A: 1 access point(s)"]
  - name: not_listed_passes
    why: "both pins at the limit, no row"
    listed: false
    pins: {A: [0.96, 1.5, 1.74, 1.8], Y: [3.0, 1.5, 4.0, 1.8]}
    rc: 0
    says: ["PASS"]

# footprint: tests/test_views.py footprint_verdicts on made-up footprints at tt25 and ss125; the row
# lists gtl_sdfrbp_1's tt25 footprint as gtl_dfrbp (the plain flops'), and its ss125 one.
footprint:
  row: "| scan flop footprint (footprint: `s_1/cell_footprint@tt25 = F`, `s_1/cell_footprint@ss125 = F`) | own | F | here |"
  signatures: {f_1: flop, f_2: flop, q_1: qflop, q_2: qflop, s_1: scanflop}
  footprints: {f_1: F, f_2: F, q_1: Q, q_2: Q, s_1: F}
  cases:
    - name: at_listed_value
      why: "s_1 under the plain flops' F at both corners, as the row lists: a listed miss; f_1 and f_2 (the majority of F) pass"
      fails: []
      says: {s_1: "listed miss"}
    - name: other_wrong_value
      why: "s_1 under the Q-only flops' Q at tt25: a different wrong footprint than the row's, so worse"
      set: {tt25: {s_1: Q}}
      fails: [s_1]
      says: {s_1: "worse than NOT_MET.md line 3 lists"}
    - name: met_now
      why: "s_1 under its own footprint S at both corners: met now, remove the row"
      set: {tt25: {s_1: S}, ss125: {s_1: S}}
      fails: [s_1]
      says: {s_1: "met now"}
    - name: met_at_one_corner
      why: "s_1 under S at ss125 only: that item met now while the row still lists it"
      set: {ss125: {s_1: S}}
      fails: [s_1]
      says: {s_1: "cell_footprint@ss125 met now"}
    - name: another_cell_fails
      why: "f_2 moved to its own footprint F2 (one function, two footprints): f_1 and f_2 tie, both blamed; the row names s_1 only"
      set: {tt25: {f_2: F2}}
      fails: [f_1, f_2]
      says: {f_2: "one function, its drives under footprints F, F2"}
    - name: listed_cell_cannot_be_read
      why: "s_1 without a footprint in the ss125 Liberty: fatal, never a listed miss"
      drop: {ss125: [s_1]}
      fails: [s_1]
      says: {s_1: "ss125: no cell_footprint in the Liberty"}
    - name: not_listed
      why: "the same s_1 under F with no row: fails"
      listed: false
      fails: [s_1]
      says: {s_1: "shares footprint F with f_1, f_2, of another function"}

# lib_bench: `python -m gtl.libbench check` (CI's corners, tt25 and ss125) on a copy of the Liberty
# with gtl_inv_1's tt25 A->Y cell_rise doubled; the row lists gtl_inv_1/Y<-A/delay/cell_rise@tt25
# with the range [least, greatest] of its failing points' values (Liberty - bench in allowed
# differences, rounded outwards to 0.001), read from the findings by tests/test_libbench.py.
lib_bench:
  - name: at_listed_values
    why: "every failing point of the listed item inside the row's range: a listed miss"
    lib: doubled
    rc: 0
    says: ["listed miss"]
  - name: top_one_step_worse
    why: "the range's top 0.001 under the greatest point: that point is worse than the row"
    lib: doubled
    hi_step: -1
    rc: 1
    says: ["worse than NOT_MET.md line"]
  - name: bottom_one_step_short
    why: "the range's bottom 0.001 over the least point: that point lies outside the row (min and max not swapped)"
    lib: doubled
    lo_step: 1
    rc: 1
    says: ["worse than NOT_MET.md line"]
  - name: met_now
    why: "today's Liberty with the row: the item passes at every point, met now"
    lib: today
    rc: 1
    says: ["Y<-A/delay/cell_rise@tt25 met now"]
  - name: listed_cell_cannot_run
    why: "the tt25 Liberty cut in half: the check cannot run, an error with the row in place"
    lib: garbled
    rc: 2
    says: ["gtl.libbench:"]
  - name: another_table_fails
    why: "cell_fall of the same arc doubled too: an item the row does not name"
    lib: doubled_both
    rc: 1
    says: ["Y<-A/delay/cell_fall@tt25: BAD tt25"]
  - name: row_at_another_corner
    why: "the row names the ffm40 table, which CI does not compare: the tt25 failure is not excused"
    lib: doubled
    corner: ffm40
    rc: 1
    says: ["Y<-A/delay/cell_rise@tt25: BAD tt25"]
  - name: not_listed
    why: "no row: the doubled table fails"
    lib: doubled
    listed: false
    rc: 1
    says: ["Y<-A/delay/cell_rise@tt25: BAD tt25"]
