# A real design through ORFS (issue 39): ORFS's own ihp-sg13g2 gcd, kit only and with our cells
# (pnr/gcd.yaml), each routed with a fixed seed and signed off (kit DRC, kit LVS, STA at tt25).
#   make gcd        both runs, reports/gcd.md (the table ours / kit, committed)
#   make test-gcd   both runs (records gcd/kit, gcd/gtl) and the table under build/reports/
# Each run uses GCD_JOBS cores (default 2: the two runs and the rest of make test share the machine).
GCD_JOBS ?= 2
GCD_SRCS := pnr/gcd.py pnr/gcd.yaml pnr/flow.py pnr/signoff.py pnr/views.py gtl/drc.py gtl/lvs.py
build/results/gcd/kit.json: $(GCD_SRCS) $(STAMP)/venv
	@$(PY) -m pnr.gcd run kit --jobs $(GCD_JOBS) $(OK_IF_RECORDED)
build/results/gcd/gtl.json: $(GCD_SRCS) $(RES_gds) $(wildcard cells/*/*.lef cells/*/*.cdl lib/gtl_stdcell_*.lib) $(STAMP)/venv
	@$(PY) -m pnr.gcd run gtl --jobs $(GCD_JOBS) $(OK_IF_RECORDED)
build/reports/gcd.md: build/results/gcd/kit.json build/results/gcd/gtl.json
	@$(PY) -m pnr.gcd report --out $@
gcd: build/reports/gcd.md
	@$(PY) -m gtl.reportfresh --install $< reports/gcd.md
gcd-unit: $(STAMP)/venv
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_gcd.py
test-gcd: build/reports/gcd.md gcd-unit
	@cat $<
.PHONY: gcd gcd-unit test-gcd
REPORT_TARGETS += gcd
TEST_TARGETS += test-gcd
