# GoTapLink: a BiCMOS CML transmitter-tap cell library for IHP SG13G2.
#   make          build every cell and view, print the summary table
#   make test     run every check (what CI runs: 27 C typical and 125 C slow)
#   make corners  the full PVT sweep (-40 C .. 175 C)
# One check on one cell:  make drc CELL=gtl_inv_1   (also lvs, pex, sim, abut)
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DEFAULT_GOAL := all
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp
NPROC      ?= $(shell nproc)
VENV       := .venv
PY         := $(VENV)/bin/python
BUILD      := build
STAMP      := $(BUILD)/.stamps
CELL       ?=

$(STAMP):
	@mkdir -p $@

# ---- set-up: tools check + Python venv (idempotent) -------------------------------------------
$(STAMP)/venv: requirements.txt | $(STAMP)
	@scripts/setup.sh
	@touch $@
venv: $(STAMP)/venv
.PHONY: venv

include mk/*.mk

# ---- top-level goals (after the fragments have added their targets) ---------------------------
all: $(ALL_TARGETS)
	@$(PY) -m gtl.summary
test: $(TEST_TARGETS)
	@$(PY) -m gtl.checktable
corners: $(CORNER_TARGETS)
.PHONY: all test corners
