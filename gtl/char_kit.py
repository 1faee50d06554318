"""Accuracy proof of the characteriser: run it on the kit's own schematic netlists of
sg13g2_inv_1, sg13g2_inv_4 and sg13g2_dfrbp_1 and compare every table with the kit's Liberty.

    python -m gtl.char_kit [--corner tt25] [--cells ...] [--report FILE] [--no-seq] [--ci] [--record]
--corner: a name of corners.yaml's set liberty (tt25, ss125, ffm40); the record is
char_accuracy/<corner> (char_accuracy/tt25_ci with --ci).

Per table (cell, pin/arc, table kind): median and worst relative error over its points.  Tables
with values near zero (constraints, which cross zero; internal power, which is a small difference)
are compared by absolute error in ps / fJ beside the relative one; the pass criterion is on
the delay and transition tables (|median| <= 10 % each), as issue 4 states, and every other
table is reported.  Exit code 1 when the criterion fails.
"""
from __future__ import annotations

import argparse
import statistics
import sys
import time
from pathlib import Path

from . import char
from . import charspec as S
from .liberty_read import Group
from .check import EXIT_RECORDED

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_dfrbp_1")
LIMIT = 10.0          # % median error allowed on delay / transition tables
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _kit_timing(kc: Group, out: str, related: str, ttype: str):
    pin = kc.group("pin", out)
    if pin is None:
        return None
    for t in pin.all("timing"):
        if t.attr("related_pin") == related and (t.attr("timing_type") or "combinational") == ttype:
            return t
    return None


def _rel(a, b):
    return 100.0 * (a - b) / b if b else float("nan")


def compare(res: dict, corner: str, kitlib=None) -> list[dict]:
    """Rows: cell, table, n, median %, worst %, (abs units).  `kitlib`: another Liberty file to
    compare with (the damaged-copy test), default the kit's."""
    from .liberty_read import parse_file
    lib = parse_file(kitlib) if kitlib else char.kit_lib(corner)
    rows = []
    for name, r in res.items():
        kc = lib.group("cell", name)
        if kc is None:
            raise char.CharError(f"kit Liberty has no cell {name}")
        for a in r["arcs"]:
            kt = _kit_timing(kc, a["out"], a["pin"], a["timing_type"])
            if kt is None:
                continue
            for tab, ours in a["tables"].items():
                kind = tab if tab in TIMING else None
                if kind is None:
                    continue
                kg = kt.group(kind)
                if kg is None:
                    continue
                rows.append(_row(name, f"{a['pin']}->{a['out']} {kind}", ours, kg.table(), "ps", 1e3))
            # internal power of the same arc
            pin = kc.group("pin", a["out"])
            for ip in pin.all("internal_power"):
                if ip.attr("related_pin") != a["pin"] or ip.attr("when"):
                    continue
                for kind in ("rise_power", "fall_power"):
                    kg = ip.group(kind)
                    if kg is None or kind not in a["tables"] or len(kg.table()) != len(a["tables"][kind]):
                        continue
                    rows.append(_row(name, f"{a['pin']}->{a['out']} {kind}", a["tables"][kind], kg.table(),
                                     "fJ", 1e3, timing=False))
        for p, d in r["pin_data"].items():
            kp = kc.group("pin", p)
            for attr in ("rise_capacitance", "fall_capacitance"):
                kv = kp.attr(attr) if kp else None
                if kv is not None:
                    rows.append(_row(name, f"{p} {attr}", [[d[attr]]], [[float(kv)]], "fF", 1e3, timing=False))
        # leakage per state
        kl = {}
        names = {lit.lstrip("!") for st in r["leakage"] for lit in _norm_when(st["when"])}
        for lp in kc.all("leakage_power"):
            w = frozenset(x for x in _norm_when(lp.attr("when")) if x.lstrip("!") in names)
            kl[w] = float(lp.attr("value"))
        ours, theirs = [], []
        for st in r["leakage"]:
            w = _norm_when(st["when"])
            if w in kl:
                ours.append(st["value"])
                theirs.append(kl[w])
        if ours:
            rows.append(_row(name, "leakage per state", [ours], [theirs], "pW", 1.0, timing=False))
        for kind, cons in (r.get("constraints") or {}).items():
            kt = _kit_constraint(kc, cons)
            if kt is None:
                continue
            kg = kt.group(cons["table"])
            if kg is not None:
                rows.append(_row(name, f"{cons['pin']} {cons['timing_type']} {cons['table']}", cons["values"],
                                 kg.table(), "ps", 1e3, timing=False))
    return rows


def _kit_constraint(kc, cons):
    pin = kc.group("pin", cons["pin"])
    if pin is None:
        return None
    for t in pin.all("timing"):
        if t.attr("related_pin") == cons["related"] and t.attr("timing_type") == cons["timing_type"]:
            return t
    return None


def _norm_when(w: str) -> frozenset:
    return frozenset(x.strip().strip("()") for x in (w or "").replace("*", "&").split("&") if x.strip())


def _row(cell, table, ours, kit, unit, scale, timing=True):
    errs, abserr = [], []
    for ro, rk in zip(ours, kit):
        if len(ro) != len(rk):
            raise char.CharError(f"{cell} {table}: table shape differs from the kit's")
        for a, b in zip(ro, rk):
            abserr.append((a - b) * scale)
            if abs(b) > 1e-12:
                errs.append(_rel(a, b))
    med = statistics.median(errs) if errs else float("nan")
    worst = max(errs, key=abs) if errs else float("nan")
    return dict(cell=cell, table=table, n=len(abserr), median=med, worst=worst,
                abs_median=statistics.median(abserr), abs_worst=max(abserr, key=abs), unit=unit,
                timing=timing, ok=(abs(med) <= LIMIT) if timing else None)


def report(rows: list[dict], corner: str, seconds: float, jobs: int) -> str:
    lines = [f"# Characteriser accuracy vs the kit Liberty ({corner})", "",
             "Generated by `python -m gtl.char_kit` (make char-accuracy): our characteriser (gtl/char.py, "
             "gtl/char_seq.py) run on the kit's **schematic** netlists "
             "(`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`) and compared point by point with "
             f"`libs.ref/sg13g2_stdcell/lib/{char.LIB_CORNERS[corner]['kitlib']}`. Error = ours / kit - 1 "
             "(median and worst over the table's points; worst = largest magnitude). Criterion: the median "
             f"of every delay and transition table within {LIMIT:.0f} %. Constraint tables cross zero, so "
             "their absolute error (ps) is the meaningful figure.", "",
             "| cell | table | points | median err | worst err | median abs | worst abs | criterion |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        crit = "" if r["ok"] is None else ("pass" if r["ok"] else "**FAIL**")
        lines.append(f"| {r['cell']} | {r['table']} | {r['n']} | {r['median']:+.1f} % | {r['worst']:+.1f} % | "
                     f"{r['abs_median']:+.3g} {r['unit']} | {r['abs_worst']:+.3g} {r['unit']} | {crit} |")
    lines += ["", f"Run time: {seconds:.0f} s with {jobs} ngspice job(s)."]
    return "\n".join(lines) + "\n"


def arcs_only(ccs, corner: str) -> dict:
    """The CI subset: the characteriser's arc decks only (the tables the criterion judges: delay
    and transition, with the arcs' internal power beside them); no input-pin, leakage or
    constraint decks, which the criterion does not judge and CI's time does not hold."""
    plans = [char.plan_cell(c, corner) for c in ccs]
    for pl in plans:
        pl["jobs"] = [j for j in pl["jobs"] if j["kind"] == "arc"]
    res = char.run_jobs([j for pl in plans for j in pl["jobs"]], f"kit {corner}")
    return {pl["cell"].name: char.reduce_cell(pl, res) for pl in plans}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt25", choices=sorted(char.LIB_CORNERS))
    ap.add_argument("--cells", default=",".join(KIT_CELLS))
    ap.add_argument("--report")
    ap.add_argument("--no-seq", action="store_true")
    ap.add_argument("--ci", action="store_true",
                    help="CI subset: the arcs' delay/transition (judged) and internal power; no pin, "
                    "leakage or constraint decks (at --corner, tt25 by default; records char_accuracy/tt25_ci)")
    ap.add_argument("--record", action="store_true", help="record the verdict (gtl.check.record)")
    a = ap.parse_args(argv)
    t0 = time.time()
    from .jobs import char_jobs
    try:
        ccs = [S.kit_cell(n) for n in a.cells.split(",")]
        with char_jobs() as jobs_used:
            if a.ci:
                res = arcs_only(ccs, a.corner)
            else:
                res = char.characterise(ccs, a.corner, seq=not a.no_seq, label=f"kit {a.corner}")
        char.save(res, char.BUILD / "char_kit")
        rows = compare(res, a.corner)
    except (char.CharError, S.CharSpecError) as e:
        print(f"char_kit: error: {e}", file=sys.stderr)
        if a.record:
            from .check import record
            record("char_accuracy", a.corner + ("_ci" if a.ci else ""), False, str(e)[:300], None, time.time() - t0)
            return EXIT_RECORDED
        return 1
    sec = time.time() - t0
    text = report(rows, a.corner, sec, jobs_used)
    out = Path(a.report) if a.report else char.BUILD / "char_kit" / f"accuracy_{a.corner}{'_ci' if a.ci else ''}.md"
    from .reportfresh import write_if_changed
    write_if_changed(out, text)
    print(text)
    bad = [r for r in rows if r["ok"] is False]
    tim = [r for r in rows if r["timing"]]
    ok = not bad and len(tim) > 0
    if a.record:
        from .check import record
        worst = max(tim, key=lambda r: abs(r["median"])) if tim else None
        summ = (f"{len(tim)} delay/transition tables, worst median {worst['median']:+.1f} % "
                f"({worst['cell']} {worst['table']})" if worst else "no tables compared")
        if bad:
            summ = f"{len(bad)} table(s) over {LIMIT:.0f} %: " + "; ".join(
                f"{r['cell']} {r['table']} {r['median']:+.1f} %" for r in bad[:4])
        record("char_accuracy", a.corner + ("_ci" if a.ci else ""), ok, summ, out, sec)
    return 0 if ok else (EXIT_RECORDED if a.record else 1)


if __name__ == "__main__":
    sys.exit(main())
