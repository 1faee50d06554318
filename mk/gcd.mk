# A real design through ORFS (issue 39): ORFS's own ihp-sg13g2 gcd, kit only and with our cells
# (pnr/gcd.yaml), each routed with a fixed seed and signed off (kit DRC, kit LVS, STA at tt25).
#   make gcd        both runs; reports/gcd.md (the table ours / kit) and reports/gcd.json (the kit-only
#                   run's metrics and the prints of its inputs), each written only when it changed
#   make test-gcd   the run with our cells (record gcd/gtl); the kit-only record gcd/kit from the
#                   committed reports/gcd.json while its inputs are today's (pnr/gcd.py reference_inputs:
#                   it uses nothing of ours), else a failure naming the input that changed; the table
#                   under build/reports/
# Each run uses up to GCD_JOBS threads (default 2), within make's free job slots.
GCD_JOBS ?= 2
GCD_SRCS := pnr/gcd.py pnr/gcd.yaml pnr/flow.py pnr/signoff.py pnr/views.py gtl/drc.py gtl/lvs.py gtl/notmet.py NOT_MET.md
build/results/gcd/kit.json: $(GCD_SRCS) $(wildcard reports/gcd.json) $(STAMP)/venv
	@$(PY) -m pnr.gcd ref kit $(OK_IF_RECORDED)
build/results/gcd/gtl.json: $(GCD_SRCS) $(RES_gds) $(wildcard cells/*/*.lef cells/*/*.cdl lib/gtl_stdcell_*.lib) $(STAMP)/venv
	@$(PY) -m pnr.gcd run gtl --jobs $(GCD_JOBS) $(OK_IF_RECORDED)
build/reports/gcd.md: build/results/gcd/kit.json build/results/gcd/gtl.json
	@$(PY) -m pnr.gcd report --out $@
# make gcd: the kit-only run for real (it records gcd/kit too), then the committed report and reference
gcd-kit-run: $(GCD_SRCS) $(STAMP)/venv
	@$(PY) -m pnr.gcd run kit --jobs $(GCD_JOBS) $(OK_IF_RECORDED)
gcd: gcd-kit-run build/results/gcd/gtl.json
	@$(PY) -m pnr.gcd report --out reports/gcd.md
	@$(PY) -m pnr.gcd install-ref
gcd-unit: $(STAMP)/venv
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_gcd.py
test-gcd: build/reports/gcd.md gcd-unit
	@cat $<
.PHONY: gcd gcd-kit-run gcd-unit test-gcd
REPORT_TARGETS += gcd
TEST_TARGETS += test-gcd
