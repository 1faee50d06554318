# Issue 46: release 0.3's six-tap macro gtl_tx6 (macro/, gtl/macro.py): the routed row part and the tap
# blocks in one layout, its views and its sign-off.
#   make macro-views  the layout and the committed views macro/gtl_tx6.{cdl,v,lef} (part of `make`)
#   make macro        the layout, the committed views' check, DRC, LVS, project deck, LEF, damaged copies,
#                     and reports/macro.md with its picture
#   make test-macro   the same without writing reports/ (the report is compared with the committed one)
# Each step records macro_<check>/gtl_tx6 (build/results/); exit 3 = a recorded failure ($(OK_IF_RECORDED)).
MACRO      := gtl_tx6
MACRO_SRCS := macro/tx6.rb macro/gtl_tx6.yaml gtl/macro.py demo/demo.yaml blocks/blocks.yaml
mrec        = build/results/$(1)/$(MACRO).json

$(call mrec,macro_gds): $(MACRO_SRCS) build/results/pnr_flow/txrow.json $(BLK_gds) $(STAMP)/venv
	@$(PY) -m gtl.macro gds
$(call mrec,macro_drc): $(call mrec,macro_gds)
	@$(PY) -m gtl.macro drc $(OK_IF_RECORDED)
$(call mrec,macro_lvs): $(call mrec,macro_gds) $(wildcard blocks/*.cdl cells/*/*.cdl)
	@$(PY) -m gtl.macro lvs $(OK_IF_RECORDED)
$(call mrec,macro_deck): $(call mrec,macro_gds) klayout/gtl_project.drc
	@$(PY) -m gtl.macro deck $(OK_IF_RECORDED)
$(call mrec,macro_cdl): $(MACRO_SRCS) macro/gtl_tx6.cdl $(STAMP)/venv
	@$(PY) -m gtl.macro cdl $(OK_IF_RECORDED)
$(call mrec,macro_verilog): $(MACRO_SRCS) macro/gtl_tx6.v $(STAMP)/venv
	@$(PY) -m gtl.macro verilog $(OK_IF_RECORDED)

$(call mrec,macro_lef): $(call mrec,macro_gds) macro/gtl_tx6.lef gtl/macrolef.py klayout/macro_lef.py gtl/blocklef.py
	@$(PY) -m gtl.macrolef $(OK_IF_RECORDED)
# the views' own tests: the Verilog model compiled with the routed row part and simulated, its tap
# arithmetic on a stub row part, the LEF read by OpenROAD and its check on damaged copies
$(STAMP)/test-macro-views: $(call mrec,macro_gds) build/results/pnr_flow/txrow.json macro/gtl_tx6.v macro/gtl_tx6.lef \
		gtl/macrolef.py klayout/macro_lef.py tests/test_macro_views.py | $(STAMP)
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_macro_views.py
	@touch $@

MACRO_CHECKS := $(foreach c,macro_gds macro_drc macro_lvs macro_deck macro_lef macro_cdl macro_verilog,$(call mrec,$(c)))

# the damaged copies (tests/cases/macro_*.yaml, gtl/macrodamage.py): each caught by the check it names
# for its own reason, the good macro passing that check; records damage/<case>
MACRO_DAMAGE := $(STAMP)/test-macro-damage
$(MACRO_DAMAGE): $(wildcard tests/cases/macro_*.yaml) gtl/macrodamage.py klayout/block_damage.py \
		klayout/gtl_project.drc $(call mrec,macro_lvs) $(call mrec,macro_deck) $(call mrec,macro_drc) | $(STAMP)
	@$(PY) -m gtl.macrodamage $(OK_IF_RECORDED)
	@touch $@

build/reports/macro.md: $(MACRO_CHECKS) $(MACRO_DAMAGE) gtl/macro.py pnr/picture.py
	@$(PY) -m gtl.macro report --out $@
build/results/report_fresh/macro.md.json: build/reports/macro.md $(wildcard reports/macro.md) gtl/reportfresh.py
	@$(PY) -m gtl.reportfresh macro.md $(OK_IF_RECORDED)

# `make`: the layout and the committed views, each rewritten only when its content changes
macro-views: $(call mrec,macro_gds)
	@$(PY) -m gtl.macro cdl --write
	@$(PY) -m gtl.macro verilog --write
	@$(PY) -m gtl.macrolef --write
macro: build/reports/macro.md
	@$(PY) -m gtl.reportfresh --install $< reports/macro.md
	@cp build/reports/macro_$(MACRO).png reports/macro_$(MACRO).png
test-macro: build/results/report_fresh/macro.md.json $(STAMP)/test-macro-views
.PHONY: macro macro-views test-macro

ALL_TARGETS    += macro-views
REPORT_TARGETS += macro
TEST_TARGETS   += test-macro
