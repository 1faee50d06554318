"""What each check of a make run cost, and the budget that holds it (CI's cost table).

    python -m gtl.cost [--ledger FILE] [--budget FILE] [--record]

The ledger (build/cost/make-<pid>.tsv, one per make run: the Makefile names it in GTL_LEDGER) has a
line per recipe line make ran (scripts/recipe.sh, make's SHELL) and one per tool run
(scripts/counted, linked as scripts/bin/<tool>, first on make's PATH):
    recipe <target> - <wall s> <user s> <sys s> <exit code>
    run <target> <tool> <wall s> <user s> <sys s> <exit code>
A target is grouped into its check (build/results/<check>/<subject>.json -> <check>; the damaged
LVS schematics -> lvs_faults; build/.stamps/<name> -> <name>; build/reports/<name> -> <name>; other
build/<dir>/... -> <dir>; a phony goal -> its name).  The table gives, per check, the recipes run,
the tool runs (ngspice runs are the simulations), the CPU seconds of the recipes (every process
they waited for) and the sum of their wall seconds.

ORFS's Makefile runs OpenROAD, OpenSTA and Yosys by the paths of its own install, not through PATH:
those runs are in their recipe's CPU-s, not in the tool columns (the flow's KLayout runs are).

The budget (.ci/budget.yaml) holds each check to a number of runs per tool, counted, not timed:
a check that runs more of a tool than its budget, a check that has no budget, or a tool a budget
does not name fails, until the budget is raised in the same commit with the reason (`why`).  A
check that ran fewer (its results cached from an earlier run) passes.  A ledger that is missing,
empty or has a line that does not parse fails: exit 2 (nothing judged) or, with --record, a
failed `budget` record.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import yaml

from .env import BUILD, ROOT

BUDGET = ROOT / ".ci" / "budget.yaml"
TOOLS = ("ngspice", "klayout", "magic", "openroad", "sta", "yosys", "iverilog", "vvp", "netgen")
# lines GNU time writes before its own when the command did not exit 0 (the exit code is also in
# the line that follows)
_TIME_NOTE = re.compile(r"^(Command exited with non-zero status \d+|Command terminated by signal \d+)$")
_LINE = re.compile(r"^(recipe|run) (\S+) (\S+) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (-?\d+)$")


class CostError(ValueError):
    pass


def group(target: str) -> str:
    """The check a make target belongs to."""
    t = target.strip()
    if t.startswith("build/results/damage/lvs_"):
        return "lvs_faults"
    m = re.match(r"build/results/([^/]+)/[^/]+$", t)
    if m:
        return m.group(1)
    m = re.match(r"build/\.stamps/([^/]+)$", t)
    if m:
        return m.group(1)
    m = re.match(r"build/reports/([^/]+)$", t)
    if m:
        return m.group(1)
    if re.match(r"build/[^/]+\.mk$", t):
        return "rules"
    m = re.match(r"build/([^/]+)/", t)
    if m:
        return m.group(1)
    return t


def parse(text: str, where: str = "ledger") -> list[dict]:
    rows = []
    for n, ln in enumerate(text.splitlines(), 1):
        if not ln.strip() or _TIME_NOTE.match(ln.strip()):
            continue
        m = _LINE.match(ln.strip())
        if not m:
            raise CostError(f"{where}:{n}: not a ledger line: {ln[:120]!r}")
        kind, target, tool, wall, user, sys_, rc = m.groups()
        if kind == "run" and tool not in TOOLS:
            raise CostError(f"{where}:{n}: unknown tool {tool!r} (known: {', '.join(TOOLS)})")
        if kind == "recipe" and tool != "-":
            raise CostError(f"{where}:{n}: a recipe line names a tool ({tool!r})")
        rows.append(dict(kind=kind, target=target, check=group(target), tool=tool, wall=float(wall),
                         cpu=float(user) + float(sys_), rc=int(rc)))
    if not rows:
        raise CostError(f"{where}: empty (no recipe ran with the ledger set)")
    return rows


def table(rows: list[dict]) -> dict:
    """{check: {'recipes': n, 'runs': {tool: n}, 'cpu': s, 'wall': s, 'tool_cpu': {tool: s}}}"""
    out = defaultdict(lambda: dict(recipes=0, runs=defaultdict(int), cpu=0.0, wall=0.0, tool_cpu=defaultdict(float)))
    for r in rows:
        g = out[r["check"]]
        if r["kind"] == "recipe":
            g["recipes"] += 1
            g["cpu"] += r["cpu"]
            g["wall"] += r["wall"]
        else:
            g["runs"][r["tool"]] += 1
            g["tool_cpu"][r["tool"]] += r["cpu"]
    return dict(out)


def load_budget(path: Path = BUDGET) -> dict:
    if not path.is_file():
        raise CostError(f"{path}: no budget file")
    try:
        d = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise CostError(f"{path}: malformed YAML: {e}") from None
    if not isinstance(d, dict) or not isinstance(d.get("checks"), dict) or not d["checks"]:
        raise CostError(f"{path}: needs a 'checks' mapping")
    out = {}
    for check, b in d["checks"].items():
        if not isinstance(b, dict) or not str(b.get("why", "")).strip():
            raise CostError(f"{path}: {check}: a budget needs 'why' (the reason for its numbers)")
        runs = b.get("runs") or {}
        if not isinstance(runs, dict):
            raise CostError(f"{path}: {check}: 'runs' must map tools to counts")
        for t, n in runs.items():
            if t not in TOOLS:
                raise CostError(f"{path}: {check}: unknown tool {t!r} (known: {', '.join(TOOLS)})")
            if not isinstance(n, int) or isinstance(n, bool) or n < 0:
                raise CostError(f"{path}: {check}: {t}: a count of runs, not {n!r}")
        out[str(check)] = dict(runs={t: int(n) for t, n in runs.items()}, why=str(b["why"]).strip())
    return out


def judge(tab: dict, budget: dict) -> list[str]:
    """Every way the run exceeds its budget (empty: within)."""
    bad = []
    for check in sorted(tab):
        if check not in budget:
            bad.append(f"{check}: no budget in .ci/budget.yaml (ran {fmt_runs(tab[check]['runs']) or 'no tool'})")
            continue
        have, allow = tab[check]["runs"], budget[check]["runs"]
        for tool in sorted(have):
            if have[tool] > allow.get(tool, 0):
                bad.append(f"{check}: {have[tool]} {tool} runs, budget {allow.get(tool, 0)}")
    return bad


def fmt_runs(runs: dict) -> str:
    return ", ".join(f"{t} {runs[t]}" for t in TOOLS if runs.get(t))


def render(tab: dict, budget: dict | None = None) -> str:
    cols = [t for t in TOOLS if any(g["runs"].get(t) for g in tab.values())]
    L = ["## Cost per check (this make run; ngspice runs are the simulations)", "",
         "| check | recipes | " + " | ".join(cols) + " | CPU-s | wall-s (sum) | budget |",
         "|---|---|" + "---|" * len(cols) + "---|---|---|"]
    tot = dict(recipes=0, cpu=0.0, wall=0.0, runs=defaultdict(int))
    for check in sorted(tab, key=lambda c: -tab[c]["cpu"]):
        g = tab[check]
        b = (budget or {}).get(check)
        over = b is not None and any(n > b["runs"].get(t, 0) for t, n in g["runs"].items())
        bud = "none" if b is None else (fmt_runs(b["runs"]) or "no tool") + (" **OVER**" if over else "")
        L.append(f"| {check} | {g['recipes']} | " + " | ".join(str(g['runs'].get(t, 0)) for t in cols)
                 + f" | {g['cpu']:.0f} | {g['wall']:.0f} | {bud} |")
        tot["recipes"] += g["recipes"]
        tot["cpu"] += g["cpu"]
        tot["wall"] += g["wall"]
        for t, n in g["runs"].items():
            tot["runs"][t] += n
    L.append(f"| **total** | {tot['recipes']} | " + " | ".join(str(tot['runs'].get(t, 0)) for t in cols)
             + f" | {tot['cpu']:.0f} | {tot['wall']:.0f} | |")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ledger", default=os.environ.get("GTL_LEDGER"))
    ap.add_argument("--budget", default=str(BUDGET))
    ap.add_argument("--record", action="store_true", help="record check 'budget', subject 'make_test'")
    ap.add_argument("--table-only", action="store_true", help="print the table, judge nothing (make)")
    a = ap.parse_args(argv)
    try:
        if not a.ledger:
            raise CostError("no ledger: GTL_LEDGER is not set (the Makefile sets it) and no --ledger given")
        path = Path(a.ledger)
        if not path.is_file():
            raise CostError(f"{path}: ledger missing")
        tab = table(parse(path.read_text(), str(path)))
        budget = None if a.table_only else load_budget(Path(a.budget))
    except CostError as e:
        print(f"cost: error: {e}", file=sys.stderr)
        if a.record:
            from .check import EXIT_RECORDED, record
            record("budget", "make_test", False, f"cost ledger or budget unreadable: {e}")
            return EXIT_RECORDED
        return 2
    print(render(tab, budget))
    if a.table_only:
        return 0
    bad = judge(tab, budget)
    runs = defaultdict(int)
    for g in tab.values():
        for t, n in g["runs"].items():
            runs[t] += n
    summary = (f"{len(tab)} checks within .ci/budget.yaml ({fmt_runs(runs)})" if not bad
               else f"{len(bad)} over budget: " + "; ".join(bad))
    print(("cost: " if not bad else "cost: FAIL: ") + summary)
    if a.record:
        from .check import exit_code, record
        record("budget", "make_test", not bad, summary, str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else None)
        return exit_code(not bad)
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
