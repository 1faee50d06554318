# Release 0.3: the six-tap pre-emphasis demonstrator, analogue proof (demo/).
#   make demo          CI corners + planted faults -> reports/demo.md, eye plots build/demo/eye_*.png
#   make test-demo     CI checks (corners.yaml set ci: tt27, ss125): swing 010/111 vs “A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane applications” (six-tap form),
#                      static power, V_CE, planted fault tests/cases/demo_*.yaml must fail the swing check
#   make corners-demo  the full corner set (-40 .. 175 C, rails +-10 %) -> reports/demo_corners.md
# Inputs: the extracted tap / load blocks named in demo/demo.yaml (build/blocks/<b>/<b>.pex.spice from
# `make test-blocks`), the row block's tap streams (pnr/block.yaml), taps/ circuits and supply.
# GTL_DEMO_PROCS sets the most ngspice processes at once (default NPROC, within make's job slots).
REPORT_TARGETS += demo
TEST_TARGETS   += test-demo
CORNER_TARGETS += corners-demo
DEMO_BLOCKS := $(sort $(shell sed -n 's/.*block: *\(gtl_[A-Za-z0-9_]*\).*/\1/p' demo/demo.yaml))
DEMO_PEX    := $(foreach b,$(DEMO_BLOCKS),build/results/blk_pex/$(b).json)

demo: $(STAMP)/venv $(DEMO_PEX)
	@mkdir -p $(BUILD)/demo
	$(PY) -m demo.report

test-demo: $(STAMP)/venv $(DEMO_PEX)
	@mkdir -p $(BUILD)/demo
	$(PY) -m pytest -q -s -p no:cacheprovider tests/test_demo.py

corners-demo: $(STAMP)/venv $(DEMO_PEX)
	@mkdir -p $(BUILD)/demo
	$(PY) -m demo.corners

.PHONY: demo test-demo corners-demo
