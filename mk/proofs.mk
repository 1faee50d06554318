# Issue 3 proofs: PRBS7 chain of our cells' Verilog models vs a Python LFSR (Icarus), the planted
# faults of the latch-mux and the flop (tests/cases/proof_*.yaml), and the comparison with the kit
# cells, both sides extracted (reports/logic_vs_kit.md, a study: `make logic-vs-kit`).
#   make prbs7 | proof-faults | kitcells | logic-vs-kit
# A check that ran records its verdict (build/results/...); exit code 3 = recorded failure ($(OK_IF_RECORDED)), so make
# goes on and gtl.checktable reports it; exit code 2 (bad input, missing tool) stops make.
PROOF_MODELS := $(wildcard cells/*/*.v)

build/results/prbs7/chain_127_seeds.json: $(PROOF_MODELS) proofs/prbs7.py $(STAMP)/venv
	@$(PY) -m proofs.prbs7 $(OK_IF_RECORDED)

# the damaged copies need the built layouts and the good cells' LVS verdicts (a catch only counts
# when the good copy passes); one pytest run executes and records every proof_*.yaml case
$(STAMP)/proof-faults: tests/test_proofs.py proofs/faults.py proofs/prbs7.py proofs/cut_inner_m1.py \
		$(wildcard tests/cases/proof_*.yaml) $(PROOF_MODELS) $(wildcard cells/*/*.cdl) $(RES_lvs) $(STAMP)/venv
	@$(PY) -m pytest -q tests/test_proofs.py
	@touch $@

# the kit cells it compares with, extracted from the kit's GDS by the same Magic flow as ours
# (proofs/kitcells.py -> build/kitcells/<cell>.pex.spice, devices checked against the kit CDL; a
# failed extraction stops make and leaves no netlist).  The list (KIT_PEX) comes from proofs/timing.py.
build/kitcells.mk: proofs/timing.py proofs/kitcells.py $(wildcard cells/*/cells.yaml) $(STAMP)/venv
	@mkdir -p build
	@$(PY) -m proofs.kitcells --make > $@.tmp && mv $@.tmp $@
-include build/kitcells.mk
KIT_SC := $(PDK_ROOT)/$(KIT)/libs.ref/sg13g2_stdcell
build/kitcells/%.pex.spice: $(KIT_SC)/gds/sg13g2_stdcell.gds $(KIT_SC)/cdl/sg13g2_stdcell.cdl magic/pex.tcl gtl/pex.py \
		proofs/kitcells.py $(STAMP)/venv
	@$(PY) -m proofs.kitcells $*
kitcells: $(KIT_PEX)
.PHONY: kitcells

# the report (about 2500 CPU-s): `make logic-vs-kit` writes reports/logic_vs_kit.md and its manifest
# reports/logic_vs_kit.json (the inputs' prints and every figure), each only when its content changed
# for a reason other than the run time.  make test does not regenerate it: report_fresh checks the
# committed report against today's inputs and a fixed sample of its simulations re-run
# (proofs/fresh.py via proofs/timing.py --fresh, about 200 CPU-s).
# tests/test_timing_fresh.py (make test-unit) renders the committed report from its manifest; its
# netlist table reads these extracted netlists, so they come first (a 2-core run met the race)
test-unit: $(RES_pex) $(KIT_PEX)
logic-vs-kit: proofs/timing.py proofs/kitcells.py corners.yaml $(RES_pex) $(KIT_PEX) $(STAMP)/venv
	@$(PY) -m proofs.timing --report reports/logic_vs_kit.md
build/results/report_fresh/logic_vs_kit.md.json: proofs/timing.py proofs/fresh.py proofs/kitcells.py corners.yaml $(RES_pex) $(KIT_PEX) \
		$(wildcard reports/logic_vs_kit.md reports/logic_vs_kit.json cells/*/cells.yaml) $(STAMP)/venv
	@$(PY) -m proofs.timing --fresh $(OK_IF_RECORDED)

prbs7: build/results/prbs7/chain_127_seeds.json
proof-faults: $(STAMP)/proof-faults
logic-vs-kit-fresh: build/results/report_fresh/logic_vs_kit.md.json
.PHONY: prbs7 proof-faults logic-vs-kit logic-vs-kit-fresh

REPORT_TARGETS += logic-vs-kit
TEST_TARGETS += prbs7 proof-faults logic-vs-kit-fresh
