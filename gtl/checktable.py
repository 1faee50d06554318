"""The final table of `make test`: every check's verdict, gathered from build/results/**.json.

    python -m gtl.checktable [--only CHECK,...]
Per-cell checks are shown as a cell x check grid; other checks (damaged copies, library-wide
checks, blocks) as a list.  Exit code 1 when any recorded check failed, with the failures
listed (cell, check, reason, report).
"""
from __future__ import annotations

import argparse
import json
import sys
from collections import defaultdict

from .env import BUILD

RESULTS = BUILD / "results"
CELL_ORDER = ("gds", "drc", "lvs", "pex", "sim_tt", "sim_ss", "abut", "xor", "lef", "lib", "arc")


def load():
    recs = []
    for f in sorted(RESULTS.glob("*/*.json")):
        try:
            recs.append(json.loads(f.read_text()))
        except (ValueError, OSError) as e:
            recs.append(dict(check=f.parent.name, cell=f.stem, ok=False, summary=f"unreadable record: {e}",
                             report=str(f), seconds=0))
    return recs


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--only")
    a = ap.parse_args(argv)
    recs = load()
    if a.only:
        keep = set(a.only.split(","))
        recs = [r for r in recs if r["check"] in keep]
    if not recs:
        print("checktable: no results recorded (build/results is empty)")
        return 1
    grid = defaultdict(dict)
    other = []
    for r in recs:
        if r["cell"].startswith("gtl_") and r["check"] in CELL_ORDER:
            grid[r["cell"]][r["check"]] = r
        else:
            other.append(r)
    cols = [c for c in CELL_ORDER if any(c in g for g in grid.values())]
    if grid:
        print("\n## Per-cell checks\n")
        print("| cell | " + " | ".join(cols) + " |")
        print("|---" * (len(cols) + 1) + "|")
        for cell in sorted(grid):
            row = []
            for c in cols:
                r = grid[cell].get(c)
                row.append("-" if r is None else ("pass" if r["ok"] else "**FAIL**"))
            print(f"| {cell} | " + " | ".join(row) + " |")
    if other:
        print("\n## Library, block and damaged-copy checks\n")
        print("| check | subject | result | detail |")
        print("|---|---|---|---|")
        for r in sorted(other, key=lambda r: (r["check"], r["cell"])):
            print(f"| {r['check']} | {r['cell']} | {'pass' if r['ok'] else '**FAIL**'} | {r['summary'][:150]} |")
    stage = defaultdict(float)
    for r in recs:
        stage[r["check"]] += r.get("seconds", 0) or 0
    print("\n## CPU-serial time per stage (sum over jobs, s)\n")
    print(" ".join(f"{k}={v:.0f}" for k, v in sorted(stage.items())))
    bad = [r for r in recs if not r["ok"]]
    print(f"\n{len(recs) - len(bad)} of {len(recs)} checks pass.")
    if bad:
        print("\nFAILURES:")
        for r in bad:
            print(f"  {r['cell']} / {r['check']}: {r['summary']}" + (f"  [report {r['report']}]" if r.get("report") else ""))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
