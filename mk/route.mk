# Cells that survive a real flow (issue 39), per row cell (rules generated into build/routecheck.mk):
#   pins   the LEF's static pin rules: every signal pin 0.22 um or more from the cell edges (the
#          clearance a router's Via1 pad needs beside the kit cell whose pins come nearest their
#          edge), no more Metal2+ obstruction than the kit's comparable cell
#   access Via1 access points per signal pin on the Metal2 track grids (gtl/pinaccess.py, issue 18):
#          at least 2 at every placement of the cell on the site grid, from the LEF
#   route  the router check: the cell between kit cells in 28 contexts, OpenROAD pin access and
#          detailed routing (seed 42), against the kit's comparable cell in the same 28 contexts
#          (the same rows and DUT positions, a job of its own on the same die); the kit side from
#          reports/route_kit.json while its job is today's
#   make route-kit-ref   the kit side of every cell's check, run now, into reports/route_kit.json
# A failure passes only where a NOT_MET.md row names that figure and its value is no worse
# (pins: `cell/pin >= um`, access: `cell/pin >= n`, route: `cell/pin >= per context`; gtl/notmet.py).
build/routecheck.mk: $(wildcard cells/*/cells.yaml) gtl/routecheck.py $(STAMP)/venv
	@mkdir -p build
	@$(PY) -m gtl.routecheck mk > $@.tmp && mv $@.tmp $@
-include build/routecheck.mk
test-route: $(RES_pins) $(RES_access) $(RES_route)
route-kit-ref: $(wildcard cells/*/*.lef) gtl/routecheck.py $(STAMP)/venv
	@$(PY) -m gtl.routecheck kit-ref
.PHONY: test-route route-kit-ref
REPORT_TARGETS += route-kit-ref
TEST_TARGETS += test-route
