# GoTapLink: a BiCMOS CML transmitter-tap cell library for IHP SG13G2.
#   make          the library a user receives: every cell's and block's GDS, LEF, Liberty (as
#                 lib/manifest.json allows), datasheets; the summary and cost tables
#   make test     run every check (what CI runs: corners.yaml set ci, tt27 = 27 C typical, ss125 = 125 C slow)
#   make reports  the studies' committed reports (README: each with its cost)
#   make corners  the full PVT sweep (-40 C .. 175 C)
# One check on one cell:  make lvs CELL=gtl_inv_1   (also pex, sim, xor; drc and abut run every cell in one DRC run)
# Every recipe line runs in bash through scripts/recipe.sh, which appends its cost to the run's
# ledger; the tools are found through scripts/bin, which counts each run (gtl/cost.py, CI's table).
SHELL      := $(CURDIR)/scripts/recipe.sh
.SHELLFLAGS := -eo pipefail -c
export GTL_TARGET = $@
export PATH := $(CURDIR)/scripts/bin:$(PATH)
# One ledger per make run (.ci/run names its own); a make started inside a recipe (a test's) keeps
# a ledger of its own, so its targets do not count against the run that started it.
ifeq ($(MAKELEVEL),0)
  ifeq ($(strip $(GTL_LEDGER)),)
    GTL_LEDGER := $(CURDIR)/build/cost/make-$(shell echo $$PPID).tsv
    $(if $(MAKE_RESTARTS),,$(shell rm -f $(GTL_LEDGER)))
  endif
else
  override GTL_LEDGER := $(CURDIR)/build/cost/nested-$(shell echo $$PPID).tsv
endif
export GTL_LEDGER
$(shell mkdir -p $(dir $(GTL_LEDGER)))
.DEFAULT_GOAL := all
# The kit: GoTapLink is a library for ihp-sg13g2 only.  `make PDK=<name>` is refused unless it names
# this kit; a PDK in the environment (a machine default for other projects) is replaced.
KIT := ihp-sg13g2
ifeq ($(origin PDK),command line)
  ifneq ($(PDK),$(KIT))
    $(error PDK=$(PDK): GoTapLink is a library for the $(KIT) kit only (make PDK=$(KIT), PDK_ROOT holding $(KIT)))
  endif
endif
override PDK := $(KIT)
export PDK
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set: point it at the folder that holds $(KIT))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(KIT)/libs.tech),)
  $(error PDK_ROOT=$(PDK_ROOT) holds no $(KIT) kit (it holds: $(notdir $(wildcard $(PDK_ROOT)/*))); GoTapLink needs $(KIT))
endif
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp
NPROC      ?= $(shell nproc)
override NPROC := $(NPROC)
# the pools inside recipes (gtl/jobs.py) read it, and take their further slots from make's jobserver
export NPROC
# A check exits 0 (passed), 3 (ran and recorded a failure: gtl.check.EXIT_RECORDED) or anything
# else (bad input, a crash).  A recipe accepts 3 only, so make goes on past a recorded failure and
# gtl.checktable fails the run, while a crash stops make.
EXIT_RECORDED  := 3
OK_IF_RECORDED  = || [ $$? -eq $(EXIT_RECORDED) ]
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
	@$(PY) -m gtl.cost --table-only
# the committed reports of the studies (README lists each with its cost); each written only when
# its content changed for a reason other than a run time or core count
reports: $(REPORT_TARGETS)
# the cost table and its budget (.ci/budget.yaml) first: its verdict is a record of the check table
test: $(TEST_TARGETS)
	@rc=0; $(PY) -m gtl.cost --record $(OK_IF_RECORDED); $(PY) -m gtl.checktable || rc=$$?; $(PY) -m gtl.notmet; exit $$rc
corners: $(CORNER_TARGETS)
# A release is cut only when every check passes and NOT_MET.md holds no row.
release: test
	@$(PY) -m gtl.notmet --release
.PHONY: all test corners reports release
