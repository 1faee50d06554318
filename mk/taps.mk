# Release-0.2 tap circuits (issue 7): ngspice benches of the BCML / C3MOS taps, tail, termination.
#   make taps          measured tables -> reports/taps/taps.md (eye plots in build/taps/plots)
#   make test-taps     CI checks at corners.yaml's set ci (tt27, ss125): V_CE, swing, planted cut load, seed-001 formulas
#   make corners-taps  full PVT sweep -> reports/taps/corners.md (pass/fail and margin, V_CE and swing)
# GTL_TAPS_PROCS sets the most processes at once (default NPROC, within make's job slots).
REPORT_TARGETS += taps
TEST_TARGETS   += test-taps
CORNER_TARGETS += corners-taps
TAPS_SRC := $(wildcard taps/*.py taps/*.yaml taps/circuits/*.sp) gtl/spice.py gtl/corners.py corners.yaml

taps: $(STAMP)/venv
	@mkdir -p $(BUILD)/taps
	$(PY) -m taps.tables

test-taps: $(STAMP)/venv
	@mkdir -p $(BUILD)/taps
	$(PY) -m pytest -q -s -p no:cacheprovider tests/test_taps.py

corners-taps: $(STAMP)/venv
	@mkdir -p $(BUILD)/taps
	$(PY) -m taps.corners

.PHONY: taps test-taps corners-taps
