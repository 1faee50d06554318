"""Kit DRC: run the kit's run_drc.py (--no_density, full rule set) and read its report database.

KLayout's thread count is set explicitly (--density_thr, which the kit passes to KLayout's
`threads` even with --no_density): gtl.env.klayout_threads(), 1 by default, never "all cores".

A run is read only when the kit's own answers agree with each other (check_run()), else DrcError:
  * the exit code: run_drc.py exits 0 when its report holds no item and 1 when it found violations
    (it logs "Violations were detected"); an exit of 1 without that line (the script failed), with an
    empty report, any other code, or 0 with items in the report is an error;
  * the error count: the maximal rule deck logs "Number of DRC errors for maximum rule set: N" once,
    and "Rule <name>: <n> error(s)" for each of its rules.  Both must be in the log, N must equal the
    report's items in the maximal deck's rules, and each rule's logged n its items.  (The main deck,
    run before it into the same merged report, logs no counts: its items -- M1.b is one of its rules
    -- are in the report only, and the maximal count does not include them.)

Usage:  python -m gtl.drc <gds> <topcell> <run_dir>
Exit code 0 when clean, 1 with violations (each rule, count and first location printed).
"""
from __future__ import annotations

import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .env import kit_path, kit_python, klayout_threads

COUNT_LINE = "Number of DRC errors for maximum rule set:"
VIOLATIONS_LINE = "Violations were detected"          # run_drc.py's own words when it exits 1 for them


class DrcError(RuntimeError):
    """The kit DRC run cannot be read: its exit code, log and report disagree, or one is missing."""


def read_lyrdb(path: Path) -> list[tuple[str, str]]:
    """Return [(rule, first geometry)] for every item in a KLayout .lyrdb file."""
    root = ET.parse(path).getroot()
    out = []
    for it in root.iter("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        val = it.find("values/value")
        out.append((cat, (val.text or "").strip() if val is not None else ""))
    return out


def threads_as_asked(text: str, what: str, log) -> None:
    """The KLayout log `text` must report the thread count asked for (gtl.env.klayout_threads())
    and no other: raises RuntimeError naming `what` and the log otherwise."""
    want = klayout_threads()
    used = {int(n) for n in re.findall(r"(?i)klayout will use (\d+) thread", text)}
    if used != {want}:
        raise RuntimeError(f"{what}: KLayout thread count {sorted(used) or 'not logged'}, asked for {want}; "
                           f"see {log}")


def logged_counts(text: str) -> tuple[int | None, Counter, int]:
    """(the maximal deck's total, {rule: n} of its per-rule lines, how many total lines) from a log."""
    totals = re.findall(rf"^{re.escape(COUNT_LINE)}\s*(\d+)\s*$", text, re.M)
    per_rule = Counter()
    for rule, n in re.findall(r"^Rule (\S+): (\d+) error\(s\)\s*$", text, re.M):
        per_rule[rule] += int(n)              # a rule the deck outputs twice (Gat.c) is logged twice
    return (int(totals[-1]) if totals else None), per_rule, len(totals)


def check_run(rc: int, text: str, items: list[tuple[str, str]], what: str, log) -> dict:
    """The kit DRC run's exit code, log and report items must agree (module docstring); returns
    {"log_count": N, "maximal": {rule: n}} or raises DrcError naming what disagrees and the log."""
    n = len(items)
    if rc not in (0, 1):
        raise DrcError(f"{what}: run_drc.py exited {rc}; see {log}")
    if rc == 0 and n:
        raise DrcError(f"{what}: run_drc.py exited 0 but its report holds {n} item(s); see {log}")
    if rc == 1 and not n:
        raise DrcError(f"{what}: run_drc.py exited 1 with an empty report (the script failed); see {log}")
    if rc == 1 and VIOLATIONS_LINE not in text:
        raise DrcError(f"{what}: run_drc.py exited 1 without logging '{VIOLATIONS_LINE}' (the script failed); "
                       f"see {log}")
    total, per_rule, lines = logged_counts(text)
    if total is None:
        raise DrcError(f"{what}: no '{COUNT_LINE}' line in the log (the maximal deck did not finish); see {log}")
    if lines > 1:
        raise DrcError(f"{what}: '{COUNT_LINE}' logged {lines} times; see {log}")
    if not per_rule:
        raise DrcError(f"{what}: no per-rule counts ('Rule <name>: <n> error(s)') in the log; see {log}")
    in_report = Counter(r for r, _ in items)
    maximal = sum(in_report[r] for r in per_rule)
    if total != sum(per_rule.values()):
        raise DrcError(f"{what}: the log's total {total} is not the sum of its per-rule counts "
                       f"({sum(per_rule.values())}); see {log}")
    if total != maximal:
        raise DrcError(f"{what}: the log counts {total} error(s) in the maximal rule set, the report holds "
                       f"{maximal} item(s) of its rules; see {log}")
    off = {r: (k, in_report[r]) for r, k in per_rule.items() if k != in_report[r]}
    if off:
        raise DrcError(f"{what}: per-rule counts differ, log vs report: {dict(sorted(off.items())[:4])}; see {log}")
    return {"log_count": total, "maximal": {r: k for r, k in per_rule.items() if k}}


def run_drc(gds: Path, top: str, run_dir: Path, log: Path | None = None) -> dict:
    """Run the kit DRC.  Returns {"errors": n, "rules": Counter, "where": {rule: geom}, "report": path,
    "log": path, "rc": exit code, "log_count": the maximal deck's logged count}; DrcError when the
    run cannot be read (check_run())."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"DRC: layout {gds} missing")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    script = kit_path("libs.tech/klayout/tech/drc/run_drc.py")
    cmd = [kit_python(), str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density", "--mp=1", f"--density_thr={klayout_threads()}"]   # sets KLayout's threads
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    log = log or run_dir / "drc.log"
    log.write_text(text)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise DrcError(f"DRC on {top}: no report written (rc={p.returncode}); see {log}")
    if len(reports) > 1:
        raise DrcError(f"DRC on {top}: {len(reports)} reports written ({[r.name for r in reports]}); see {log}")
    threads_as_asked(text, f"DRC on {top}", log)
    try:
        items = read_lyrdb(reports[0])
    except ET.ParseError as e:
        raise DrcError(f"DRC on {top}: {reports[0].name} unreadable: {e}; see {log}") from None
    c = check_run(p.returncode, text, items, f"DRC on {top}", log)
    rules = Counter(r for r, _ in items)
    where = {}
    for r, g in items:
        where.setdefault(r, g)
    return {"errors": len(items), "rules": rules, "where": where, "report": reports[0], "log": log,
            "rc": p.returncode, "log_count": c["log_count"]}


def main(argv=None):
    argv = argv or sys.argv[1:]
    if len(argv) != 3:
        print(__doc__)
        return 2
    r = run_drc(Path(argv[0]), argv[1], Path(argv[2]))
    if r["errors"] == 0:
        print(f"DRC {argv[1]}: clean (report {r['report']})")
        return 0
    print(f"DRC {argv[1]}: {r['errors']} violation(s); report {r['report']}")
    for rule, k in sorted(r["rules"].items()):
        print(f"  {rule:14s} x{k}  first at {r['where'][rule]}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
