"""`make corners-taps`: the full PVT sweep of the tap checks -> reports/taps/corners.md.

Every tap (BCML, C3MOS) at 2 and 5 mA, C_L = 50 fF, over corners.yaml's sweep:
  MOS tt/ss/ff/sf/fs x HBT typ/wcs/bcs x RES typ/wcs/bcs x T -40/0/27/85/125/150/175 C
  x rails (nominal, and vcc/vdd +-10 % in all four independent crossings),
judged by taps/checks.py (V_CE < 1.6 V as the transient maximum; swing window, R_L*I_tail consistency,
symmetry).  The C3MOS tap holds no HBT, so its HBT corner is typ only (the HBT corner cannot change
its netlist).  The HBT model is specified for -40..125 C: rows at 150 and 175 C are extrapolation.
Every job prints a line; the full table goes to build/taps/corners.csv, the summary to the report.
The edge bench runs here with 80 ps bits and a 2 ps maximum step (the CI and table runs: 100 ps, 1 ps):
the checks are levels and peaks, and ngspice's error control still resolves the crossover kick.
"""
from __future__ import annotations

import csv
import itertools
import os
import sys
import time
from collections import defaultdict

from gtl import corners as K
from taps import bench, checks
from taps.bench import Case, Corner

REPORT = bench.ROOT / "reports" / "taps" / "corners.md"
SWEEP = K.sweep()                                       # corners.yaml section sweep
TEMPS = tuple(float(t) for t in SWEEP["temp"])          # -40 .. 175 C
MOS, HBT, RES = (tuple(SWEEP[k]) for k in ("mos", "hbt", "res"))
CL = 50e-15


def cases() -> list[Case]:
    out = []
    for kind in ("bcml", "c3mos"):
        hbts = HBT if kind == "bcml" else ("hbt_typ",)
        for ma in bench.design()["tails"]:
            for T, mos, hbt, res, (vk, dk) in itertools.product(TEMPS, MOS, hbts, RES, checks.rail_set()):
                out.append(Case(kind, ma, CL, Corner(mos, hbt, res, T, vk, dk)))
    return out


def main():
    from gtl import jobs as J
    procs = int(os.environ.get("GTL_TAPS_PROCS", 0)) or J.workers()
    t0 = time.time()
    cs = cases()
    print(f"corners-taps: {len(cs)} jobs on {procs} processes; logs in {bench.BUILD / 'corners'}", flush=True)
    recs = checks.run_many(cs, procs=procs, logroot=bench.BUILD / "corners", ui=80e-12, keep_ok=False,
                           step=2e-12)
    elapsed = time.time() - t0
    # full CSV
    bench.BUILD.mkdir(parents=True, exist_ok=True)
    rows = []
    for c, r in zip(cs, recs):
        m = r.get("meas", {})
        ch = r.get("checks", {})
        rows.append(dict(kind=c.kind, itail_ma=c.itail_ma, mos=c.corner.mos, hbt=c.corner.hbt, res=c.corner.res,
                         temp=c.corner.temp, vcc=bench.rails(c.corner)[0], vdd=bench.rails(c.corner)[1],
                         ok=r["ok"], vce_ok=ch.get("vce", {}).get("ok"), swing_ok=ch.get("swing", {}).get("ok"),
                         vce_max=m.get("vce_max"), swing=m.get("swing"), swing_dev=ch.get("swing", {}).get("dev_spec"),
                         consist_p=ch.get("swing", {}).get("dev_p"), consist_n=ch.get("swing", {}).get("dev_n"),
                         itail=m.get("itail"), rise=m.get("rise"), fall=m.get("fall"), ve_min=m.get("ve_min"),
                         error=r.get("error", ""), log=r["log"]))
    out = bench.BUILD / "corners.csv"
    with open(out.with_suffix(".tmp"), "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    out.with_suffix(".tmp").replace(out)
    write_report(cs, recs, elapsed, procs)
    nfail = sum(not r["ok"] for r in recs)
    print(f"corners-taps: {len(recs) - nfail}/{len(recs)} pass; wrote {REPORT.relative_to(bench.ROOT)} and "
          f"{out.relative_to(bench.ROOT)} in {elapsed/60:.1f} min", flush=True)
    return 1 if nfail else 0


def write_report(cs, recs, elapsed, procs):
    s = bench.supply()
    groups = defaultdict(list)
    for c, r in zip(cs, recs):
        groups[(c.kind, c.itail_ma, c.corner.temp)].append((c, r))
    L = ["# Tap circuits: full PVT sweep (`make corners-taps`)", "",
         f"{len(recs)} ngspice transients in {elapsed/60:.1f} min on {procs} processes. Rails vcc = {s['vcc']} V, "
         f"vdd = {s['vdd']} V, each nominal or ±{s['tolerance']:.0%} (nominal + the four crossings). Per row: the worst "
         "over MOS tt/ss/ff/sf/fs × HBT typ/wcs/bcs (C3MOS: no HBT, typ) × RES typ/wcs/bcs × rails. "
         f"V_CE = max over the whole transient of v(c) − v(e) of both npn13G2 (limit {s['vce_limit']} V; BVCEO min "
         f"{s['bvceo_min']} V shown as a margin). Swing: differential p-p within ±{checks.SPEC_TOL:.0%} of "
         f"{2*bench.design()['swing_se']*1e3:.0f} mV, each side within ±{checks.CONSIST_TOL:.0%} of R_L·I_tail, sides "
         f"within {checks.SYM_TOL:.0%}. C_L = 50 fF. The HBT model covers −40…125 °C: 150 and 175 °C are extrapolated.",
         "",
         "| tap | I_tail | T (°C) | pass | worst V_CE (V) | margin to 1.6 V | margin to BVCEO min | worst-V_CE corner | "
         "swing (mVppd) min…max | swing margin (worst) | I_tail (mA) min…max | rise/fall max (ps) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    fails = []
    for (kind, ma, T), items in sorted(groups.items(), key=lambda x: (x[0][0], x[0][1], x[0][2])):
        good = [(c, r) for c, r in items if "meas" in r]
        npass = sum(r["ok"] for _, r in items)
        for c, r in items:
            if not r["ok"]:
                fails.append(checks.describe_failure(r))
        if not good:
            L.append(f"| {kind} | {ma} mA | {T:g} | 0/{len(items)} | all failed | | | | | | | |")
            continue
        vc, vr = max(good, key=lambda x: x[1]["meas"]["vce_max"])
        v = vr["meas"]["vce_max"]
        sw = [r["meas"]["swing"] for _, r in good]
        it = [r["meas"]["itail"] for _, r in good]
        sm = min(r["checks"]["swing"]["margin"] for _, r in good)
        rf = max(max(r["meas"]["rise"], r["meas"]["fall"]) for _, r in good)
        if kind == "bcml":
            vtxt = f"{v:.3f} | {s['vce_limit']-v:+.3f} | {s['bvceo_min']-v:+.3f} | {vc.corner.name}"
        else:
            vtxt = f"(VDS {v:.3f}) | n/a | n/a | {vc.corner.name}"
        L.append(f"| {kind} | {ma} mA | {T:g} | {npass}/{len(items)} | {vtxt} | {min(sw)*1e3:.0f}…{max(sw)*1e3:.0f} | "
                 f"{sm:+.1%} | {min(it)*1e3:.2f}…{max(it)*1e3:.2f} | {rf*1e12:.1f} |")
    L.append("")
    if fails:
        L.append(f"## Failing corners ({len(fails)})")
        L.append("")
        for f in fails[:200]:
            L.append(f"- {f}")
        if len(fails) > 200:
            L.append(f"- … {len(fails) - 200} more in build/taps/corners.csv")
    else:
        L.append("No corner fails.")
    L.append("")
    from gtl.reportfresh import write_if_changed
    write_if_changed(REPORT, "\n".join(L) + "\n")


if __name__ == "__main__":
    sys.exit(main())
