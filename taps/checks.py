"""The tap checks (issue 7): V_CE and swing, per tap, per corner.

check(case) runs the edge bench once and judges:
  vce    max over the whole transient of v(c) - v(e) of both npn13G2 (ngspice .meas) < vce_limit
         (supply.yaml, 1.6 V); the margin to BVCEO's minimum (1.4 V) is reported, not judged.
         (C3MOS has no HBT: the same .meas is the NMOS pair's max VDS, reported only.)
  swing  (a) differential peak-to-peak within +-SPEC_TOL of 2 * swing_se (design.yaml): the stated
             swing over PVT (rppd +-10 %, tail current, TC);
         (b) each single-ended swing within +-CONSIST_TOL of R_L * I_tail, with R_L read at this
             corner and temperature by the bench's own rppd probe and I_tail measured in the tail:
             the swing really is the load times the steered current (a cut or wrong load fails);
         (c) the two single-ended swings agree within SYM_TOL.
A failure names the circuit, the check, the corner and the kept log folder.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import asdict
from pathlib import Path

from taps import bench
from taps.bench import Case, Corner

SPEC_TOL = 0.20
CONSIST_TOL = 0.10
SYM_TOL = 0.10


def slug(case: Case) -> str:
    return re.sub(r"[^A-Za-z0-9.+-]+", "_", case.name).strip("_")


def judge(case: Case, m: dict) -> dict:
    s = bench.supply()
    d = bench.design()
    nominal = 2 * d["swing_se"]
    res = {}
    vce = m["vce_max"]
    if case.kind == "bcml":
        res["vce"] = dict(ok=bool(vce < s["vce_limit"]), value=vce, limit=s["vce_limit"],
                          margin=s["vce_limit"] - vce, margin_bvceo=s["bvceo_min"] - vce)
    else:
        res["vce"] = dict(ok=True, value=vce, limit=None, margin=None, margin_bvceo=None,
                          note="no HBT: max VDS of the NMOS pair, reported")
    # swing
    ic = m["itail"]                                   # emitter/source current of the ON device
    expect = m["r_load"] * ic
    dev_spec = m["swing"] / nominal - 1
    dev_p = m["swing_p"] / expect - 1
    dev_n = m["swing_n"] / expect - 1
    sym = abs(m["swing_p"] - m["swing_n"]) / max(1e-9, 0.5 * (m["swing_p"] + m["swing_n"]))
    fails = []
    if not (abs(dev_spec) <= SPEC_TOL):
        fails.append(f"differential swing {m['swing']*1e3:.0f} mV is {dev_spec:+.1%} from {nominal*1e3:.0f} mV "
                     f"(limit +-{SPEC_TOL:.0%})")
    for side, dev, sw in (("outp", dev_p, m["swing_p"]), ("outn", dev_n, m["swing_n"])):
        if not (abs(dev) <= CONSIST_TOL):
            fails.append(f"{side} swing {sw*1e3:.0f} mV is {dev:+.1%} from R_L*I_tail = "
                         f"{m['r_load']:.1f} ohm * {ic*1e3:.3f} mA = {expect*1e3:.0f} mV (limit +-{CONSIST_TOL:.0%})")
    if not (sym <= SYM_TOL):
        fails.append(f"outp/outn swings differ by {sym:.1%} (limit {SYM_TOL:.0%})")
    res["swing"] = dict(ok=not fails, value=m["swing"], dev_spec=dev_spec, dev_p=dev_p, dev_n=dev_n,
                        sym=sym, expect_se=expect, why="; ".join(fails),
                        margin=min(SPEC_TOL - abs(dev_spec), CONSIST_TOL - max(abs(dev_p), abs(dev_n)),
                                   SYM_TOL - sym) if not any(map(math.isnan, (dev_spec, dev_p, dev_n, sym)))
                        else float("nan"))
    return res


def check(case: Case, override: dict | None = None, logdir: Path | None = None, ui: float = 100e-12,
          keep_ok: bool = True, step: float | None = None) -> dict:
    """Run the edge bench for `case` and judge it.  Returns a flat, JSON-able record."""
    logdir = logdir or bench.BUILD / "logs" / slug(case)
    rec = dict(case=case.name, kind=case.kind, itail_ma=case.itail_ma, cl=case.cl,
               corner=asdict(case.corner), log=str(logdir))
    try:
        m = bench.edge_run(case, ui=ui, override=override, keep=logdir, step=step)
    except Exception as e:                             # ngspice failure is a failed check, with its log
        rec.update(ok=False, error=f"{type(e).__name__}: {e}".splitlines()[0])
        return rec
    m.pop("wave", None)
    rec["meas"] = {k: float(v) for k, v in m.items()}
    j = judge(case, m)
    rec["checks"] = j
    rec["ok"] = all(v["ok"] for v in j.values())
    if rec["ok"] and not keep_ok:                      # big sweeps keep the folders of failures only
        import shutil
        shutil.rmtree(logdir, ignore_errors=True)
        rec["log"] = "(passed; not kept)"
    return rec


def describe_failure(rec: dict) -> str:
    if "error" in rec:
        return f"{rec['case']}: ngspice error: {rec['error']} (log: {rec['log']})"
    out = []
    for name, c in rec["checks"].items():
        if not c["ok"]:
            if name == "vce":
                out.append(f"{rec['case']}: check vce: max V_CE {c['value']:.3f} V >= {c['limit']} V "
                           f"(log: {rec['log']})")
            else:
                out.append(f"{rec['case']}: check swing: {c['why']} (log: {rec['log']})")
    return "\n".join(out)


def line(rec: dict) -> str:
    """One progress line per job."""
    if "error" in rec:
        return f"FAIL  {rec['case']}: {rec['error']}"
    m, c = rec["meas"], rec["checks"]
    v = c["vce"]
    vce = (f"VCE {v['value']:.3f} V (margin {v['margin']:+.3f} to {v['limit']}, {v['margin_bvceo']:+.3f} to BVCEO min)"
           if v["limit"] else f"VDS {v['value']:.3f} V")
    return (f"{'ok  ' if rec['ok'] else 'FAIL'}  {rec['case']:<52} {vce}  swing {m['swing']*1e3:.0f} mV "
            f"({c['swing']['dev_spec']:+.1%}, p {c['swing']['dev_p']:+.1%}, n {c['swing']['dev_n']:+.1%})  "
            f"I_tail {m['itail']*1e3:.3f} mA")


def _check_job(args):
    case, override, logdir, ui, keep_ok, step = args
    return check(case, override=override, logdir=logdir, ui=ui, keep_ok=keep_ok, step=step)


def run_many(cases, *, procs: int | None = None, override=None, log=print, logroot: Path | None = None,
             ui: float = 100e-12, keep_ok: bool = True, step: float | None = None):
    """Check many cases, at most `procs` at once (gtl.jobs: within make's job slots); prints a line
    per finished job; returns records in order."""
    from gtl import jobs as J
    logroot = logroot or bench.BUILD / "logs"
    bench.calibration()                        # once in the parent (the children inherit it on fork)
    jobs = [(c, override, logroot / slug(c), ui, keep_ok, step) for c in cases]
    out = [None] * len(jobs)
    n = len(jobs)
    for k, (i, rec) in enumerate(J.imap(_check_job, jobs, procs), 1):
        out[i] = rec
        if log:
            log(f"[{k}/{n}] {line(rec)}")
    return out


# ---------------------------------------------------------------- the CI corner set ----------------

def rail_set() -> list[tuple[float, float]]:
    """Nominal and the four independent +-tolerance crossings of (vcc, vdd)."""
    t = bench.supply()["tolerance"]
    return [(1.0, 1.0), (1 + t, 1 - t), (1 - t, 1 + t), (1 + t, 1 + t), (1 - t, 1 - t)]


def ci_cases(loads=("50f",)) -> list[Case]:
    """corners.yaml's set ci: tt27 (27 C typical, nominal rails) and ss125 (125 C slow,
    mos_ss/hbt_wcs/res_wcs) at every rail crossing, both taps, both tail currents; C_L = 50 fF
    (V_CE and swing do not depend on C_L; the 70 fF rows are in the tables)."""
    d = bench.design()
    cases = []
    for kind in ("bcml", "c3mos"):
        for ma in d["tails"]:
            for cl in loads:
                cl = bench.si(cl)
                cases.append(Case(kind, ma, cl, bench.TT27))
                for vk, dk in rail_set():
                    cases.append(Case(kind, ma, cl, Corner.named("ss125", vcc_k=vk, vdd_k=dk)))
    return cases


def cut_load_override() -> dict:
    """The planted fault: tests/cases/term_rppd_cut_load.sp replaces the load netlist."""
    p = bench.ROOT / "tests" / "cases" / "term_rppd_cut_load.sp"
    return {"term_rppd.sp": p.read_text()}
