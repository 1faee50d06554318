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

# Issue 47: the macro simulated from its own flops (gtl/macrosim.py) at corners.yaml's set ci, each at
# the rate its sign-off corner closes at (pnr_rate): the row part at transistor level, the blocks as
# their extractions, the macro's wiring as Magic extracts it; the planted faults on the analogue part
# replaying the good run's TAP waveforms.
#   make macro-sim     the records and reports/macro_sim.md with the eyes (written when changed)
MACRO_SIM_CORNERS := tt27 ss125
MACRO_SIM_BLOCKS  := $(foreach b,gtl_tap_bcml_2m gtl_tap_bcml_5m gtl_tail_0m75 gtl_tail_5m gtl_tail_1m gtl_tail_0m5 gtl_tail_0m25 gtl_term_rppd_5m gtl_decap,build/results/blk_pex/$(b).json)
$(STAMP)/macro-sim-netlists: gtl/macrosim.py macro/tx6.rb macro/gtl_tx6.yaml build/results/pnr_flow/txrow.json \
		$(RES_pex) $(call mrec,macro_gds) | $(STAMP)
	@$(PY) -m gtl.macrosim netlists
	@touch $@
define macro_sim_rule
$(call mrec,macro_sim_$(1)): $(STAMP)/macro-sim-netlists $(MACRO_SIM_BLOCKS) build/results/pnr_rate/txrow.json demo/demo.yaml demo/bench.py
	@$$(PY) -m gtl.macrosim run $(1) $$(OK_IF_RECORDED)
endef
$(foreach k,$(MACRO_SIM_CORNERS),$(eval $(call macro_sim_rule,$(k))))
MACRO_SIM := $(foreach k,$(MACRO_SIM_CORNERS),$(call mrec,macro_sim_$(k)))
# one recipe per planted fault and corner (each an ngspice run of its own), after that corner's good run
MACRO_SIM_CASES := $(basename $(notdir $(wildcard tests/cases/macrosim_*.yaml)))
define macro_fault_rule
build/results/damage/$(1)_$(2).json: tests/cases/$(1).yaml $(call mrec,macro_sim_$(2))
	@$$(PY) -m gtl.macrosim fault tests/cases/$(1).yaml $(2) $$(OK_IF_RECORDED)
endef
$(foreach c,$(MACRO_SIM_CASES),$(foreach k,$(MACRO_SIM_CORNERS),$(eval $(call macro_fault_rule,$(c),$(k)))))
MACRO_SIM_FAULTS := $(foreach c,$(MACRO_SIM_CASES),$(foreach k,$(MACRO_SIM_CORNERS),build/results/damage/$(c)_$(k).json))
$(STAMP)/test-macro-sim-faults: $(MACRO_SIM_FAULTS) | $(STAMP)
	@touch $@
$(STAMP)/test-macro-sim-unit: gtl/macrosim.py tests/test_macrosim.py $(STAMP)/venv | $(STAMP)
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_macrosim.py
	@touch $@
build/reports/macro_sim.md: $(MACRO_SIM) $(STAMP)/test-macro-sim-faults gtl/macrosim.py
	@$(PY) -m gtl.macrosim report --out $@
macro-sim: build/reports/macro_sim.md
	@$(PY) -m gtl.reportfresh --install $< reports/macro_sim.md
	@for k in $(MACRO_SIM_CORNERS); do cp build/reports/macro_eye_$$k.png reports/macro_eye_$$k.png; done
test-macro-sim: $(MACRO_SIM) $(STAMP)/test-macro-sim-faults $(STAMP)/test-macro-sim-unit build/reports/macro_sim.md
.PHONY: macro-sim test-macro-sim

REPORT_TARGETS += macro-sim
TEST_TARGETS   += test-macro-sim
