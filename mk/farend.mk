# Issue 30: the transmitter's far-end eye through lossy channels (demo/farend.py, demo/channel.py; the
# channels, rates, DAC step and targets in demo/channel.yaml, the fitted sets in demo/channel_coefs.yaml).
#   make farend        the runs and checks, then reports/farend.md and its eye pictures (written when changed)
#   make farend-fit    demo/channel_coefs.yaml from the main-tap-only runs (then `make farend`)
#   make test-farend   CI: one record per channel (check farend: the eyes judged against demo/channel.yaml's
#                      targets and NOT_MET.md, the committed sets equal to the fit the runs give, the fitted
#                      levels against the main-only pulse response) and the unit tests (tests/test_channel.py:
#                      the line against closed forms and ngspice's LTRA line, the eye and the gate's cases)
FAREND_CHANNELS := $(shell sed -n '/^channels:/,/^[a-z]/s/^  \([A-Za-z0-9_]*\):.*/\1/p' demo/channel.yaml)
FAREND_RECS     := $(foreach c,$(FAREND_CHANNELS),build/results/farend/$(c).json)
FAREND_SRCS     := demo/farend.py demo/channel.py demo/channel.yaml demo/channel_coefs.yaml demo/bench.py \
                   demo/demo.yaml taps/bench.py NOT_MET.md

# the transmitter runs (a failed run stops make), then the records judged from them
$(STAMP)/farend-sims: demo/farend.py demo/channel.yaml demo/channel_coefs.yaml demo/bench.py demo/demo.yaml 		taps/bench.py $(DEMO_PEX) $(STAMP)/venv | $(STAMP)
	@mkdir -p $(BUILD)/demo
	@$(PY) -m demo.farend sims
	@touch $@
$(FAREND_RECS) &: $(STAMP)/farend-sims $(FAREND_SRCS)
	@$(PY) -m demo.farend check --no-sims $(OK_IF_RECORDED)
$(STAMP)/test-farend-unit: demo/channel.py demo/farend.py tests/test_channel.py tests/cases/ci_farend_gate.yaml \
		$(STAMP)/venv | $(STAMP)
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_channel.py
	@touch $@
build/reports/farend.md: $(FAREND_RECS) demo/farend_report.py
	@$(PY) -m demo.farend report --out $@
farend: build/reports/farend.md
	@$(PY) -m gtl.reportfresh --install $< reports/farend.md
	@for c in $(FAREND_CHANNELS); do cp build/reports/farend_eye_$$c.png reports/farend_eye_$$c.png; done
farend-fit: $(DEMO_PEX) $(STAMP)/venv
	@mkdir -p $(BUILD)/demo
	$(PY) -m demo.farend sims --main-only
	$(PY) -m demo.farend fit
test-farend: $(FAREND_RECS) $(STAMP)/test-farend-unit build/reports/farend.md
.PHONY: farend farend-fit test-farend

REPORT_TARGETS += farend
TEST_TARGETS   += test-farend
