# Damaged copies of the row cells (tests/cases/*.yaml): each must be caught by its check.
test-damage: $(RES_gds) $(RES_pex) $(STAMP)/venv
	@$(PY) -m gtl.damage $(OK_IF_RECORDED)
# Unit tests of the tooling itself (registry, bad input, atomic writes), of the verdicts' evidence
# (tests/test_evidence.py: LVS port order and cross-reference, STA, sim sampling, blk_pex, deck) and of the CI (thread
# counts, the kit's name, set-up with an empty HOME, exit codes, the check table, fixtures), of the
# router checks (tests/test_route.py), of the pin access count (tests/test_pinaccess.py), of the pools
# that share make's job slots (tests/test_jobs.py), of CI's cost table and budget (tests/test_cost.py)
# and of logic_vs_kit.md's freshness without its regeneration (tests/test_timing_fresh.py).
test-unit: $(STAMP)/venv build/cells.mk build/blocks.mk
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_tooling.py tests/test_ci.py tests/test_evidence.py tests/test_route.py tests/test_pinaccess.py tests/test_jobs.py tests/test_cost.py tests/test_timing_fresh.py
.PHONY: test-damage test-unit
TEST_TARGETS += test-damage test-unit
# LVS against damaged schematic copies of every row cell and tap block (tests/cases/lvs_faults.yaml,
# gtl/lvsfaults.py): one device's W or L just past the compare's tolerance (each side) must fail,
# just inside must match, two ports exchanged on the .subckt line must fail.  One make job a subject.
build/lvsfaults.mk: tests/cases/lvs_faults.yaml gtl/lvsfaults.py $(wildcard cells/*/cells.yaml) blocks/blocks.yaml macro/gtl_tx6.yaml demo/demo.yaml gtl/macro.py $(STAMP)/venv
	@mkdir -p build
	@$(PY) -m gtl.lvsfaults mk > $@.tmp && mv $@.tmp $@
-include build/lvsfaults.mk
test-lvs-faults: $(LVS_FAULTS)
.PHONY: test-lvs-faults
TEST_TARGETS += test-lvs-faults
