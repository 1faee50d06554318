# Row cells: layout from source, then the per-cell checks.  Rules per cell are generated from
# cells/*/cells.yaml into build/cells.mk (GNU make rebuilds it and restarts when a yaml changes).
#   make cells | drc | lvs | pex | sim | abut | xor      [CELL=gtl_inv_1 for one cell]
build/cells.mk: $(wildcard cells/*/cells.yaml) gtl/mkrules.py gtl/cells.py corners.yaml gtl/corners.py $(STAMP)/venv
	@mkdir -p build
	@$(PY) -m gtl.mkrules > $@.tmp && mv $@.tmp $@
-include build/cells.mk

pick = $(if $(CELL),$(if $(filter $(CELL),$(CELLS)),build/results/$(1)/$(CELL).json,$(error unknown cell '$(CELL)'; known: $(CELLS))),$(RES_$(1)))

cells: $(call pick,gds)
drc:   $(call pick,drc)
lvs:   $(call pick,lvs)
pex:   $(call pick,pex)
sim:   $(foreach k,$(SIM_CORNERS),$(call pick,sim_$(k)))    # corners.yaml set ci (tt27 ss125)
abut:  $(call pick,abut)
xor:   $(call pick,xor)
cell-checks: drc lvs sim abut xor
.PHONY: cells drc lvs pex sim abut xor cell-checks

ALL_TARGETS  += cells
TEST_TARGETS += cell-checks

# The pre-driver sizing sweep (reports/sizing.md); not part of `make test` (the sizes it chose are
# in cells/inv/cells.yaml).
sizing: $(STAMP)/venv
	@$(PY) -m gtl.sizing
.PHONY: sizing

# Full PVT sweep of the row cells' functional check (reports/corners_cells.md)
corners-cells: $(RES_pex)
	@$(PY) -m gtl.cell_sweep
.PHONY: corners-cells
CORNER_TARGETS += corners-cells
