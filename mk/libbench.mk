# The independent Liberty check (issue 12): gtl/libbench, a bench that shares no code with the
# characteriser, simulates every state, edge and constraint of every cell on the extracted netlists
# at corners.yaml's set libbench (tt25, ss125) and compares every entry of lib/*.lib with it.
#   make lib-bench         simulate (cached in build/libbench) and check: one record per cell; a
#                          failing entry passes only where NOT_MET.md names its key
#   make lib-bench-damage  the damaged Liberty copies of tests/cases/libbench_mutations.yaml
#   make lib-bench-report  reports/lib_bench.md (committed): every Liberty corner (set libbench_all,
#                          tt25/ss125/ffm40); CI checks set libbench (tt25/ss125) in its time budget
LIBBENCH_SRC := $(wildcard gtl/libbench/*.py) gtl/libbench/tolerances.yaml

lib-bench-run: $(RES_pex) $(STAMP)/venv
	@$(PY) -m gtl.libbench run
lib-bench: lib-bench-run
	@$(PY) -m gtl.libbench check --record $(OK_IF_RECORDED)
lib-bench-damage: lib-bench-run
	@$(PY) -m pytest -q -p no:cacheprovider tests/test_libbench.py
lib-bench-report: lib-bench-run
	@$(PY) -m gtl.libbench run --set libbench_all
	@$(PY) -m gtl.libbench check --set libbench_all --report reports/lib_bench.md
.PHONY: lib-bench-run lib-bench lib-bench-damage lib-bench-report

REPORT_TARGETS += lib-bench-report
TEST_TARGETS += lib-bench lib-bench-damage
