"""reports/blocks.md: the release-0.2 tap blocks -- size, kit DRC/LVS, project deck, abutment, LEF,
the measured tables (extracted beside schematic), the eq. (2) estimate with extracted parasitics,
the damaged copies and the CI time.  With --corners: reports/blocks_corners.md, the issue-7 checks
(V_CE, swing) on the extracted tap blocks over the full corner set.

    python -m gtl.blockreport [--out reports/blocks.md] [--procs N]
    python -m gtl.blockreport --corners [--out reports/blocks_corners.md] [--procs N]

Simulations are cached in build/blocks/_report/ by a hash of (netlists, bench sources, point), so a
rerun only simulates what changed.  Progress: one line per finished point.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

from .env import BUILD, ROOT

CACHE = BUILD / "blocks" / "_report"
TEMPS = (-40.0, 27.0, 125.0)


def records(check: str) -> dict:
    out = {}
    for f in sorted((BUILD / "results" / check).glob("*.json")):
        try:
            d = json.loads(f.read_text())
            out[d["cell"]] = d
        except (OSError, ValueError):
            pass
    return out


def _key(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode() if isinstance(p, str) else json.dumps(p, sort_keys=True, default=str).encode())
    return h.hexdigest()[:20]


def _sources_hash() -> str:
    files = [ROOT / "corners.yaml", ROOT / "taps" / "bench.py", ROOT / "taps" / "supply.yaml",
             ROOT / "taps" / "design.yaml", ROOT / "taps" / "eq2.py", ROOT / "gtl" / "blockbench.py"] + sorted((ROOT / "taps" / "circuits").glob("*.sp"))
    return _key(*[f.read_text() for f in files if f.is_file()])


def cached(key: str, fn):
    CACHE.mkdir(parents=True, exist_ok=True)
    f = CACHE / f"{key}.json"
    if f.is_file():
        try:
            return json.loads(f.read_text())
        except ValueError:
            pass
    v = fn()
    tmp = f.with_suffix(".tmp")
    tmp.write_text(json.dumps(v, default=float))
    tmp.replace(f)
    return v


# ------------------------------------------------------------------------------------------ points

def _tap_point(args):
    """One measured point of one tap block: schematic and extracted edges at a temperature and load,
    and (when rate=True) the maximum rate of both."""
    name, cl, temp, rate = args
    from taps import bench as B
    from . import blockbench as BB
    from .blocks import get
    b = get(name)
    c = B.Corner.named(BB.NOM, temp=temp)        # the typical process (corners.yaml tt27) at each temperature
    case = B.Case(kind=b.kind, itail_ma=b.itail_ma, cl=cl, corner=c)
    ov = BB.tap_override(b)
    key = _key(name, cl, temp, rate, _sources_hash(), *[v for v in ov.values()])

    def run():
        keep = ("swing", "swing_p", "swing_n", "rise", "fall", "tpd", "itail", "vce_max")
        out = {}
        for tag, o in (("sch", None), ("pex", ov)):
            try:
                m = B.edge_run(case, override=o)
                out[tag] = {k: float(m[k]) for k in keep}
            except Exception as e:  # noqa: BLE001 - a failed point is reported as such, not hidden
                out[tag] = {k: float("nan") for k in keep}
                out[tag]["error"] = f"edges: {_why(e)}"
                continue
            if rate:
                try:
                    r = max_rate(B, case, m["swing"], o)
                    out[tag]["rate"] = float(r["rate"]) if r.get("rate") == r.get("rate") else float("nan")
                except Exception as e:  # noqa: BLE001
                    out[tag]["rate"] = float("nan")
                    out[tag]["error"] = f"max rate: {_why(e)}"
        return out
    t0 = time.time()
    v = cached(key, run)
    return name, cl, temp, v, time.time() - t0


def _why(e: Exception) -> str:
    """First line of a failed run and, for an ngspice failure, the log line that failed it (spice.run
    puts the log's tail into the message), so a report names the cause, not only 'ngspice failed'."""
    lines = str(e).splitlines() or [type(e).__name__]
    cause = next((ln.strip() for ln in lines[1:] if re.search(r"Error:|Timestep too small|singular|"
                                                              r"no convergence|iteration limit", ln, re.I)), "")
    return lines[0][:100] + (f" [{cause[:120]}]" if cause else "")


def max_rate(B, case, swing, override):
    """taps/bench.py max_rate on the schematic or the extracted netlist: its eye runs get the
    override through bench.eye_run's `override` hook (the search itself stays the tap helper's)."""
    orig = B.eye_run
    B.eye_run = lambda c, rate, **kw: orig(c, rate, override=override, **kw)
    try:
        return B.max_rate(case, full_swing=swing)
    finally:
        B.eye_run = orig


def tap_table(names, procs, log=print) -> dict:
    from taps import bench as B
    d = B.design()
    loads = [B.si(x) for x in d["loads"]]
    # the maximum rate (a bisection of PRBS7 transients, the costly part) at 27 C (tt27); edges, swing
    # and tail current at every temperature
    jobs = [(n, cl, t, t == B.TT27.temp) for n in names for cl in loads for t in TEMPS]
    jobs.sort(key=lambda j: not j[3])
    out = {}
    from . import jobs as J
    for k, (_, (n, cl, t, v, dt)) in enumerate(J.imap(_tap_point, jobs, procs), 1):
        out[(n, cl, t)] = v
        log(f"[{k}/{len(jobs)}] {n} {cl*1e15:.0f} fF {t:g} C: swing {v['pex']['swing']*1e3:.0f} mV, "
            f"rise/fall {v['pex']['rise']*1e12:.1f}/{v['pex']['fall']*1e12:.1f} ps, max rate "
            f"{v['pex'].get('rate', float('nan'))/1e9:.1f} Gb/s ({dt:.0f} s)", flush=True)
    return out


# ------------------------------------------------------------------------------------------ eq. (2)

def pex_caps(text: str, node: str) -> float:
    """Sum of the extracted capacitors touching `node` (or its RC sub-nodes node.*)."""
    tot = 0.0
    for ln in text.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][0] in "Cc":
            a, b = t[1].split(".")[0], t[2].split(".")[0]
            if node in (a, b) and a != b:
                v = t[3].lower()
                mult = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}.get(v[-1], 1.0)
                tot += float(v.rstrip("fpan")) * mult
    return tot


def eq2_rows(name, log=print) -> list[dict]:
    """Eq. (2) of “A Low Switching Time BiCMOS CML Transmitter” from the tap helper's taps/eq2.py: once with the schematic's values and
    once with the extracted ones (collector load R_C from the extracted termination at the corner,
    C_L + the extracted capacitance on OUTP from the tap and termination blocks), each only compared
    with the simulated delay of the same netlist (base crossing -> differential output 50 %)."""
    from taps import bench as B, eq2
    from . import blockbench as BB
    from .blocks import get
    b = get(name)
    tap_pex = b.pex_netlist.read_text()
    term = get(b.loads)
    term_pex = term.pex_netlist.read_text()
    c_out = pex_caps(tap_pex, "OUTP") + pex_caps(term_pex, "OUTP")
    r_ext = BB.term_r(term, BB.NOM)
    key = _key("eq2", name, _sources_hash(), tap_pex, term_pex)

    def run():
        p = eq2.extract(b.itail_ma)
        rows = []
        for cl in [B.si(x) for x in B.design()["loads"]]:
            est_s = eq2.tau_eq2(p, p["r_load"], cl, 1)
            est_p = eq2.tau_eq2(p, r_ext["pex_p"], cl + c_out, 1)
            sim_s = switch_delay(b, cl, None)
            sim_p = switch_delay(b, cl, BB.tap_override(b))
            rows.append(dict(cl=cl, est_s=est_s["tau"], sim_s=sim_s, est_p=est_p["tau"], sim_p=sim_p,
                             c_out=c_out, r_c=r_ext["pex_p"], r_c_s=p["r_load"]))
        return rows
    return cached(key, run)


def switch_delay(b, cl, override) -> float:
    """Delay from the crossing of the two HBT bases to the differential output's 50 % point, in the
    tap bench (the bases driven by the real pre-drivers), schematic or extracted."""
    import numpy as np
    from taps import bench as B
    from . import spice
    case = B.Case(kind="bcml", itail_ma=b.itail_ma, cl=cl, corner=B.TT27)
    ui, t0 = 150e-12, 100e-12
    bits = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
    deck, _ = B.tap_deck(case, bits, ui, t0=t0)
    if override:
        pex = override["tap_bcml.sp"]
        bases = {}
        for ln in pex.splitlines():
            m = re.match(r"^X\S+\s+(OUT[PN])\S*\s+(\S+)\s+\S+\s+\S+\s+npn13G2", ln)
            if m:
                bases[m.group(1)] = m.group(2)
        bp, bn = (f"xtap.xblk.{bases['OUTP']}", f"xtap.xblk.{bases['OUTN']}")
    else:
        bp, bn = "xtap.bp", "xtap.bn"
    deck = re.sub(r"^wrdata out\.txt .*$", f"wrdata sw.txt v({bp}) v({bn}) v(outp) v(outn)", deck, flags=re.M)
    r = spice.run(deck, files=B.circuit_files(override), tag=f"{b.name} switch delay")
    a = r["data"]["sw.txt"]
    t, vb, vd = a[:, 0], a[:, 1] - a[:, 2], a[:, 3] - a[:, 4]
    hi = np.median(vd[(t > t0 + 3 * ui) & (t < t0 + 4 * ui)])
    lo = np.median(vd[(t > t0 + 5 * ui) & (t < t0 + 6 * ui)])
    mid = 0.5 * (hi + lo)
    ds = []
    for i, rising in ((6, True), (4, False)):
        w = (t > t0 + (i - 0.5) * ui) & (t < t0 + (i + 1.5) * ui)
        tb = B.crossings(t[w], vb[w], 0.0, not rising)
        to = B.crossings(t[w], vd[w], mid, rising)
        ds.append(to[0] - tb[0])
    return float(np.mean(ds))


# ------------------------------------------------------------------------------------------ report

def ps(x):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x*1e12:.1f}"


def verdict(rec):
    if rec is None:
        return "-"
    return "pass" if rec["ok"] else "**FAIL**"


def write(out: Path, procs: int, log=print):
    from taps import bench as B
    from .blocks import all_blocks
    t_start = time.time()
    bl = all_blocks()
    recs = {c: records(f"blk_{c}") for c in ("gds", "drc", "lvs", "deck", "abut", "pex", "ext", "lef")}
    dmg = {k: v for k, v in records("damage").items() if k.startswith("block_")}
    L = ["# Release 0.2 tap blocks (issue 8)", "",
         "Generated by `make blocks-report` (`python -m gtl.blockreport`) from the recorded checks in build/results and",
         "simulations of the extracted netlists; do not edit.  Layout: KLayout Ruby generators in blocks/ placing",
         "SG13_dev PCells as instances (npn13G2 unrotated, never flattened), the block template klayout/gtl_block.rb;",
         "checks: gtl/blocks.py; project deck klayout/gtl_project.drc; extraction Magic (gtl/blockpex.py);",
         "benches: the tap helper's taps/bench.py and taps/checks.py on the extracted netlists (gtl/blockbench.py).",
         "Extracted MOS: Magic's ng=1 fingers of each multi-finger PCell are simulated as N shares of the drawn",
         "ng=N device (w=N*wf ng=N m=1/N, junctions from the kit LVS extraction), because the kit's PSP card scales",
         "its gate fringe as cfrw/ng and reads Magic's as=0 fingers as 'compute a default junction' (gtl/blockpex.py).",
         f"Tap supply (taps/supply.yaml): vcc {B.supply()['vcc']} V, vdd {B.supply()['vdd']} V.", "",
         "## Blocks", "",
         "| block | kind | size (sites x rows) | W x H (um) | area (um2) | kit DRC | abutted DRC | kit LVS | project deck | LEF | extracted check |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, b in bl.items():
        deck = recs["deck"].get(n)
        dk = verdict(deck)
        if deck and deck["ok"]:
            ran = (deck.get("detail") or {}).get("ran") or []
            dk = "pass (" + (", ".join(ran) if ran else "no rule applies") + ")"
        L.append(f"| {n} | {b.kind} | {b.sites} x {b.rows} | {b.width:.2f} x {b.height:.2f} | {b.area:.1f} | "
                 f"{verdict(recs['drc'].get(n))} | {verdict(recs['abut'].get(n))} | {verdict(recs['lvs'].get(n))} | "
                 f"{dk} | {verdict(recs['lef'].get(n))} | {verdict(recs['ext'].get(n))} |")
    L += ["", "Kit DRC: `run_drc.py --no_density` (full rule set incl. the maximal deck), each block alone and each",
          "block's rows abutted left and right by sg13g2_inv_1 / sg13g2_dfrbp_1 / sg13g2_xor2_1 and our gtl_inv_1 /",
          "gtl_inv_2, with a flipped row below and a row above.  Kit LVS: `run_lvs.py --run_mode=deep` against the",
          "layout-independent blocks/<block>.cdl (+ the row cells' CDL); the npn13G2 Nx is compared (tests/cases/",
          "block_bcml_wrong_nx.yaml fails LVS).", ""]
    # extracted checks
    L += ["## Extracted checks in `make test` (corners.yaml set ci: tt27 = 27 C typical, ss125 = 125 C slow)", ""]
    for n in bl:
        r = recs["ext"].get(n)
        L.append(f"- **{n}**: {verdict(r)} -- {r['summary'] if r else 'not run'}")
    L.append("")
    # measured tables
    taps = [n for n, b in bl.items() if b.kind in ("bcml", "c3mos")]
    log(f"blockreport: measured tables for {len(taps)} tap blocks ({procs} processes) ...")
    tab = tap_table(taps, procs, log)
    L += ["## Measured tables: extracted (schematic)", "",
          "Tap blocks with their extracted termination as the collector loads, tail from taps/circuits/tail_reg.sp, mos_tt /",
          "hbt_typ / res_typ at each temperature, nominal rails; EDGE_BITS pattern of taps/bench.py for swing (differential",
          "peak-to-peak), tail current, 20-80 % rise/fall of the differential output and tpd (pre-driver input -> output 50 %);",
          "maximum rate = highest NRZ rate whose PRBS7 eye keeps 80 % of the full swing (taps/bench.py max_rate, search",
          "10-100 Gb/s), computed at 27 C (each is a bisection of PRBS7 transients; the -40 C and 125 C rows carry",
          "the edges).  Each cell: extracted (schematic).", ""]
    for n in taps:
        b = bl[n]
        L += [f"### {n} ({b.kind}, {b.itail_ma} mA)", "",
              "| C_L | T (C) | swing (mV) | I_tail (mA) | rise (ps) | fall (ps) | tpd (ps) | max rate (Gb/s) | max V_CE (V) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for cl in [B.si(x) for x in B.design()["loads"]]:
            for t in TEMPS:
                v = tab[(n, cl, t)]
                p, s = v["pex"], v["sch"]
                L.append(f"| {cl*1e15:.0f} fF | {t:g} | {p['swing']*1e3:.0f} ({s['swing']*1e3:.0f}) | "
                         f"{abs(p['itail'])*1e3:.2f} ({abs(s['itail'])*1e3:.2f}) | {ps(p['rise'])} ({ps(s['rise'])}) | "
                         f"{ps(p['fall'])} ({ps(s['fall'])}) | {ps(p['tpd'])} ({ps(s['tpd'])}) | "
                         + (f"{p['rate']/1e9:.1f} ({s['rate']/1e9:.1f}) | " if "rate" in p else "- | ")
                         + f"{p['vce_max']:.3f} ({s['vce_max']:.3f}) |")
        errs = [(cl, t, tag, tab[(n, cl, t)][tag]["error"]) for cl in [B.si(x) for x in B.design()["loads"]]
                for t in TEMPS for tag in ("pex", "sch") if "error" in tab[(n, cl, t)][tag]]
        for cl, t, tag, e in errs:
            L.append(f"- {cl*1e15:.0f} fF {t:g} C {'extracted' if tag == 'pex' else 'schematic'}: ngspice failed ({e}): "
                     f"the value is missing (nan), see the open items")
        L.append("")
    # blocks with no logic
    L += ["### Blocks with no logic: DC tests (extracted vs schematic)", ""]
    for n, b in bl.items():
        r = recs["ext"].get(n)
        if b.kind in ("term", "decap", "tail") and r:
            L.append(f"- **{n}** ({b.kind}): {r['summary']}")
    L += ["", "Stated DC tests (gtl/blockbench.py): termination R(VCC-OUT) within 2 % of the schematic rppd at the",
          "corner, within 3 % of R_L = swing_se / I_tail at 27 C, OUTP/OUTN within 0.5 %; decap C(VCC-VSS) at VCC",
          "within 10 % of the schematic device and >= 0.9 pF; tail I_tail / I_b at E = 0.30 V and 0.15 V within 5 % of",
          "the schematic and I_tail at 27 C within 5 % of the design current.", ""]
    # eq2
    L += ["## Eq. (2) of “A Low Switching Time BiCMOS CML Transmitter” with extracted parasitics (compared, never judged)", "",
          "taps/eq2.py (the tap helper's code) at 27 C typical, N = 1: the HBT small-signal values at the operating",
          "point; schematic: R_C and C_L of the bench; extracted: R_C of the extracted termination and C_L plus the",
          "extracted capacitance on OUTP (tap + termination blocks).  Simulated: base crossing -> differential output",
          "50 % in the tap bench with its real pre-drivers, on the same netlist.", "",
          "| block | C_L | C_OUTP extracted | R_C sch / ext | eq.(2) sch | sim sch | eq.(2) ext | sim ext | est/sim ext |",
          "|---|---|---|---|---|---|---|---|---|"]
    for n in taps:
        if bl[n].kind != "bcml":
            continue
        try:
            rows = eq2_rows(n, log)
        except Exception as e:  # noqa: BLE001 - the comparison is a report item, not a check
            L.append(f"| {n} | eq. (2) not computed: {type(e).__name__}: {str(e).splitlines()[0][:120]} |||||||")
            continue
        for r in rows:
            L.append(f"| {n} | {r['cl']*1e15:.0f} fF | {r['c_out']*1e15:.2f} fF | {r['r_c_s']:.1f} / {r['r_c']:.1f} ohm | "
                     f"{ps(r['est_s'])} | {ps(r['sim_s'])} | {ps(r['est_p'])} | {ps(r['sim_p'])} | "
                     f"{r['est_p']/r['sim_p']:.2f} |")
    L.append("")
    # damaged copies
    L += ["## Damaged copies (tests/cases/block_*.yaml, built fresh by klayout/block_damage.py)", "",
          "| case | caught | by |", "|---|---|---|"]
    for k, r in sorted(dmg.items()):
        L.append(f"| {k} | {'yes' if r['ok'] else '**NO**'} | {r['summary'][:160].replace('|', '/')} |")
    L.append("")
    # what each check cost is in CI's cost table (gtl/cost.py), not in this report
    L.append(f"_Report generated in {time.time() - t_start:.0f} s with {procs} processes on {os.cpu_count()} cores._")
    text = "\n".join(L) + "\n"
    from .reportfresh import write_if_changed
    wrote = write_if_changed(out, text)
    log(f"blockreport: {out} " + ("written" if wrote else "unchanged but for run times: not rewritten"))


# ------------------------------------------------------------------------------------------ corners

def _corner_point(args):
    name, corner = args
    from taps import bench as B, checks
    from . import blockbench as BB
    from .blocks import get
    b = get(name)
    c = B.Corner(**corner)
    case = B.Case(kind=b.kind, itail_ma=b.itail_ma, cl=BB.CL_CI, corner=c)
    ov = BB.tap_override(b)
    key = _key("corner", name, corner, _sources_hash(), *ov.values())

    def run():
        r = checks.check(case, override=ov, logdir=b.build / "corners" / checks.slug(case))
        return {k: r.get(k) for k in ("ok", "meas", "checks", "error")}
    return name, corner, cached(key, run)


def corner_set() -> list[dict]:
    """corners.yaml's sweep: process (MOS/HBT/RES together) x temp x the rail crossings."""
    from taps import checks
    from .corners import sweep
    sw = sweep()
    out = []
    for mos, hbt, res in sw["process"]:
        for t in (float(x) for x in sw["temp"]):
            for vk, dk in checks.rail_set():
                out.append(dict(mos=mos, hbt=hbt, res=res, temp=t, vcc_k=vk, vdd_k=dk))
    return out


def write_corners(out: Path, procs: int, log=print):
    from .blocks import all_blocks
    from .corners import sweep
    t0 = time.time()
    names = [n for n, b in all_blocks().items() if b.kind in ("bcml", "c3mos")]
    jobs = [(n, c) for n in names for c in corner_set()]
    res = []
    from . import jobs as J
    for k, (_, (n, c, v)) in enumerate(J.imap(_corner_point, jobs, procs), 1):
        res.append((n, c, v))
        if k % 20 == 0 or not v.get("ok"):
            log(f"[{k}/{len(jobs)}] {n} {c}: {'ok' if v.get('ok') else 'FAIL ' + str(v.get('error') or '')}")
    L = ["# Extracted tap blocks over the full corner set (issue 8, `make corners-blocks`)", "",
         "taps/checks.py (V_CE max over the transient < vce_limit; swing) on each tap block's extracted netlist with",
         "its extracted termination; corners.yaml's sweep: MOS/HBT/RES corners "
         + ", ".join("/".join(x[4:] for x in p) for p in sweep()["process"]) + ",",
         f"temperatures {', '.join(f'{t:g}' for t in sweep()['temp'])} C, the rails nominal and crossed +-10 %; "
         "C_L 50 fF.", "",
         "| block | points | pass | fail | worst V_CE (V) | worst swing deviation | failures |", "|---|---|---|---|---|---|---|"]
    for n in names:
        rs = [(c, v) for m, c, v in res if m == n]
        ok = [v for _, v in rs if v.get("ok")]
        bad = [(c, v) for c, v in rs if not v.get("ok")]
        vces = [v["meas"]["vce_max"] for _, v in rs if v.get("meas")]
        devs = [v["checks"]["swing"]["dev_spec"] for _, v in rs if v.get("checks")]
        worst = max(devs, key=abs) if devs else float("nan")
        fl = "; ".join(f"{c['mos'][4:]}/{c['hbt'][4:]}/{c['res'][4:]} {c['temp']:g}C vcc{c['vcc_k']:g} vdd{c['vdd_k']:g}"
                       for c, _ in bad[:6])
        L.append(f"| {n} | {len(rs)} | {len(ok)} | {len(bad)} | {max(vces) if vces else float('nan'):.3f} | "
                 f"{worst:+.1%} | {fl or '-'} |")
    L += ["", f"_{len(jobs)} points in {time.time() - t0:.0f} s with {procs} processes._"]
    from .reportfresh import write_if_changed
    write_if_changed(out, "\n".join(L) + "\n")
    log(f"blockreport: {out} up to date")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out")
    ap.add_argument("--corners", action="store_true")
    ap.add_argument("--procs", type=int, default=int(os.environ.get("GTL_PROCS", "0")) or None,
                    help="most ngspice runs at once (default NPROC, within make's job slots)")
    a = ap.parse_args(argv)
    from . import jobs as J
    a.procs = a.procs or J.workers()
    if a.corners:
        write_corners(Path(a.out or ROOT / "reports" / "blocks_corners.md"), a.procs)
    else:
        write(Path(a.out or ROOT / "reports" / "blocks.md"), a.procs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
