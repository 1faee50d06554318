"""The independent Liberty check: our Liberty files against a bench that shares no code with the
characteriser (gtl/char.py, char_seq.py, charspec.py are not imported by this package).

    python -m gtl.libbench run   [--cells ..] [--corners .. | --set NAME] [--jobs N]   simulate (cached)
    python -m gtl.libbench check [--corners .. | --set NAME] [--lib-dir DIR] [--record] [--report FILE] [--not-met FILE]

`run` writes build/libbench/<corner>/<cell>.json (corners.yaml set libbench: tt25, ss125, what CI
runs in its 60-minute budget; --set libbench_all adds ffm40, for the committed report).  `check`
compares every entry of lib/gtl_stdcell_<corner>.lib with them (gtl/libbench/compare.py, the
tolerances in gtl/libbench/tolerances.yaml), prints every finding that fails and the worst ratio
(Liberty / bench) per cell, entry type and corner, and writes the report.  A failing entry is
named by its cell and item <pin>[<-<related pin>]/<entry>/<table>@<corner> (compare.Finding.item),
its value (Liberty - bench) / the allowed difference (past +-1 fails; positive: the Liberty larger).
The figures the Liberty does not meet yet are rows of NOT_MET.md naming each as
`lib_bench: `<cell>/<item> in LO..HI``: with --record, a cell passes when every failing entry is a
listed item with its value in the row's range; a failing entry of another item, a value outside the
range, or a listed item that no longer fails (met now) fails the cell (gtl/notmet.py verdict).  A
row for a corner this run does not compare is judged by the run that compares it.
Exit codes: 0 passed, 3 a recorded failure, 2 bad input (a missing bench result, Liberty, list).
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from pathlib import Path

from .. import cells as C
from .. import corners as K
from ..check import exit_code, record, repo_relative
from ..env import BUILD, ROOT
from . import bench as B
from . import compare
from . import logic as L
from . import sim

ENTRIES = ("delay", "transition", "sense", "power", "leakage", "capacitance", "setup", "hold", "recovery",
           "removal", "min_pulse_width")


def not_met_items(path: Path) -> dict:
    """{(cell, item): Listed} of every lib_bench figure NOT_MET.md names (gtl/notmet.py listed)."""
    from ..notmet import listed
    return listed(path, "lib_bench")


def load_bench(cell: str, corner: str) -> dict:
    import json
    f = B.OUT / corner / f"{cell}.json"
    if not f.is_file():
        raise sim.BenchError(f"{cell} {corner}: no bench result {repo_relative(str(f))} (run `python -m gtl.libbench run`)")
    return json.loads(f.read_text())


def evaluate(lib_dir: Path, cells: list[str], corners: list[str]) -> dict:
    """{(cell, corner): [Finding]}"""
    tol = compare.tolerances()
    out = {}
    for corner in corners:
        lib = Path(lib_dir) / B.lib_path(corner).name
        if not lib.is_file():
            raise sim.BenchError(f"no Liberty {lib}")
        for cell in cells:
            out[(cell, corner)] = compare.check(lib, load_bench(cell, corner), L.CellLogic.of(C.get(cell)), tol)
    return out


def worst(findings) -> dict:
    """{entry: the Finding whose ratio is furthest from 1} (either way; a Liberty 0 or a negative
    Liberty value is the furthest)."""
    w = {}
    for f in findings:
        if math.isnan(f.ratio):
            continue
        d = abs(math.log(abs(f.ratio))) if f.ratio > 0 else float("inf")
        if f.entry not in w or d > w[f.entry][0]:
            w[f.entry] = (d, f)
    return {k: v[1] for k, v in w.items()}


SCALE = {"setup": 1e3, "hold": 1e3, "recovery": 1e3, "removal": 1e3, "min_pulse_width": 1e3,
         "capacitance": 1e3}        # the findings' units (ps, fF) against the tolerances' (ns, pF)


def significant(f, tol) -> bool:
    """An entry whose bench value is over 3 x its absolute tolerance (a ratio of two values near
    zero, e.g. a -0.01 fJ passive edge against -0.06 fJ, says nothing)."""
    ab = tol.get(f.entry, {}).get("abs", 0.0) * SCALE.get(f.entry, 1.0)
    return abs(f.bench) > 3 * ab


def spread(fs, tol=None) -> str:
    """The range of bench / Liberty over the findings ('no group' where the Liberty charges 0)."""
    tol = tol or compare.tolerances()
    r = [1 / f.ratio for f in fs if not math.isnan(f.ratio) and f.ratio != 0 and significant(f, tol)]
    nog = any(f.ratio == 0 for f in fs)
    if not r:
        return "no group" if nog else "-"
    lo, hi = min(r), max(r)
    txt = f"{lo:.2f}" if f"{lo:.2f}" == f"{hi:.2f}" else f"{lo:.2f}..{hi:.2f}"
    return txt + (", no group" if nog else "")


def report(res: dict, cells, corners, cost: dict) -> str:
    lines = ["# The independent Liberty check", "",
             "Our Liberty (lib/gtl_stdcell_*.lib) entry by entry against gtl/libbench, a bench that shares no",
             "code with the characteriser, on the extracted netlists (`python -m gtl.libbench check`;",
             "tolerances and their reasons in gtl/libbench/tolerances.yaml).  Per cell and entry type the",
             "range of bench / Liberty over every entry compared (**bold** where an entry of that type",
             "fails; 'no group': an event the Liberty charges nothing; entries whose bench value is under 3 x",
             "the absolute tolerance, e.g. a passive edge of -0.06 fJ, are left out), and the entries compared /",
             "failing.  Delay, transition, power: at 4 grid points and 2 off it (0.05 ns / 15 fF, 0.45 ns /",
             "85 fF, allowed the bench's own interpolation error there); constraints at the first grid",
             "point and 0.25 / 0.08 ns; pulse widths at the first two slews.", ""]
    for corner in corners:
        lines += [f"## {corner} ({K.corner(corner).label})", "",
                  "| cell | " + " | ".join(ENTRIES) + " | compared | failing |",
                  "|---|" + "---|" * (len(ENTRIES) + 2)]
        for cell in cells:
            fs = res[(cell, corner)]
            w = worst(fs)
            row = []
            for e in ENTRIES:
                n_e = [f for f in fs if f.entry == e]
                if e == "sense":
                    row.append("ok" if n_e and all(f.ok for f in n_e) else ("-" if not n_e else "**wrong**"))
                elif e in w:
                    bad = any(not f.ok for f in n_e)
                    r = spread(n_e)
                    row.append(f"{'**' if bad else ''}{r}{'**' if bad else ''}")
                else:
                    row.append("**missing**" if any(not f.ok for f in n_e) else "-")
            lines.append(f"| {cell} | " + " | ".join(row) + f" | {len(fs)} | {sum(not f.ok for f in fs)} |")
        lines.append("")
    lines += ["## Failing entries", "",
              "Every failing entry, worst first within its key (the keys NOT_MET.md names).", ""]
    by = {}
    for (cell, corner), fs in res.items():
        for f in fs:
            if not f.ok:
                by.setdefault(f.key, []).append(f)
    for key in sorted(by):
        fs = by[key]
        lines.append(f"- `{key}`: {len(fs)} failing")
        fs = sorted(fs, key=lambda f: -(abs(math.log(abs(f.ratio))) if f.ratio == f.ratio and f.ratio > 0 else 99))
        for f in fs[:4]:
            lines.append(f"  - {f.line()}")
    lines += ["", "## Cost", ""]
    for k, v in cost.items():
        lines.append(f"- {k}: {v}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--cells", nargs="*")
    r.add_argument("--corners", nargs="*")
    r.add_argument("--set", default="libbench", help="corners.yaml set of corners (without --corners)")
    r.add_argument("--jobs", type=int, default=None, help="most runs at once (default NPROC, within make's slots)")
    c = sub.add_parser("check")
    c.add_argument("--cells", nargs="*")
    c.add_argument("--corners", nargs="*")
    c.add_argument("--set", default="libbench", help="corners.yaml set of corners (without --corners)")
    c.add_argument("--lib-dir", default=str(ROOT / "lib"))
    c.add_argument("--record", action="store_true")
    c.add_argument("--report", default=str(BUILD / "reports" / "lib_bench.md"))
    c.add_argument("--not-met", default=str(ROOT / "NOT_MET.md"))
    a = ap.parse_args(argv)
    try:
        cells = a.cells or sorted(C.all_cells())
        for x in cells:
            C.get(x)
        corners = a.corners or K.corner_set(a.set)
        for x in corners:
            K.corner(x)
    except Exception as e:  # noqa: BLE001 - unknown cell / corner: bad input
        print(f"gtl.libbench: {e}", file=sys.stderr)
        return 2
    if a.cmd == "run":
        from ..jobs import workers
        a.jobs = a.jobs or workers()
        t0 = time.time()
        cpu = 0.0
        for corner in corners:
            for cell in cells:
                o = B.run(cell, corner, a.jobs)
                cpu += o["cpu"]
                print(f"[libbench] {cell} {corner}: {o['runs']} runs ({o['cached']} from the cache), {o['cpu']:.0f} "
                      f"CPU-s, {o['wall']:.0f} s ({a.jobs} jobs)", flush=True)
        print(f"[libbench] {len(cells)} cells x {len(corners)} corners: {cpu:.0f} CPU-s in {time.time() - t0:.0f} s "
              f"({a.jobs} jobs)")
        return 0
    t0 = time.time()
    try:
        res = evaluate(Path(a.lib_dir), cells, corners)
        known = not_met_items(Path(a.not_met))
    except Exception as e:  # noqa: BLE001 - missing inputs: bad input, nothing recorded
        print(f"gtl.libbench: {e}", file=sys.stderr)
        return 2
    cost = {}
    for corner in corners:
        tot = 0.0
        for cell in cells:
            b = load_bench(cell, corner)
            tot += b["cpu"]
            cost[f"{cell} {corner}"] = (f"{b['runs']} ngspice runs, {b['cpu']:.0f} CPU-s (one thread each; this run "
                                        f"{b['wall']:.0f} s with {b['jobs']} jobs on {b.get('cores', '?')} cores, "
                                        f"{b.get('cached', 0)} runs from the cache)")
        cost[f"all cells {corner}"] = f"{tot:.0f} CPU-s"
    text = report(res, cells, corners, cost)
    rp = Path(a.report)
    from ..reportfresh import write_if_changed
    write_if_changed(rp, text)
    from ..notmet import Figure, verdict
    stale = sorted(f"{c}/{i}" for c, i in known if c not in C.all_cells() or "@" not in i
                   or i.rsplit("@", 1)[1] not in K.corner_set("liberty"))
    if stale:
        print(f"gtl.libbench: NOT_MET.md names figures of no cell, or at no corner of the Liberty: {stale}",
              file=sys.stderr)
        return 2
    # a listed figure at a corner this run does not compare is the other run's to judge
    table = {k: v for k, v in known.items() if k[1].rsplit("@", 1)[1] in corners}
    ok_all = True
    for cell in cells:
        fs = [f for corner in corners for f in res[(cell, corner)]]
        figs = [Figure(f.item, f.excess, f.ok, f"{f.line()} [{f.excess:+.3f} x allowed]") for f in fs]
        ok, why, lines = verdict(cell, figs, [] if fs else ["NOTHING compared"], table, a.not_met)
        failing = sorted({f.item for f in fs if not f.ok})
        for ln in lines:
            if "listed miss" not in ln:
                print(f"  [lib_bench] {cell} {ln}")
        parts = [f"{len(fs)} entries at {'/'.join(corners)}", f"{len(failing)} item(s) failing"]
        if why:
            parts.append(why)
        summ = "; ".join(parts)
        ok_all &= ok
        if a.record:
            record("lib_bench", cell, ok, summ[:1500], rp if not ok else None, time.time() - t0)
        else:
            print(f"[lib_bench] {cell:18s} {'PASS' if ok else 'FAIL'}  {summ[:1500]}")
    print(f"[lib_bench] report {repo_relative(str(rp))}")
    return exit_code(ok_all) if a.record else (0 if ok_all else 1)


if __name__ == "__main__":
    sys.exit(main())
