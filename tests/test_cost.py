"""CI's cost table and its budget (gtl/cost.py, .ci/budget.yaml, scripts/recipe.sh, scripts/counted).

The budget is a gate on counts: a check one run over its budget fails, one at it passes; one check
over among several within fails the run and is named; a check without a budget, a tool its budget
does not name, a ledger that is missing, empty or garbled, and a budget without its reason fail.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from gtl import cost

ROOT = Path(__file__).resolve().parent.parent


def ledger(*rows):
    return "\n".join(rows) + "\n"


GOOD = ledger(
    "recipe build/results/drc/gtl_inv_1.json - 16.75 15.29 1.53 0",
    "run build/results/drc/gtl_inv_1.json klayout 9.54 8.71 0.82 0",
    "run build/results/drc/gtl_inv_1.json klayout 6.24 5.74 0.51 0",
    "recipe build/results/drc/gtl_inv_2.json - 10.00 9.00 1.00 0",
    "run build/results/drc/gtl_inv_2.json klayout 9.00 8.00 1.00 0",
    "recipe lib-bench-run - 100.0 190.0 10.0 0",
    "run lib-bench-run ngspice 1.0 0.9 0.1 0",
    "run lib-bench-run ngspice 2.0 1.9 0.1 0",
    "run lib-bench-run ngspice 3.0 2.9 0.1 0",
    "Command exited with non-zero status 3",
    "recipe build/results/damage/lvs_gtl_inv_1_w_over.json - 5.0 4.0 1.0 3",
)


def budget(**checks):
    return {c: dict(runs=r, why="test") for c, r in checks.items()}


def test_table_counts_runs_cpu_and_wall():
    tab = cost.table(cost.parse(GOOD))
    assert tab["drc"]["recipes"] == 2 and tab["drc"]["runs"] == {"klayout": 3}
    assert tab["drc"]["cpu"] == pytest.approx(15.29 + 1.53 + 9.0 + 1.0)
    assert tab["drc"]["wall"] == pytest.approx(26.75)
    assert tab["lib-bench-run"]["runs"] == {"ngspice": 3} and tab["lib-bench-run"]["cpu"] == pytest.approx(200.0)
    assert tab["lvs_faults"]["recipes"] == 1


def test_table_same_in_either_order():
    rows = GOOD.strip().split("\n")
    a = cost.table(cost.parse("\n".join(rows)))
    b = cost.table(cost.parse("\n".join(rows[::-1])))
    assert {k: (v["recipes"], dict(v["runs"]), round(v["cpu"], 6)) for k, v in a.items()} == \
           {k: (v["recipes"], dict(v["runs"]), round(v["cpu"], 6)) for k, v in b.items()}


@pytest.mark.parametrize("target,check", [
    ("build/results/sim_tt27/gtl_inv_1.json", "sim_tt27"),
    ("build/results/damage/lvs_gtl_decap_swap_supply.json", "lvs_faults"),
    ("build/results/damage/inv_m1_spacing.json", "damage"),
    ("build/.stamps/test-blocks-damage", "test-blocks-damage"),
    ("build/reports/logic_vs_kit.md", "logic_vs_kit.md"),
    ("build/cells.mk", "rules"),
    ("build/kitcells/sg13g2_inv_1.pex.spice", "kitcells"),
    ("build/cells/gtl_inv_1/gtl_inv_1.gds", "cells"),
    ("view-damage", "view-damage"),
])
def test_group(target, check):
    assert cost.group(target) == check


TAB = cost.table(cost.parse(GOOD))


def test_at_budget_passes():
    assert cost.judge(TAB, budget(**{"drc": {"klayout": 3}, "lib-bench-run": {"ngspice": 3}, "lvs_faults": {}})) == []


@pytest.mark.parametrize("check,tool,n", [("drc", "klayout", 2), ("lib-bench-run", "ngspice", 2)])
def test_one_over_among_several_fails(check, tool, n):
    b = budget(**{"drc": {"klayout": 3}, "lib-bench-run": {"ngspice": 3}, "lvs_faults": {}})
    b[check]["runs"][tool] = n                 # one run short of what ran: this check alone is over
    bad = cost.judge(TAB, b)
    assert len(bad) == 1 and bad[0].startswith(f"{check}: {n + 1} {tool} runs, budget {n}")


def test_tool_not_in_budget_fails():
    bad = cost.judge(TAB, budget(**{"drc": {}, "lib-bench-run": {"ngspice": 3}, "lvs_faults": {}}))
    assert bad == ["drc: 3 klayout runs, budget 0"]


def test_check_without_budget_fails():
    bad = cost.judge(TAB, budget(**{"drc": {"klayout": 3}, "lib-bench-run": {"ngspice": 3}}))
    assert len(bad) == 1 and bad[0].startswith("lvs_faults: no budget")


def test_fewer_runs_than_budget_pass():
    # a check whose results were cached by an earlier run runs less; only more fails
    assert cost.judge(TAB, budget(**{"drc": {"klayout": 30}, "lib-bench-run": {"ngspice": 300}, "lvs_faults": {}})) == []


@pytest.mark.parametrize("text,msg", [
    ("", "empty"),
    ("recipe build/x - 1.0 1.0\n", "not a ledger line"),
    ("run build/x spectre 1.0 1.0 0.0 0\n", "unknown tool"),
    ("recipe build/x klayout 1.0 1.0 0.0 0\n", "names a tool"),
    ("recipe build/x - 1.0 1.0 0.0 0\ngarbage\n", "not a ledger line"),
])
def test_garbled_ledger_fails(text, msg):
    with pytest.raises(cost.CostError, match=msg):
        cost.parse(text)


@pytest.mark.parametrize("text,msg", [
    ("checks: {drc: {runs: {klayout: 3}}}\n", "why"),
    ("checks: {drc: {runs: {spectre: 3}, why: x}}\n", "unknown tool"),
    ("checks: {drc: {runs: {klayout: -1}, why: x}}\n", "a count"),
    ("checks: {drc: {runs: {klayout: 2.5}, why: x}}\n", "a count"),
    ("checks: [unclosed\n", "malformed"),
    ("other: 1\n", "checks"),
])
def test_garbled_budget_fails(tmp_path, text, msg):
    p = tmp_path / "budget.yaml"
    p.write_text(text)
    with pytest.raises(cost.CostError, match=msg):
        cost.load_budget(p)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no budget file"):
        cost.load_budget(tmp_path / "none.yaml")


def test_main_fails_without_ledger(tmp_path, capsys):
    assert cost.main(["--ledger", str(tmp_path / "none.tsv")]) == 2
    assert "ledger missing" in capsys.readouterr().err


def test_main_over_budget_exits_nonzero(tmp_path):
    led = tmp_path / "l.tsv"
    led.write_text(GOOD)
    b = tmp_path / "b.yaml"
    b.write_text(yaml.safe_dump({"checks": {"drc": {"runs": {"klayout": 3}, "why": "t"},
                                            "lib-bench-run": {"runs": {"ngspice": 2}, "why": "t"},
                                            "lvs_faults": {"why": "t"}}}))
    assert cost.main(["--ledger", str(led), "--budget", str(b)]) == 1
    b.write_text(yaml.safe_dump({"checks": {"drc": {"runs": {"klayout": 3}, "why": "t"},
                                            "lib-bench-run": {"runs": {"ngspice": 3}, "why": "t"},
                                            "lvs_faults": {"why": "t"}}}))
    assert cost.main(["--ledger", str(led), "--budget", str(b)]) == 0


def test_committed_budget_reads():
    b = cost.load_budget()
    assert b, ".ci/budget.yaml holds no check"


def test_recipe_and_tool_runs_reach_the_ledger(tmp_path):
    """scripts/recipe.sh as make's SHELL and scripts/bin first on PATH, as the Makefile sets them:
    a recipe that runs ngspice twice leaves one recipe line and two ngspice lines under its target;
    a tool missing from PATH fails (127), counted, never silently skipped."""
    led = tmp_path / "ledger.tsv"
    deck = tmp_path / "x.sp"
    deck.write_text("* probe\nV1 a 0 1\nR1 a 0 1k\n.op\n.print op v(a)\n.end\n")
    (tmp_path / "Makefile").write_text(
        f"SHELL := {ROOT}/scripts/recipe.sh\n.SHELLFLAGS := -eo pipefail -c\nexport GTL_TARGET = $@\n"
        f"export PATH := {ROOT}/scripts/bin:$(PATH)\n"
        f"sim:\n\t@ngspice -b {deck} >/dev/null; ngspice -b {deck} >/dev/null\n")
    env = dict(os.environ, GTL_LEDGER=str(led))
    env.pop("MAKEFLAGS", None)
    p = subprocess.run(["make", "-C", str(tmp_path), "sim"], env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    tab = cost.table(cost.parse(led.read_text()))
    assert tab["sim"]["recipes"] == 1 and dict(tab["sim"]["runs"]) == {"ngspice": 2}
    # the real tool is the first on PATH after scripts/bin; none there: exit 127 with its name
    q = subprocess.run([str(ROOT / "scripts" / "bin" / "ngspice"), "-v"], capture_output=True, text=True,
                       env=dict(os.environ, PATH=f"{ROOT}/scripts/bin:/nonexistent", GTL_LEDGER=""))
    assert q.returncode == 127 and "ngspice: not on PATH" in q.stderr


def test_makefile_wires_the_ledger():
    mk = (ROOT / "Makefile").read_text()
    assert "SHELL      := $(CURDIR)/scripts/recipe.sh" in mk
    assert "export GTL_TARGET = $@" in mk and "export PATH := $(CURDIR)/scripts/bin:$(PATH)" in mk
    assert "gtl.cost --record" in mk
    for t in cost.TOOLS:
        assert (ROOT / "scripts" / "bin" / t).resolve() == (ROOT / "scripts" / "counted").resolve(), t
