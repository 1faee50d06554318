# Issue 5: the routed block txrow (pnr/): ORFS from our folder, then sign-off of the merged GDS.
#   make pnr        flow + DRC + LVS + STA (tt, ss) + gate-level sim (tt, ss) + coverage,
#                   reports/pnr.md
#   make test-pnr   the same, plus the damaged copies (tests/cases/pnr_*.yaml) and unit tests
# Each step records its verdict (build/results/pnr_*/txrow.json); exit code 1 = recorded failure,
# so make goes on and gtl.checktable reports it; exit code 2 (bad input, missing tool) stops make.
# The flow uses NUM_CORES = $(NPROC) (OpenMP threads bounded to it, passive wait).
PNR_RES    := build/results
PNR_TOP    := txrow
PNR_SRCS   := $(wildcard pnr/*.py pnr/*.tcl) pnr/block.yaml pnr/config.mk proofs/prbs7.py
PNR_VIEWS  := $(wildcard cells/*/cells.yaml cells/*/*.cdl cells/*/*.v cells/*/*.lef lib/gtl_stdcell_*.lib)
pnr_rec     = $(PNR_RES)/$(1)/$(PNR_TOP).json

$(call pnr_rec,pnr_flow): $(PNR_SRCS) $(PNR_VIEWS) $(RES_gds) $(STAMP)/venv
	@$(PY) -m pnr.flow --jobs $(NPROC) || [ $$? -eq 1 ]
$(call pnr_rec,pnr_cover): $(call pnr_rec,pnr_flow)
	@$(PY) -m pnr.signoff cover
$(call pnr_rec,pnr_drc): $(call pnr_rec,pnr_flow)
	@$(PY) -m pnr.signoff drc
$(call pnr_rec,pnr_lvs): $(call pnr_rec,pnr_flow)
	@$(PY) -m pnr.signoff lvs
$(call pnr_rec,pnr_sta_tt) $(call pnr_rec,pnr_sta_ss) &: $(call pnr_rec,pnr_flow)
	@$(PY) -m pnr.signoff sta
$(call pnr_rec,pnr_gls_tt): $(call pnr_rec,pnr_sta_tt)
	@$(PY) -m pnr.gls --corner tt || [ $$? -eq 1 ]
$(call pnr_rec,pnr_gls_ss): $(call pnr_rec,pnr_sta_ss)
	@$(PY) -m pnr.gls --corner ss || [ $$? -eq 1 ]

PNR_CHECKS := $(foreach c,pnr_flow pnr_cover pnr_drc pnr_lvs pnr_sta_tt pnr_sta_ss pnr_gls_tt pnr_gls_ss,$(call pnr_rec,$(c)))

# damaged copies: need the good verdicts (a catch only counts when the good block passes)
$(STAMP)/pnr-damage: $(PNR_CHECKS) $(wildcard tests/cases/pnr_*.yaml)
	@$(PY) -m pnr.damage || [ $$? -eq 1 ]
	@touch $@

reports/pnr.md: $(PNR_CHECKS) $(STAMP)/pnr-damage pnr/report.py
	@$(PY) -m pnr.report --out $@

pnr-flow: $(call pnr_rec,pnr_flow)
pnr: reports/pnr.md
pnr-damage: $(STAMP)/pnr-damage
pnr-unit: $(STAMP)/venv
	@$(PY) -m pytest -q tests/test_pnr.py
test-pnr: pnr pnr-damage pnr-unit
.PHONY: pnr pnr-flow pnr-damage pnr-unit test-pnr

ALL_TARGETS  += pnr
TEST_TARGETS += test-pnr
