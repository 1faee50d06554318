"""The rate search of the routed block: the shortest bit period it closes at, per sign-off corner.

    python -m pnr.rate [--no-record]

For each corner of corners.yaml's set signoff (tt25, ss125), OpenSTA times the routed block
(routed netlist and SPEF, our and the kit's Liberty) with the block's SDC written at each period
of pnr/block.yaml's clock.search (start_ns, start_ns - step_ns, ... : `steps` periods, a count),
longest first, and stops at the first period that fails (signoff.judge_sta: setup and hold slack
>= 0 and every other term of the sign-off STA verdict).  A corner's signed-off period is the
shortest period at which it and every longer period of the list close; its rate is 1 / period.
The record pnr_rate (subject txrow) holds the periods; pnr.signoff sta and pnr.gls sign the block
off at them.

The verdict: fatal (fails, whatever NOT_MET.md says) when a corner closes at no period of the list
(the longest already fails) or at every one (the search never reached the limit: undecided); else
each corner's rate is a figure `rate@<corner>` judged against block.yaml's targets.rate_gbps
(>= target), through gtl.notmet.verdict: a rate below its target passes only as NOT_MET.md's listed
miss (`pnr_rate: `txrow/rate@ss125 >= V``), no lower than the row's value.
Exit 0 pass, 3 recorded failure, 2 bad input (no routed block, missing tool).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from gtl import corners as K
from gtl.check import exit_code, record
from gtl.env import ROOT, EnvError
from gtl.notmet import Figure, NotMetError, listed, verdict

from . import block as B
from . import signoff as S
from . import views as V
from .flow import results_dir

RATE = S.SIGNOFF / "rate"


def search(periods: list[float], closes) -> dict:
    """Walk `periods` (longest first); closes(p) -> (ok, detail).  Stops at the first failure.
    Returns {period: the shortest closing period before the first failure, or None; rows: [(p, ok,
    detail)]; fatal: why there is no decided period, or None}."""
    if list(periods) != sorted(periods, reverse=True) or len(set(periods)) != len(periods):
        raise ValueError(f"search periods must fall strictly: {periods}")
    rows, best = [], None
    for p in periods:
        ok, detail = closes(p)
        rows.append((p, ok, detail))
        if not ok:
            break
        best = p
    fatal = None
    if best is None:
        fatal = f"closes at no period of the search (the longest, {periods[0]} ns, fails: {rows[0][2]})"
    elif rows[-1][1]:
        fatal = (f"closes at every period of the search down to {periods[-1]} ns: the limit was not reached "
                 "(undecided; extend clock.search in pnr/block.yaml)")
    return dict(period=best, rows=rows, fatal=fatal)


def judge(results: dict, targets: dict, table: dict, path) -> tuple[bool, str, dict]:
    """results: {corner: search() result}; targets: {corner: Gb/s}.  (ok, summary, rates)."""
    figures, fatal, rates = [], [], {}
    for c, tgt in targets.items():
        r = results.get(c)
        if r is None:
            fatal.append(f"{c}: not searched")
            continue
        if r["fatal"]:
            fatal.append(f"{c}: {r['fatal']}")
            continue
        g = round(1.0 / r["period"], 4)
        rates[c] = g
        figures.append(Figure(f"rate@{c}", g, g >= tgt,
                              f"{g:.3f} Gb/s ({r['period']} ns) at {c}, target >= {tgt} Gb/s"))
    ok, said, _ = verdict(B.load().top, figures, fatal, table, path)
    shown = [f"rate@{f.item.split('@')[1]} {f.value:.3f} Gb/s" for f in figures if f.ok]
    return ok, "; ".join(x for x in (", ".join(shown), said) if x), rates


def closes_at(corner: str, period: float, man: dict, st: set, work: Path) -> tuple[bool, str]:
    """Sign-off STA of the routed block at one period (no SDF): (ok, detail)."""
    R = results_dir()
    b = B.load()
    d0 = [m["D0"] for m in B.sermux_pins(b, st)]
    sdc = S.period_sdc(b, st, period, work / f"{b.top}_{period}.sdc")
    r = S.run_sta(corner, S.corner_libs(man, corner), R / "6_final.v", sdc, R / "6_final.spef",
                  work / f"{period}", None, d0)
    detail = f"setup {r['setup']:+.3f} ns, hold {r['hold']:+.3f} ns" + ("" if r["ok"] else "; " + "; ".join(r["problems"]))
    return r["ok"], detail


def main(argv=None):
    V.private_tmp("rate")
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--no-record", action="store_true")
    ap.add_argument("--not-met", default=None, help="the list of figures not met (default: NOT_MET.md)")
    a = ap.parse_args(argv)
    t0 = time.time()
    b = B.load()
    why = S.flow_failed()
    if why:
        if not a.no_record:
            record("pnr_rate", b.top, False, why, V.PNR / "flow.log", 0.0)
        return exit_code(False)
    path = Path(a.not_met or ROOT / "NOT_MET.md")
    try:
        table = listed(path, "pnr_rate")
        man = S.manifest()
        st = set(man["standin_roles"])
        periods = b.periods()
        targets = {c: float(b.spec["targets"]["rate_gbps"][c]) for c in K.corner_set("signoff")}
        results = {}
        for c in K.corner_set("signoff"):
            work = RATE / c
            work.mkdir(parents=True, exist_ok=True)

            def one(p, c=c, work=work):
                ok, detail = closes_at(c, p, man, st, work)
                print(f"[pnr rate] {c} {p:.3f} ns: {'closes' if ok else 'FAILS'} ({detail[:120]})", flush=True)
                return ok, detail
            results[c] = search(periods, one)
    except (EnvError, B.BlockError, NotMetError, KeyError, ValueError) as e:
        print(f"pnr rate: error: {e}", file=sys.stderr)
        return 2
    ok, summary, rates = judge(results, targets, table, path)
    per = {c: (None if r["fatal"] else r["period"]) for c, r in results.items()}
    head = "; ".join(f"{c} {per[c]} ns = {rates[c]:.3f} Gb/s" if per[c] and c in rates else f"{c} none"
                     for c in results)
    steps = sum(len(r["rows"]) for r in results.values())
    text = f"signed-off periods: {head} ({steps} STA runs, step {b.search['step_ns']} ns)" + (f"; {summary}" if summary else "")
    print(("[pnr rate] " if ok else "[pnr rate] FAIL ") + text, flush=True)
    if not a.no_record:
        record("pnr_rate", b.top, ok, text[:700], RATE, time.time() - t0, periods=per, rates=rates, targets=targets,
               rows={c: [[p, o, d[:200]] for p, o, d in r["rows"]] for c, r in results.items()})
    return exit_code(ok)


if __name__ == "__main__":
    sys.exit(main())
