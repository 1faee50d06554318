# Release 0.2 tap blocks (issue 8): layout from source (blocks/*.rb), kit DRC alone and abutted to
# rows of our and the kit's cells, kit LVS against the layout-independent schematics, the project deck
# (klayout/gtl_project.drc), Magic PEX, the issue-7 tap checks / DC tests on the extracted netlists
# at corners.yaml's set ci (tt27, ss125), LEF abstracts, and the damaged copies (tests/test_blocks.py).
# Rules per block are generated from blocks/blocks.yaml into build/blocks.mk.
#   make blocks            the views a user receives: every block's GDS and its LEF (written when changed)
#   make blocks-report     reports/blocks.md: every check, the damaged copies and the measured tables
#   make test-blocks       the CI part: every check and every damaged copy
#   make corners-blocks    the extracted taps over the full corner set (reports/blocks_corners.md)
#   make blocks-lef        rewrite the committed blocks/*.lef after a deliberate layout change
#   make blk-<check> BLOCK=gtl_tap_bcml_2m   one check (gds drc lvs deck abut pex ext lef) on one block
build/blocks.mk: blocks/blocks.yaml gtl/blocks.py $(STAMP)/venv
	@mkdir -p build
	@$(PY) -m gtl.blocks mk > $@.tmp && mv $@.tmp $@
-include build/blocks.mk

BLOCK ?=
bpick = $(if $(BLOCK),$(if $(filter $(BLOCK),$(BLOCKS)),build/results/blk_$(1)/$(BLOCK).json,$(error unknown block '$(BLOCK)'; known: $(BLOCKS))),$(BLK_$(1)))
BLK_CHECKS := gds drc lvs deck abut pex ext lef
$(foreach c,$(BLK_CHECKS),$(eval blk-$(c): $$(call bpick,$(c))))
.PHONY: $(addprefix blk-,$(BLK_CHECKS))

# the damaged copies: built fresh from the good blocks by script, each must be caught
$(STAMP)/test-blocks-damage: tests/test_blocks.py gtl/blockdamage.py klayout/block_damage.py \
		$(wildcard tests/cases/block_*.yaml) $(wildcard tests/cases/block_*.cdl) \
		$(BLK_drc) $(BLK_lvs) $(BLK_deck) $(BLK_pex) $(BLK_ext) $(BLK_lef) | $(STAMP)
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_blocks.py
	@touch $@

# written only when its content changes (gtl/reportfresh.py write_if_changed)
blocks-report: gtl/blockreport.py $(BLK_drc) $(BLK_lvs) $(BLK_deck) $(BLK_abut) $(BLK_ext) $(BLK_lef) $(STAMP)/test-blocks-damage $(STAMP)/venv
	@$(PY) -m gtl.blockreport --out reports/blocks.md

reports/blocks_corners.md: gtl/blockreport.py $(BLK_pex) $(STAMP)/venv
	@$(PY) -m gtl.blockreport --corners --out $@

blocks: $(BLK_gds) blocks-lef
test-blocks: $(BLK_drc) $(BLK_lvs) $(BLK_deck) $(BLK_abut) $(BLK_ext) $(BLK_lef) $(STAMP)/test-blocks-damage
corners-blocks: reports/blocks_corners.md
# the committed LEF abstracts from the layouts (each written only when it changed; blk_lef fails
# until a deliberate layout change is written)
blocks-lef: $(BLK_gds)
	@for b in $(BLOCKS); do $(PY) -m gtl.blocklef $$b --write; done
.PHONY: blocks blocks-report test-blocks corners-blocks blocks-lef

ALL_TARGETS    += blocks
REPORT_TARGETS += blocks-report
TEST_TARGETS   += test-blocks
CORNER_TARGETS += corners-blocks
