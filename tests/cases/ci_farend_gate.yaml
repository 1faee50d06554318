# Issue 30: the far-end eye gate (demo/channel.py judge, check farend) on made-up results, each case
# with the verdict it must give.  Read by tests/test_channel.py; no record of its own.
# `base` is a passing channel at every rate of demo/channel.yaml (mV, ps, mW); a case changes some of
# it (`set`: rate -> set -> field -> value; `drop`: rates removed; `add`: rates added), may list rows of
# NOT_MET.md (`listed`: keys of check farend), and says what it must give (`expect`) and the words
# its verdict must hold (`says`) and must not (`not_says`).
case: ci_farend_gate
check: farend
kind: farend_gate
record: false   # a case of the CI itself: no damage record
base:
  fitted: {height: 130.0, jitter: 20.0}
  main: {height: 60.0, jitter: 40.0}
  power: 30.0
cases:
  - {name: inside, channel: fr4_14in, expect: pass}
  - {name: at_the_limits, channel: fr4_14in, expect: pass,
     set: {'12.5': {fitted: {height: 120.0, jitter: 24.0}, power: 32.999}}}
  - {name: eye_1mV_under, channel: fr4_14in, expect: fail, says: ['eye@12.5'], not_says: ['jitter@', 'power_taps@', 'fit_vs_main@'],
     set: {'12.5': {fitted: {height: 119.0}}}}
  - {name: jitter_just_over, channel: fr4_14in, expect: fail, says: ['jitter@12.5'], not_says: ['eye@12.5:', 'power_taps@'],
     set: {'12.5': {fitted: {jitter: 24.001}}}}
  - {name: power_at_target, channel: fr4_14in, expect: fail, says: ['power_taps@12.5'], not_says: ['eye@', 'jitter@'],
     set: {'12.5': {power: 33.0}}}
  - {name: power_missing, channel: fr4_14in, expect: fail, says: ['power not measured'],
     set: {'12.5': {power: null}}}
  - {name: other_channel_no_target, channel: fr4_30in, expect: pass,
     set: {'12.5': {fitted: {height: 10.0, jitter: 70.0}, main: {height: -100.0}, power: 40.0}}}
  - {name: fit_equal_main, channel: fr4_30in, expect: pass,
     set: {'5': {main: {height: 130.0}}, '10': {main: {height: 130.0}}, '12.5': {main: {height: 130.0}}}}
  - {name: fit_under_main_at_5, channel: fr4_30in, expect: fail, says: ['fit_vs_main@5:'], not_says: ['fit_vs_main@10', 'fit_vs_main@12.5'],
     set: {'5': {main: {height: 130.001}}}}
  - {name: fit_under_main_at_10, channel: fr4_30in, expect: fail, says: ['fit_vs_main@10:'], not_says: ['fit_vs_main@5', 'fit_vs_main@12.5'],
     set: {'10': {main: {height: 130.001}}}}
  - {name: fit_under_main_at_12.5, channel: fr4_14in, expect: fail, says: ['fit_vs_main@12.5:'], not_says: ['fit_vs_main@5', 'fit_vs_main@10', 'eye@'],
     set: {'12.5': {main: {height: 130.001}}}}
  - {name: rate_missing, channel: fr4_30in, expect: fail, says: ['rate 10 Gb/s: no far-end eye'], drop: ['10']}
  - {name: rate_not_in_spec, channel: fr4_30in, expect: fail, says: ['rates not in demo/channel.yaml: 7'], add: ['7']}
  - {name: eye_not_a_number, channel: fr4_30in, expect: fail, says: ['not a number'], set: {'5': {fitted: {height: .nan}}}}
  - {name: listed_eye_at_its_row, channel: fr4_14in, expect: pass, says: ['listed miss'], listed: ['fr4_14in/eye@12.5 >= 74.72'],
     set: {'12.5': {fitted: {height: 74.72}}}}
  - {name: listed_eye_worse, channel: fr4_14in, expect: fail, says: ['worse than'], listed: ['fr4_14in/eye@12.5 >= 74.72'],
     set: {'12.5': {fitted: {height: 74.71}}}}
  - {name: listed_eye_met_now, channel: fr4_14in, expect: fail, says: ['met now'], listed: ['fr4_14in/eye@12.5 >= 74.72']}
  - {name: listed_eye_other_item_fails, channel: fr4_14in, expect: fail, says: ['jitter@12.5'], listed: ['fr4_14in/eye@12.5 >= 74.72'],
     set: {'12.5': {fitted: {height: 74.72, jitter: 24.001}}}}
  - {name: listed_jitter_at_its_row, channel: fr4_14in, expect: pass, listed: ['fr4_14in/jitter@12.5 <= 28.15'],
     set: {'12.5': {fitted: {jitter: 28.15}}}}
  - {name: listed_jitter_worse, channel: fr4_14in, expect: fail, says: ['worse than'], listed: ['fr4_14in/jitter@12.5 <= 28.15'],
     set: {'12.5': {fitted: {jitter: 28.151}}}}
