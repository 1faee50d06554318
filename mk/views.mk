# Views of the row cells (issue 4): LEF abstracts from the layouts, NLDM Liberty at the kit's
# tt25 1.20 V 25 C / ss125 1.08 V 125 C / ffm40 1.32 V -40 C points (corners.yaml set liberty)
# from our characteriser (gtl/char.py) on the extracted netlists, datasheets, and their checks.
#   make lef            write cells/<family>/<cell>.lef from the layouts (committed)
#   make lib            re-characterise the cells whose sources changed (lib/manifest.json) and
#                       rewrite lib/gtl_stdcell_*.lib (committed); make lib-full: every cell
#   make datasheet      reports/datasheet/<cell>.md + summary.md (pictures in build/datasheet/)
#   make char-accuracy  the characteriser on the kit's own netlists vs the kit Liberty, with the
#                       sequential constraints: reports/char_accuracy.md
#   make test-views     what make test runs: committed LEF = regenerated + our LEF checker +
#                       openroad read; sta + structural check on each Liberty; committed Liberty =
#                       manifest of today's sources; combinational cells re-characterised = committed;
#                       one arc per cell re-simulated within 10 % (tt25, ss125); characteriser
#                       vs kit (delay / transition tables of sg13g2_inv_1, inv_4, dfrbp_1 at tt25); the
#                       damaged copies (tests/test_views.py, tests/cases/view_*.yaml)
# Exit code 3 of a check = a recorded failure ($(OK_IF_RECORDED)) (make goes on, gtl.checktable reports it).
# ngspice jobs: GTL_JOBS (default NPROC, within make's job slots).
VIEW_SRC := gtl/lef.py gtl/views.py klayout/lef_shapes.py
CHAR_SRC := gtl/char.py gtl/char_seq.py gtl/charspec.py gtl/liberty.py gtl/liberty_read.py gtl/liberty_check.py

lef: $(RES_gds) $(VIEW_SRC) $(STAMP)/venv
	@$(PY) -m gtl.views lef
lib: $(RES_pex) $(CHAR_SRC) $(STAMP)/venv
	@$(PY) -m gtl.views lib --if-stale
lib-full: $(RES_pex) $(CHAR_SRC) $(STAMP)/venv
	@$(PY) -m gtl.views lib
datasheet: lib lef $(RES_gds) gtl/datasheet.py klayout/render.py
	@$(PY) -m gtl.datasheet
char-accuracy: $(CHAR_SRC) gtl/char_kit.py $(STAMP)/venv
	@$(PY) -m gtl.char_kit --report reports/char_accuracy.md
.PHONY: lef lib lib-full datasheet char-accuracy

view-lef-check: $(RES_gds) $(STAMP)/venv
	@$(PY) -m gtl.views lef-check $(OK_IF_RECORDED)
view-lib-check: $(RES_pex) $(STAMP)/venv
	@$(PY) -m gtl.views lib-check $(OK_IF_RECORDED)
view-arc: $(RES_pex) $(STAMP)/venv
	@$(PY) -m gtl.views arc $(OK_IF_RECORDED)
view-char-accuracy: $(STAMP)/venv
	@$(PY) -m gtl.char_kit --ci --record $(OK_IF_RECORDED)
# after the checks whose simulations it reuses (cached by deck content)
view-damage: $(RES_gds) $(RES_pex) $(STAMP)/venv | view-lib-check view-char-accuracy view-lef-check
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_views.py tests/test_char_unit.py
test-views: view-lef-check view-lib-check view-arc view-char-accuracy view-damage
.PHONY: view-lef-check view-lib-check view-arc view-char-accuracy view-damage test-views

ALL_TARGETS    += lef lib datasheet
REPORT_TARGETS += char-accuracy
TEST_TARGETS += test-views
