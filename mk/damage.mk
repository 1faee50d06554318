# Damaged copies of the row cells (tests/cases/*.yaml): each must be caught by its check.
test-damage: $(RES_gds) $(RES_pex) $(STAMP)/venv
	@$(PY) -m gtl.damage
# Unit tests of the tooling itself (registry, bad input, atomic writes).
test-unit: $(STAMP)/venv build/cells.mk
	@$(PY) -m pytest -q tests/test_tooling.py
.PHONY: test-damage test-unit
TEST_TARGETS += test-damage test-unit
