"""`make taps`: the measured tables of the release-0.2 tap circuits -> reports/taps/taps.md.

Per tap (BCML, C3MOS), load (50, 70 fF), tail (2, 5 mA), temperature (-40, 27, 125 C):
differential swing, tail current, 20-80 % rise/fall, propagation delay at the process of the
corners tt27, ss125 and ffm40 (corners.yaml; MOS/HBT/RES tt/typ/typ, ss/wcs/wcs, ff/bcs/bcs); maximum
NRZ rate (PRBS7 eye >= 80 % of the full swing) at the typical process.  Beside them: the Low Switching Time BiCMOS CML Transmitter paper's Table 1, the eq. (2)
estimate vs simulation, the 33 mW 12.5 Gbps BiCMOS transmitter paper's swing formulas, the tail's compliance and the termination.
Eye diagrams go to build/taps/plots/ (not committed).
"""
from __future__ import annotations

import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from gtl import spice
from taps import bench, eq2, fir
from taps.bench import Case, Corner, fmt, si

REPORT = bench.ROOT / "reports" / "taps" / "taps.md"
PLOTS = bench.BUILD / "plots"

# “A Low Switching Time BiCMOS CML Transmitter”, Table 1 (rise/fall times, ps): C3MOS, BCML, optimal C3MOS, optimal BCML
PAPER_T1 = {(50, 2): (32.3, 21.2, 12.2, 13.7), (70, 2): (32.3, 30.9, 13.2, 14.9),
            (50, 5): (32.1, 20.3, 17.1, 11.6), (70, 5): (50.8, 21.2, 18.1, 12.7)}
UNMATCHED = "gtl_inv_2"
TERM_TEMPS = (bench.FFM40.temp, bench.TT27.temp, bench.SS125.temp)    # the termination at ffm40/tt27/ss125 temps


def corners_for_tables() -> dict[str, Corner]:
    """The process (MOS/HBT/RES) of corners.yaml's tt27, ss125, ffm40, labelled by its MOS corner
    (tt, ss, ff); the tables cross each with design.yaml's temps."""
    return {c.mos[4:]: c for c in (bench.TT27, bench.SS125, bench.FFM40)}


# ---------------------------------------------------------------- jobs (run in a Pool) -------------

def job(a):
    kind, args = a
    t = time.time()
    try:
        if kind == "edge":
            case, = args
            r = bench.edge_run(case)
            r.pop("wave")
            out = r
        elif kind == "rate":
            case, full, guess = args
            out = bench.max_rate(case, full, guess=guess)
            if out.get("rate") == out.get("rate"):
                out["plot"] = eye_plot(case, out["rate"], full)
        elif kind == "eq2":
            ma, cl, n, p = args
            out = dict(sim=eq2.sim_delay(ma, cl, n), est=eq2.tau_eq2(p, p["r_load"], cl, n))
        elif kind == "fir":
            corner, = args
            out = fir.run_fir(corner)
        elif kind == "tail":
            ma, corner = args
            out = tail_dc(ma, corner)
        elif kind == "term":
            ma, res, temp = args
            out = term_r(ma, res, temp)
        else:
            raise ValueError(kind)
        return kind, args, out, time.time() - t, None
    except Exception as e:           # keep going; the report names what failed
        return kind, args, None, time.time() - t, f"{type(e).__name__}: {str(e).splitlines()[0]}"


def eye_plot(case: Case, rate: float, full: float) -> str:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    e = bench.eye_run(case, rate)
    w, ui, t0 = e["wave"], e["ui"], e["t0"]
    t, vd = w["t"], w["outp"] - w["outn"]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ph = e["phase"]
    for k in range(8, len(e["bits"]) - 3):
        ts = t0 + k * ui + ph - ui
        m = (t >= ts) & (t <= ts + 2 * ui)
        ax.plot((t[m] - ts) * 1e12, vd[m] * 1e3, color="C0", lw=0.5, alpha=0.5)
    ax.axvline(ui * 1e12, color="k", lw=0.5)
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("v(outp)-v(outn) (mV)")
    ax.set_title(f"{case.name}: PRBS7 {rate/1e9:.1f} Gb/s, eye {e['opening']/full:.0%} of {full*1e3:.0f} mV",
                 fontsize=7)
    PLOTS.mkdir(parents=True, exist_ok=True)
    p = PLOTS / f"eye_{case.kind}_{case.itail_ma}mA_{case.cl*1e15:.0f}fF_{case.corner.temp:g}C.png"
    fig.tight_layout()
    fig.savefig(p, dpi=120)
    plt.close(fig)
    return str(p.relative_to(bench.ROOT))


def tail_dc(ma: int, corner: Corner) -> dict:
    """DC sweep of the tail alone: I(Ve) from 0 to 0.7 V; compliance = lowest Ve where I is within
    5 % of I(0.3 V); the mirror's own draw from vcc."""
    vcc, _ = bench.rails(corner)
    net = (spice.model_lines(corner.mos, None, corner.res) + ".lib cornerCAP.lib cap_typ\n"
           f".temp {corner.temp:g}\n.include tail_reg.sp\nVcc vcc 0 {fmt(vcc)}\nVe e 0 0.3\n")
    net += bench.tail_instance(ma, "t", "e", "ib")
    net += (".control\nop\nlet i_vcc_op = -i(vcc)\nprint i_vcc_op\nlet i_e_op = -i(ve)\nprint i_e_op\n"
            "dc ve 0 0.7 0.005\nlet ie = -i(ve)\nwrdata dc.txt ie\n.endc\n.end\n")
    r = spice.run(net, files=bench.circuit_files(), tag=f"tail dc {ma}mA {corner.name}")
    a = r["data"]["dc.txt"]
    ve, ie = a[:, 0], a[:, 1]
    i03 = float(np.interp(0.3, ve, ie))
    ok = np.abs(ie / i03 - 1) <= 0.05
    # compliance: the lowest Ve from which the current stays within 5 % up to 0.6 V
    idx = np.where(~ok[ve <= 0.6])[0]
    comp = float(ve[idx[-1] + 1]) if len(idx) else float(ve[0])
    rout = float((np.interp(0.5, ve, ie) - np.interp(0.2, ve, ie)) / 0.3)
    return dict(i03=i03, compliance=comp, gout=rout, i_bias=r["meas"]["i_vcc_op"] - 0.0,
                i_e=r["meas"]["i_e_op"])


def term_r(ma: int, res: str, temp: float) -> dict:
    cal = bench.calibration()[ma]
    net = (spice.model_lines("mos_tt", None, res) + f".temp {temp:g}\n.include term_rppd.sp\n"
           f"Vcc vcc 0 0.3\nX1 op on vcc 0 term_rppd w={fmt(cal['w'])} l={fmt(cal['l'])}\n"
           "Vp op 0 0\nVn on 0 0\n.control\nop\nlet ip = i(vp)\nprint ip\n.endc\n.end\n")
    r = spice.run(net, files=bench.circuit_files(), tag=f"term {ma}mA {res} {temp}")
    return dict(r=0.3 / abs(r["meas"]["ip"]))


# ---------------------------------------------------------------- driver -------------------------

def run(procs: int, log=print):
    d = bench.design()
    cal = bench.calibration()
    loads = [si(c) for c in d["loads"]]
    temps = [float(t) for t in d["temps"]]
    kinds = ("bcml", "c3mos")
    corners = corners_for_tables()
    edge_cases = [Case(k, ma, cl, Corner(c.mos, c.hbt, c.res, T))
                  for k in kinds for ma in d["tails"] for cl in loads for T in temps for c in corners.values()]
    unmatched = [Case(k, ma, cl, bench.TT27, UNMATCHED) for k in kinds for ma in d["tails"] for cl in loads]
    eq_p = {ma: eq2.extract(ma) for ma in d["tails"]}
    # the tail over corners.yaml's named points: slow at both temperature ends with rails -10 %, fast
    # at both ends with rails +10 %, and the skewed MOS corners at tt27
    lo, hi = bench.FFM40.temp, bench.SS125.temp
    tail_corners = [bench.TT27, replace(bench.SS125, vcc_k=0.9, vdd_k=0.9),
                    replace(bench.SS125, temp=lo, vcc_k=0.9, vdd_k=0.9),
                    replace(bench.FFM40, vcc_k=1.1, vdd_k=1.1),
                    replace(bench.FFM40, temp=hi, vcc_k=1.1, vdd_k=1.1),
                    replace(bench.TT27, mos="mos_sf"), replace(bench.TT27, mos="mos_fs")]
    jobs = [("edge", (c,)) for c in edge_cases + unmatched]
    jobs += [("eq2", (ma, cl, n, eq_p[ma])) for ma in d["tails"] for cl in loads for n in (1, 3, 6)]
    jobs += [("fir", (c,)) for c in (bench.TT27, bench.SS125, bench.FFM40)]
    jobs += [("tail", (ma, c)) for ma in d["tails"] for c in tail_corners]
    jobs += [("term", (ma, res, T)) for ma in d["tails"] for res in ("res_typ", "res_bcs", "res_wcs")
             for T in TERM_TEMPS]
    res = {}
    errors = []
    n = len(jobs)
    from gtl import jobs as J
    # max-rate searches need the tt full swing: they run once every edge job is back
    rates = []
    for k, (_, (kind, args, out, dt, err)) in enumerate(J.imap(job, jobs, procs), 1):
        tag = job_name(kind, args)
        if err:
            errors.append(f"{tag}: {err}")
            log(f"[{k}/{n}] FAIL {tag}: {err}")
            continue
        res[(kind, args_key(kind, args))] = out
        log(f"[{k}/{n}] {tag} ({dt:.1f} s){summary(kind, out)}")
        if kind == "edge" and args[0].corner.mos == "mos_tt" and args[0].inverter is None:
            c = args[0]
            # first guess: the rate whose UI is 3.3x the slower 20-80 % edge (walk from there)
            guess = 1.0 / (3.3 * max(out["rise"], out["fall"]))
            rates.append(("rate", (c, out["swing"], guess)))
    m = len(rates)
    for k, (_, (kind, args, out, dt, err)) in enumerate(J.imap(job, rates, procs), 1):
        tag = job_name(kind, args)
        if err:
            errors.append(f"{tag}: {err}")
            log(f"[rate {k}/{m}] FAIL {tag}: {err}")
            continue
        res[("rate", args[0])] = out
        log(f"[rate {k}/{m}] {tag} ({dt:.1f} s): {out['rate']/1e9:.1f} Gb/s {out.get('note', '')}")
    return res, errors, dict(cal=cal, eq_p=eq_p, edge_cases=edge_cases, unmatched=unmatched,
                             tail_corners=tail_corners, loads=loads, temps=temps)


def args_key(kind, args):
    if kind in ("edge",):
        return args[0]
    if kind == "eq2":
        return args[:3]
    return args


def job_name(kind, args):
    if kind in ("edge", "rate"):
        return f"{kind} {args[0].name}"
    if kind == "eq2":
        return f"eq2 {args[0]}mA {args[1]*1e15:.0f}fF N={args[2]}"
    if kind == "fir":
        return f"fir3 {args[0].name}"
    if kind == "tail":
        return f"tail dc {args[0]}mA {args[1].name}"
    if kind == "term":
        return f"term {args[0]}mA {args[1]} {args[2]:g}C"
    return kind


def summary(kind, out):
    if kind == "edge":
        return (f": swing {out['swing']*1e3:.0f} mV, I {out['itail']*1e3:.2f} mA, rise/fall "
                f"{out['rise']*1e12:.1f}/{out['fall']*1e12:.1f} ps, tpd {out['tpd']*1e12:.1f} ps, VCE {out['vce_max']:.3f} V")
    if kind == "eq2":
        return f": est {out['est']['tau']*1e12:.1f} ps, sim {out['sim']*1e12:.1f} ps"
    if kind == "fir":
        return f": V010 {out['err010']:+.1%}, V111 {out['err111']:+.1%}, P {out['err_p']:+.1%}"
    if kind == "tail":
        return f": I(0.3 V) {out['i03']*1e3:.3f} mA, compliance {out['compliance']:.3f} V"
    if kind == "term":
        return f": {out['r']:.1f} ohm"
    return ""


# ---------------------------------------------------------------- report -------------------------

def ps(x):
    return "—" if x is None or x != x else f"{x*1e12:.1f}"


def write_report(res, errors, ctx, elapsed, procs):
    d = bench.design()
    s = bench.supply()
    L = []
    a = L.append
    a("# Tap circuits (release 0.2, issue 7): measured tables")
    a("")
    a(f"Generated by `make taps` (taps/tables.py) in {elapsed/60:.1f} min on {procs} processes. "
      "Schematic level: ngspice-45 with the kit's models (PSP103 MOS, VBIC npn13G2 with self-heating, "
      "r3_cmc rppd), circuits `taps/circuits/*.sp`, rails `taps/supply.yaml`, sizes `taps/design.yaml`. "
      "Eye diagrams: `build/taps/plots/` (not committed). Full PVT pass/fail: `make corners-taps` → "
      "`reports/taps/corners.md`.")
    a("")
    a(f"**Tap supply: vcc = {s['vcc']} V (collector loads, tail bias), pre-driver rail vdd = {s['vdd']} V (row VDD), "
      f"each ±{s['tolerance']:.0%} independently.** Limit: max V_CE over the whole transient < {s['vce_limit']} V "
      f"(BVCEO min {s['bvceo_min']} V reported as a margin).")
    vces = [(res[("edge", c)]["vce_max"], c) for c in ctx["edge_cases"] if ("edge", c) in res and c.kind == "bcml"]
    if vces:
        v, c = max(vces, key=lambda x: x[0])
        a(f"In these table runs (nominal rails) the worst BCML V_CE is {v:.3f} V ({c.name}): margin "
          f"{s['vce_limit']-v:+.3f} V to {s['vce_limit']} V, {s['bvceo_min']-v:+.3f} V to BVCEO min.")
    a("")
    a("Definitions: swing = differential peak-to-peak of settled levels (target 2 × "
      f"{d['swing_se']*1e3:.0f} mV = R_L·I_tail per side); I_tail = mean current in the tail during switching; "
      "rise/fall = 20–80 % of the differential output; tpd = pre-driver input at vdd/2 → differential output 50 % "
      f"(mean of both edges); source: ideal {d['source_edge']} ramps through one inverter of half the "
      "pre-driver's drive per side (gtl_inv_2 before gtl_inv_4, gtl_inv_4 before gtl_inv_8); max rate = highest NRZ rate whose PRBS7 eye (127 bits, best phase) keeps 80 % of the full "
      "swing (walk in ×1.25 steps from a guess, then one bisection: ±6 %). Corners: the process of corners.yaml's tt27, ss125, ffm40 at "
      "each temperature: tt = mos_tt/hbt_typ/res_typ, ss = mos_ss/hbt_wcs/res_wcs, ff = mos_ff/hbt_bcs/res_bcs, "
      "nominal rails.")
    a("")
    a("Sizes: " + "; ".join(
        f"{ma} mA: BCML npn13G2 Nx={t['bcml']['nx']} + {t['bcml']['inverter']}, C3MOS NMOS "
        f"{t['c3mos']['wsw']}/0.13u + {t['c3mos']['inverter']}, R_L {bench.r_load(ma):.0f} Ω "
        f"(rppd w={ctx['cal'][ma]['w']*1e6:.1f}u l={ctx['cal'][ma]['l']*1e6:.3f}u), tail "
        f"{t['tail']['wt']}/{d['tail']['lt']} ({t['tail']['ngt']} fingers), Ib {ctx['cal'][ma]['ib']*1e6:.2f} µA"
        for ma, t in d["tails"].items()) + ".")
    a("")
    for kind, title in (("bcml", "BCML tap"), ("c3mos", "C3MOS tap")):
        a(f"## {title}")
        a("")
        a("| C_L | I_tail set | T (°C) | corner | swing (mVppd) | I_tail (mA) | rise (ps) | fall (ps) | tpd (ps) | "
          "max rate (Gb/s) |")
        a("|---|---|---|---|---|---|---|---|---|---|")
        for ma in d["tails"]:
            for cl in ctx["loads"]:
                for T in ctx["temps"]:
                    for cn, c in corners_for_tables().items():
                        case = Case(kind, ma, cl, Corner(c.mos, c.hbt, c.res, T))
                        r = res.get(("edge", case))
                        if r is None:
                            a(f"| {cl*1e15:.0f} fF | {ma} mA | {T:g} | {cn} | failed | | | | | |")
                            continue
                        mr = res.get(("rate", case))
                        rate = "—" if c != bench.TT27 else ("failed" if mr is None else
                                                      (f"{mr['rate']/1e9:.1f}" if mr['rate'] == mr['rate'] else "n/a"))
                        a(f"| {cl*1e15:.0f} fF | {ma} mA | {T:g} | {cn} | {r['swing']*1e3:.0f} | {r['itail']*1e3:.3f} | "
                          f"{ps(r['rise'])} | {ps(r['fall'])} | {ps(r['tpd'])} | {rate} |")
        a("")
    # Table 1
    a("## “A Low Switching Time BiCMOS CML Transmitter” Table 1 beside ours (tt27: typical, 27 °C)")
    a("")
    a("Rise/fall = the larger of the 20–80 % rise and fall (the paper does not state its thresholds). "
      f"\"Unmatched\": both taps driven by {UNMATCHED} (the paper's non-optimal columns); \"optimal\": the "
      "pre-driver of design.yaml (chosen from a sweep of gtl_inv_4/8 and the switch size). Improvement = "
      "(C3MOS − BCML)/C3MOS at equal swing (600 mVppd) and equal tail current.")
    a("")
    a("| C_L, I_SS | paper C3MOS | paper BCML | paper opt. C3MOS | paper opt. BCML | ours C3MOS | ours BCML | "
      "ours opt. C3MOS | ours opt. BCML | improvement unmatched (paper / ours) | improvement optimal (paper / ours) |")
    a("|---|---|---|---|---|---|---|---|---|---|---|")
    for (clf, ma), pv in PAPER_T1.items():
        cl = clf * 1e-15
        def rf(kind, inv):
            r = res.get(("edge", Case(kind, ma, cl, bench.TT27, inv)))
            return None if r is None else max(r["rise"], r["fall"])
        uc, ub = rf("c3mos", UNMATCHED), rf("bcml", UNMATCHED)
        oc, ob = rf("c3mos", None), rf("bcml", None)
        imp = lambda c, b: "—" if c is None or b is None else f"{(c-b)/c:+.0%}"
        a(f"| {clf} fF, {ma} mA | {pv[0]} | {pv[1]} | {pv[2]} | {pv[3]} | {ps(uc)} | {ps(ub)} | {ps(oc)} | {ps(ob)} | "
          f"{(pv[0]-pv[1])/pv[0]:+.0%} / {imp(uc, ub)} | {(pv[2]-pv[3])/pv[2]:+.0%} / {imp(oc, ob)} |")
    a("")
    # eq 2
    a("## “A Low Switching Time BiCMOS CML Transmitter” eq. (2) estimate vs simulation (tt27: typical, 27 °C, BCML switch with ideal base drive)")
    a("")
    for ma, p in ctx["eq_p"].items():
        a(f"- {ma} mA, Nx={p['nx']}: g_m {p['gm']*1e3:.1f} mS, C_be {p['cbe']*1e15:.1f} fF, C_bci {p['cbci']*1e15:.2f} fF, "
          f"C_bcx {p['cbcx']*1e15:.2f} fF, C_cs {p['ccs']*1e15:.1f} fF, r_c {p['rc']:.1f} Ω, r_b {p['rb']:.1f} Ω, "
          f"r_e {p['re']:.1f} Ω (device +{p['dt']:.1f} K self-heating), R_C {p['r_load']:.1f} Ω")
    a("")
    a("| I_tail | C_L | N | eq. (2) (ps) | of which R_C·C_L | of which N·(r_c+R_C)(C_bc+C_cs) | simulated (ps) | estimate / simulated |")
    a("|---|---|---|---|---|---|---|---|")
    for ma in d["tails"]:
        for cl in ctx["loads"]:
            for n in (1, 3, 6):
                r = res.get(("eq2", (ma, cl, n)))
                if r is None:
                    a(f"| {ma} mA | {cl*1e15:.0f} fF | {n} | failed | | | | |")
                    continue
                e = r["est"]
                a(f"| {ma} mA | {cl*1e15:.0f} fF | {n} | {e['tau']*1e12:.1f} | {e['t_l']*1e12:.1f} | {e['t_n']*1e12:.1f} | "
                  f"{r['sim']*1e12:.1f} | {e['tau']/r['sim']:.2f} |")
    a("")
    a("“A Low Switching Time BiCMOS CML Transmitter” reports eq. (2) over-estimating by about 50 % at N = 1; here the N = 1 ratio is in the rows above. "
      "The N term grows much faster in eq. (2) than in simulation: most of npn13G2's C_cs is the kit's substrate "
      "capacitor behind R_sub (400 Ω), which the formula takes as a plain capacitor at the collector.")
    a("")
    # “A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane applications”
    f3 = d["fir3"]
    a("## “A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane applications” swing formulas (three taps into one load pair)")
    a("")
    a(f"Taps (BCML): " + ", ".join(f"{t['name']} {t['ma']} mA ({t['design']} mA design)" for t in f3["taps"]) +
      f"; on-chip rppd R_L = {f3['r_l']} Ω per side plus an ideal far-end {f3['r_l']} Ω per side to vcc; UI "
      f"{f3['ui']}. I_tail = I_pre + I_main + I_post (simulated tail currents), R_L,eff = 2·(R_on ∥ R_far) with "
      "R_on from the corner's rppd probe; V = single-ended amplitude = differential / 2, measured as "
      "(vd(010) − vd(101))/4 and (vd(111) − vd(000))/4 at ¾ of the bit. See taps/fir.py for the reading of the paper.")
    a("")
    a("| corner | I_pre / I_main / I_post (mA) | V_010 sim (mV) | R_L·I_tail/4 (mV) | error | V_111 sim (mV) | "
      "R_L(I_tail/4 − I_pre/2 − I_post/2) (mV) | error | P static (mW) | ΣI_tap·vcc (mW) | error |")
    a("|---|---|---|---|---|---|---|---|---|---|---|")
    for c in (bench.TT27, bench.SS125, bench.FFM40):
        r = res.get(("fir", (c,)))
        if r is None:
            a(f"| {c.name} | failed |||||||||| ")
            continue
        cu = r["currents"]
        a(f"| {c.name} | {cu['pre']*1e3:.3f} / {cu['main']*1e3:.3f} / {cu['post']*1e3:.3f} | {r['v010']*1e3:.1f} | "
          f"{r['f010']*1e3:.1f} | {r['err010']:+.1%} | {r['v111']*1e3:.1f} | {r['f111']*1e3:.1f} | {r['err111']:+.1%} | "
          f"{r['p_static']*1e3:.2f} | {r['p_taps']*1e3:.2f} | {r['err_p']:+.1%} |")
    a("")
    # tail
    a("## Tail source with bias mirror (taps/circuits/tail_reg.sp)")
    a("")
    a("DC sweep of the tail alone (its drain forced from 0 to 0.7 V). Compliance = lowest drain voltage from which the "
      "current stays within 5 % of its value at 0.3 V (up to 0.6 V). Bias draw = the mirror and OTA current from vcc.")
    a("")
    a("| I_tail set | corner (rails) | I at 0.3 V (mA) | vs set | compliance (V) | output conductance (µS) | bias draw from vcc (µA) |")
    a("|---|---|---|---|---|---|---|")
    for ma in d["tails"]:
        for c in ctx["tail_corners"]:
            r = res.get(("tail", (ma, c)))
            if r is None:
                a(f"| {ma} mA | {c.name} | failed | | | | |")
                continue
            a(f"| {ma} mA | {c.name} | {r['i03']*1e3:.3f} | {r['i03']/(ma*1e-3)-1:+.1%} | {r['compliance']:.3f} | "
              f"{r['gout']*1e6:.1f} | {r['i_bias']*1e6:.1f} |")
    a("")
    a("The emitter of the inverter-driven pair sits at vdd − V_BE, 0.05–0.5 V over PVT (lowest at −40 °C with vdd −10 %); "
      "below the compliance the tail current drops (see the corners report, where those corners show it).")
    a("")
    a("## rppd termination (taps/circuits/term_rppd.sp)")
    a("")
    a("| load | res corner | " + " | ".join(f"{T:g} °C".replace("-", "−") for T in TERM_TEMPS) + " |")
    a("|---|---|---|---|---|")
    for ma in d["tails"]:
        for rc in ("res_bcs", "res_typ", "res_wcs"):
            vals = [res.get(("term", (ma, rc, T))) for T in TERM_TEMPS]
            a(f"| {bench.r_load(ma):.0f} Ω ({ma} mA) | {rc} | " +
              " | ".join("failed" if v is None else f"{v['r']:.1f} Ω" for v in vals) + " |")
    a("")
    if errors:
        a("## Jobs that failed")
        a("")
        for e in errors:
            a(f"- {e}")
        a("")
    from gtl.reportfresh import write_if_changed
    write_if_changed(REPORT, "\n".join(L) + "\n")


def main():
    from gtl import jobs as J
    procs = int(os.environ.get("GTL_TAPS_PROCS", 0)) or J.workers()
    t0 = time.time()
    print(f"taps: tables on {procs} processes (GTL_TAPS_PROCS), logs of failed jobs in the lines below", flush=True)
    res, errors, ctx = run(procs, log=lambda s: print(s, flush=True))
    write_report(res, errors, ctx, time.time() - t0, procs)
    print(f"taps: wrote {REPORT.relative_to(bench.ROOT)} in {(time.time()-t0)/60:.1f} min"
          + (f"; {len(errors)} job(s) FAILED" if errors else ""), flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
