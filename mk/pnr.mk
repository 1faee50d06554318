# Issue 5: the routed block txrow (pnr/): ORFS from our folder, then sign-off of the merged GDS.
#   make pnr        flow + DRC + LVS + rate search + STA + tap skew + gate-level sim at
#                   corners.yaml's set signoff (tt25, ss125) + coverage, reports/pnr.md
#   make test-pnr   the same, plus the damaged copies (tests/cases/pnr_*.yaml) and unit tests
# Each step records its verdict (build/results/pnr_*/txrow.json); exit code 3 = recorded failure ($(OK_IF_RECORDED)),
# so make goes on and gtl.checktable reports it; exit code 2 (bad input, missing tool) stops make.
# The flow uses NUM_CORES = $(NPROC) (OpenMP threads bounded to it, passive wait).
PNR_RES    := build/results
PNR_TOP    := txrow
PNR_SRCS   := $(wildcard pnr/*.py pnr/*.tcl) pnr/block.yaml pnr/config.mk proofs/prbs7.py
PNR_VIEWS  := $(wildcard cells/*/cells.yaml cells/*/*.cdl cells/*/*.v cells/*/*.lef lib/gtl_stdcell_*.lib)
pnr_rec     = $(PNR_RES)/$(1)/$(PNR_TOP).json

$(call pnr_rec,pnr_flow): $(PNR_SRCS) $(PNR_VIEWS) $(RES_gds) $(STAMP)/venv
	@$(PY) -m pnr.flow --jobs $(NPROC) $(OK_IF_RECORDED)
$(call pnr_rec,pnr_cover): $(call pnr_rec,pnr_flow)
	@$(PY) -m pnr.signoff cover $(OK_IF_RECORDED)
$(call pnr_rec,pnr_drc): $(call pnr_rec,pnr_flow)
	@$(PY) -m pnr.signoff drc $(OK_IF_RECORDED)
$(call pnr_rec,pnr_lvs): $(call pnr_rec,pnr_flow)
	@$(PY) -m pnr.signoff lvs $(OK_IF_RECORDED)
# the rate search (issue 29): STA over pnr/block.yaml's clock.search periods at each sign-off corner;
# its record holds the signed-off periods that STA and the gate-level simulation run at
$(call pnr_rec,pnr_rate): $(call pnr_rec,pnr_flow) NOT_MET.md
	@$(PY) -m pnr.rate $(OK_IF_RECORDED)
# corners.yaml's set signoff; tests/test_pnr.py checks this list against the table.  One STA run per
# corner records its sign-off (pnr_sta_<k>) and the tap-to-tap skew at the pins (pnr_skew_<k>)
PNR_CORNERS := tt25 ss125
$(foreach k,$(PNR_CORNERS),$(call pnr_rec,pnr_sta_$(k)) $(call pnr_rec,pnr_skew_$(k))) &: $(call pnr_rec,pnr_rate)
	@$(PY) -m pnr.signoff sta $(OK_IF_RECORDED)
define pnr_gls_rule
$(call pnr_rec,pnr_gls_$(1)): $(call pnr_rec,pnr_sta_$(1))
	@$$(PY) -m pnr.gls --corner $(1) $$(OK_IF_RECORDED)
endef
$(foreach k,$(PNR_CORNERS),$(eval $(call pnr_gls_rule,$(k))))

PNR_CHECKS := $(foreach c,pnr_flow pnr_cover pnr_drc pnr_lvs pnr_rate $(foreach k,$(PNR_CORNERS),pnr_sta_$(k) pnr_skew_$(k) pnr_gls_$(k)),$(call pnr_rec,$(c)))

# damaged copies: need the good verdicts (a catch only counts when the good block passes)
$(STAMP)/pnr-damage: $(PNR_CHECKS) $(wildcard tests/cases/pnr_*.yaml)
	@$(PY) -m pnr.damage $(OK_IF_RECORDED)
	@touch $@

# the report: make test writes it under build/reports/ and compares it with the committed copy
# (report_fresh, gtl/reportfresh.py); make (pnr) rewrites the committed reports/ copy
build/reports/pnr.md: $(PNR_CHECKS) $(STAMP)/pnr-damage pnr/report.py pnr/picture.py
	@$(PY) -m pnr.report --out $@
build/results/report_fresh/pnr.md.json: build/reports/pnr.md $(wildcard reports/pnr.md) gtl/reportfresh.py
	@$(PY) -m gtl.reportfresh pnr.md $(OK_IF_RECORDED)

pnr-flow: $(call pnr_rec,pnr_flow)
pnr: build/reports/pnr.md
	@$(PY) -m gtl.reportfresh --install $< reports/pnr.md
	@cp build/reports/pnr_txrow.png reports/pnr_txrow.png
pnr-damage: $(STAMP)/pnr-damage
pnr-unit: $(STAMP)/venv
	@$(PY) -m pytest -q tests/test_pnr.py
test-pnr: build/results/report_fresh/pnr.md.json pnr-damage pnr-unit
.PHONY: pnr pnr-flow pnr-damage pnr-unit test-pnr

REPORT_TARGETS += pnr
TEST_TARGETS += test-pnr
