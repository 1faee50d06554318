"""“A Low Switching Time BiCMOS CML Transmitter”, eq. (2): the pencil-and-paper BCML propagation delay, coded from extracted values and
only *compared* with simulation (never used to pass or fail anything).

  tau_PD ~ 0.69 * [ (r_c + r_b)/(1 + g_m r_e) * C_be
                    + r_b C_bci (1 + g_m (r_c + R_C)/(1 + g_m r_e))
                    + N (r_c + R_C)(C_bci + C_bcx + C_cs)
                    + R_C C_L ]                                     (as printed in “A Low Switching Time BiCMOS CML Transmitter”)

Extraction (ngspice op of the ON device of the tap at its tail current, VBIC level 9 of the kit):
  g_m  = @q[gm];  C_be = @q[cbe] + @q[cbex];  C_bci = @q[cbc];
  C_bcx = @q[cbcx] + @q[cbep]  (extrinsic B-C: VBIC's parasitic-transistor emitter junction sits on the
          extrinsic base-collector);
  C_cs = @q[cbcp] + Csub       (VBIC's parasitic B-C junction is the collector-substrate junction, plus
          the kit subcircuit's explicit substrate capacitor);
  r_c = rcx + rci, r_b = rbx + rbi, r_e = re  from showmod, scaled to the device temperature
          (ambient + self-heating rise, the model's thermal node) with the card's xrc, xrb, xre;
  R_C  = the rppd load at the corner (bench probe), C_L = the bench load, N = taps on the load.
Simulation: the same switch with *ideal* base drive (complementary 0 <-> vdd ramps, 10 ps), N-1 idle
pairs hanging on the same outputs; delay = base crossing -> differential output 50 %.
"""
from __future__ import annotations

import re

import numpy as np

from gtl import spice
from taps import bench
from taps.bench import Case, Corner, fmt

# model-card temperature exponents (sg13g2_hbt_mod.lib, npn13G2)
XRC, XRB, XRE = 0.245, 0.90, -0.42


def extract(ma: int, corner: Corner = bench.TT27) -> dict:
    """Small-signal parameters of the ON npn13G2 of the BCML tap at its operating point."""
    d = bench.design()["tails"][ma]["bcml"]
    vcc, vdd = bench.rails(corner)
    net = bench.header(corner)
    # static state: dp = 0 -> base of Qp high -> Qp ON (carries the tail), Qn off
    net += "Vdp dp 0 0\nVdn dn 0 {}\n".format(fmt(vdd))
    net += bench.tap_instance("bcml", ma, "tap", "outp", "outn", "dp", "dn", "e")
    net += bench.tail_instance(ma, "tail", "e", "ib")
    net += bench.term_instance(ma, "term", "outp", "outn")
    net += bench.rl_probe(ma).replace(".meas tran i_rlprobe avg i(vrlprobe)\n", "")
    q = "@q.xtap.xqp.qnpn13g2"
    names = ["gm", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "ic"]
    ctl = [".control", "op"]
    for n in names:
        ctl.append(f"let p_{n} = {q}[{n}]")
        ctl.append(f"print p_{n}")
    ctl += ["let p_csub = @c.xtap.xqp.csub[capacitance]", "print p_csub",
            "let p_dt = v(xtap.xqp.t)", "print p_dt",
            "let p_vce = v(outp) - v(e)", "print p_vce",
            "let p_irl = -i(vrlprobe)", "print p_irl",
            f"showmod q.xtap.xqp.qnpn13g2 : rcx rci rbx rbi re", ".endc", ".end"]
    r = spice.run(net + "\n".join(ctl) + "\n", files=bench.circuit_files(), tag=f"eq2 extract {ma}mA")
    m = {k[2:]: v for k, v in r["meas"].items() if k.startswith("p_")}
    mod = {}
    for k in ("rcx", "rci", "rbx", "rbi", "re"):
        mm = re.search(rf"^\s*{k}\s+([-+0-9.eE]+)\s*$", r["log"], re.M)
        if not mm:
            raise spice.SpiceError(f"eq2: no model parameter {k} in showmod output")
        mod[k] = float(mm.group(1))
    tdev = corner.temp + m["dt"] + 273.15
    tr = tdev / (27.0 + 273.15)
    return dict(
        gm=m["gm"], ic=m["ic"], vce=m["vce"], dt=m["dt"],
        cbe=m["cbe"] + m["cbex"], cbci=m["cbc"], cbcx=m["cbcx"] + m["cbep"], ccs=m["cbcp"] + m["csub"],
        rc=(mod["rcx"] + mod["rci"]) * tr ** XRC, rb=(mod["rbx"] + mod["rbi"]) * tr ** XRB,
        re=mod["re"] * tr ** XRE, r_load=0.3 / abs(m["irl"]), nx=d["nx"])


def tau_eq2(p: dict, rc_load: float, cl: float, n: int) -> dict:
    gre = 1 + p["gm"] * p["re"]
    terms = dict(
        t_be=(p["rc"] + p["rb"]) / gre * p["cbe"],
        t_bc=p["rb"] * p["cbci"] * (1 + p["gm"] * (p["rc"] + rc_load) / gre),
        t_n=n * (p["rc"] + rc_load) * (p["cbci"] + p["cbcx"] + p["ccs"]),
        t_l=rc_load * cl,
    )
    terms = {k: 0.69 * v for k, v in terms.items()}
    terms["tau"] = sum(terms.values())
    return terms


def sim_delay(ma: int, cl: float, n: int, corner: Corner = bench.TT27, edge: float = 10e-12) -> float:
    """Ideal-drive delay: bases from ideal complementary ramps, N-1 idle pairs on the same outputs."""
    d = bench.design()["tails"][ma]["bcml"]
    vcc, vdd = bench.rails(corner)
    ui, t0 = 150e-12, 100e-12
    bits = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
    net = bench.header(corner)
    # base of Qp follows NOT data (tap polarity: outp follows data), base of Qn follows data
    net += f"Vbp bp 0 {bench.pwl(bits, ui, t0, edge, vdd, invert=True)}\n"
    net += f"Vbn bn 0 {bench.pwl(bits, ui, t0, edge, vdd)}\n"
    net += f"XQp outp bp e 0 npn13G2 Nx={d['nx']}\nXQn outn bn e 0 npn13G2 Nx={d['nx']}\n"
    for k in range(n - 1):
        net += f"XQip{k} outp 0 0 0 npn13G2 Nx={d['nx']}\nXQin{k} outn 0 0 0 npn13G2 Nx={d['nx']}\n"
    net += bench.tail_instance(ma, "tail", "e", "ib")
    net += bench.term_instance(ma, "term", "outp", "outn")
    net += f"CLp outp 0 {fmt(cl)}\nCLn outn 0 {fmt(cl)}\n"
    tstop = t0 + len(bits) * ui
    net += (f".control\nset wr_singlescale\ntran 0.2p {fmt(tstop)} 0 0.2p\n"
            "wrdata sw.txt v(bp) v(bn) v(outp) v(outn)\n.endc\n.end\n")
    r = spice.run(net, files=bench.circuit_files(), tag=f"eq2 sim {ma}mA {cl*1e15:.0f}fF N={n}")
    a = r["data"]["sw.txt"]
    t, vb, vd = a[:, 0], a[:, 1] - a[:, 2], a[:, 3] - a[:, 4]
    hi = np.median(vd[(t > t0 + 3 * ui) & (t < t0 + 4 * ui)])
    lo = np.median(vd[(t > t0 + 5 * ui) & (t < t0 + 6 * ui)])
    mid = 0.5 * (hi + lo)
    ds = []
    for i, rising in ((6, True), (4, False)):           # output rises at bit 6 (data 0->1), falls at bit 4
        w = (t > t0 + (i - 0.5) * ui) & (t < t0 + (i + 1.5) * ui)
        tb = bench.crossings(t[w], vb[w], 0.0, not rising)   # bp-bn falls when data rises
        to = bench.crossings(t[w], vd[w], mid, rising)
        ds.append(to[0] - tb[0])
    return float(np.mean(ds))


def table(loads=None, ns=(1, 3, 6), log=print) -> list[dict]:
    d = bench.design()
    loads = loads or [bench.si(c) for c in d["loads"]]
    rows = []
    for ma in d["tails"]:
        p = extract(ma)
        log(f"  eq2 extract {ma} mA: gm {p['gm']*1e3:.1f} mS, Cbe {p['cbe']*1e15:.1f} fF, Cbci {p['cbci']*1e15:.2f} fF, "
            f"Cbcx {p['cbcx']*1e15:.2f} fF, Ccs {p['ccs']*1e15:.1f} fF, rc {p['rc']:.1f}, rb {p['rb']:.1f}, "
            f"re {p['re']:.1f} ohm, dT {p['dt']:.1f} K")
        for cl in loads:
            for n in ns:
                est = tau_eq2(p, p["r_load"], cl, n)
                sim = sim_delay(ma, cl, n)
                rows.append(dict(ma=ma, cl=cl, n=n, est=est, sim=sim, ratio=est["tau"] / sim, p=p))
                log(f"  eq2 {ma} mA {cl*1e15:.0f} fF N={n}: estimate {est['tau']*1e12:.1f} ps, "
                    f"simulated {sim*1e12:.1f} ps ({est['tau']/sim:.2f}x)")
    return rows
