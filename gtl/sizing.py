"""Pre-driver sizing sweep: which inverter W (and P/N ratio) should drive an npn13G2 base.

Bench (corners.yaml's tt27: 27 C, kit models mos_tt / hbt_typ): two complementary minimum-length inverters
(L = 0.13 um, Wn = ng x wn_finger, Wp = ratio x Wn), each driven by a fixed inverter (Wn 1.48 um,
Wp 1.92 um) that takes ideal 50 ps ramps, so that a larger pre-driver pays for its input load; each driving one
base of an npn13G2 differential current switch (Nx = 1, 2, 4) with an NMOS tail (mirror-biased
for 2 mA per emitter) and a 300 mV collector swing into 20 fF per side; VDD = VCC = 1.2 V.
Measured: the base-drive edge (20-80 % of the base swing) and the switch's differential output
edge (20-80 %), and the inverter input capacitance (the load it puts on the stage before).

    python -m gtl.sizing [--jobs N]     writes reports/sizing.md and build/sizing/sizing.png

Choice rule (stated, applied by code): drive N has N fingers of one finger geometry (Wn per
finger, Wp/Wn) shared by the family.  For each Nx the pre-driver is the smallest drive whose
switch output edge meets 20 ps (0.2 UI at 10 Gb/s); the geometry chosen is the one with the least
summed delay (fixed stage's input -> switch differential output) over Nx = 1, 2, 4 at those
drives.  Drives not picked by an Nx (drive 1) keep the geometry and serve the stages before.
"""
from __future__ import annotations

import argparse
import itertools
import math
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import spice
from .corners import corner
from .env import BUILD, ROOT

BENCH = corner("tt27")        # corners.yaml: mos_tt / hbt_typ, 27 C

NGS = (1, 2, 4, 8)
WN_F = (0.74, 0.96)           # NMOS finger width (the row allows up to 0.96 um)
RATIOS = (1.0, 1.3, 1.6)      # Wp/Wn (PMOS finger capped at 1.24 um by the row)
NXS = (1, 2, 4)
I_EMITTER = 2e-3              # tail current per emitter (close to peak fT, see notes)
SWING = 0.30
CL = 20e-15
WP_F_MAX = 1.24


def wp_finger(wnf, ratio):
    """PMOS finger width: ratio x Wn finger, capped by the row, floored to the 10 nm grid."""
    return math.floor(round(min(ratio * wnf, WP_F_MAX) * 100, 6)) / 100


def deck(ng, wnf, ratio, nx):
    wn = ng * wnf
    wp = wp_finger(wnf, ratio) * ng
    itail = I_EMITTER * nx
    rl = SWING / itail
    wt = 10e-6 * nx * 4        # tail NMOS: 40 um per emitter, L = 0.3 um, mirror 1:8
    return f"""* sizing ng={ng} wnf={wnf} ratio={ratio} nx={nx}
{spice.model_lines(BENCH.mos, BENCH.hbt)}
.temp {BENCH.temp:g}
.param per=800p tr=50p
VDD vdd 0 1.2
VCC vcc 0 1.2
Vi0  i0  0 pulse(1.2 0 100p tr tr 'per/2-tr' per)
Vi0b i0b 0 pulse(0 1.2 100p tr tr 'per/2-tr' per)
* the stage before: a fixed inverter (Wn 1.48 um, Wp 1.92 um), so a bigger pre-driver costs delay
XP0 in i0 vdd vdd sg13_lv_pmos w=1.92u l=0.13u ng=2
XN0 in i0 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0b inb i0b vdd vdd sg13_lv_pmos w=1.92u l=0.13u ng=2
XN0b inb i0b 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
XP1 bp inb vdd vdd sg13_lv_pmos w={wp:.3f}u l=0.13u ng={ng}
XN1 bp inb 0 0 sg13_lv_nmos w={wn:.3f}u l=0.13u ng={ng}
XP2 bn in vdd vdd sg13_lv_pmos w={wp:.3f}u l=0.13u ng={ng}
XN2 bn in 0 0 sg13_lv_nmos w={wn:.3f}u l=0.13u ng={ng}
XQp outp bp e 0 npn13G2 Nx={nx}
XQn outn bn e 0 npn13G2 Nx={nx}
RLp vcc outp {rl:.2f}
RLn vcc outn {rl:.2f}
CLp outp 0 {CL:.3e}
CLn outn 0 {CL:.3e}
Iref vdd g {itail / 8:.4e}
XMr g g 0 0 sg13_lv_nmos w={wt / 8 * 1e6:.3f}u l=0.3u
XMt e g 0 0 sg13_lv_nmos w={wt * 1e6:.3f}u l=0.3u
Vmi in inm 0
.control
set wr_singlescale
tran 0.5p 2.0n
wrdata out.txt v(i0) v(bp) v(outp) v(outn) i(VDD)
.endc
.end
"""


def edge(t, y, t0, t1, rising):
    """20-80 % time of y between its settled levels, first crossing after t0 (and before t1)."""
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    lo, hi = (yy[0], yy[-1]) if rising else (yy[-1], yy[0])
    a, b = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    def cross(level):
        s = np.sign(yy - level)
        idx = np.where(np.diff(s) != 0)[0]
        if not len(idx):
            return np.nan
        i = idx[0]
        return tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i])
    return abs(cross(b) - cross(a)), cross(0.5 * (lo + hi))


def run_point(args):
    ng, wnf, ratio, nx = args
    r = spice.run(deck(ng, wnf, ratio, nx), tag=f"sizing ng={ng} wnf={wnf} r={ratio} nx={nx}")
    d = r["data"]["out.txt"]
    t, vin, vb, vp, vn, idd = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4], d[:, 5]
    vd = vp - vn
    per = 800e-12
    # second period: i0 falls at 0.9 ns -> in rises, inb falls -> bp rises -> outp falls (vd falls)
    t_r = 100e-12 + per
    b_r, tb = edge(t, vb, t_r, t_r + per / 2, rising=True)
    o_f, to = edge(t, vd, t_r, t_r + per / 2, rising=False)
    b_f, _ = edge(t, vb, t_r + per / 2, t_r + per, rising=False)
    o_r, _ = edge(t, vd, t_r + per / 2, t_r + per, rising=True)
    tin = t_r + 25e-12
    swing = float(np.max(vd[t > per]) - np.min(vd[t > per]))
    return dict(ng=ng, wnf=wnf, ratio=ratio, nx=nx, wn=round(ng * wnf, 3),
                wp=round(wp_finger(wnf, ratio) * ng, 3),
                base_edge_ps=1e12 * max(b_r, b_f), out_edge_ps=1e12 * max(o_r, o_f),
                tpd_ps=1e12 * (to - tin), swing_v=swing)


EDGE_BUDGET_PS = 20.0          # 0.2 UI at 10 Gb/s: the switch output edge a pre-driver must reach


def choose(rows):
    """One finger geometry for the whole family, one drive per HBT size (rule in the module doc)."""
    best_geo, best_score, best_map = None, float("inf"), None
    for wnf, ratio in itertools.product(WN_F, RATIOS):
        mapping, score = {}, 0.0
        for nx in NXS:
            pts = sorted([r for r in rows if r["nx"] == nx and r["wnf"] == wnf and r["ratio"] == ratio],
                         key=lambda r: r["ng"])
            ok = [r for r in pts if r["out_edge_ps"] <= EDGE_BUDGET_PS]
            pick = ok[0] if ok else pts[-1]
            mapping[nx] = pick
            score += pick["tpd_ps"] + (1e3 if not ok else 0.0)
        if score < best_score - 1e-9:
            best_geo, best_score, best_map = (wnf, ratio), score, mapping
    chosen = {}
    for nx, r in best_map.items():
        chosen.setdefault(r["ng"], dict(r, best_ps=min(x["tpd_ps"] for x in rows if x["nx"] == nx)))
    wnf, ratio = best_geo
    for ng in NGS:
        if ng not in chosen:
            chosen[ng] = dict(ng=ng, wnf=wnf, ratio=ratio, nx=None, wn=round(ng * wnf, 3),
                              wp=round(wp_finger(wnf, ratio) * ng, 3))
    return chosen


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", type=int, default=None, help="most at once (default NPROC, within make's slots)")
    a = ap.parse_args(argv)
    pts = list(itertools.product(NGS, WN_F, RATIOS, NXS))
    t0 = time.time()
    from .jobs import imap
    got = {}
    for i, (j, r) in enumerate(imap(run_point, pts, a.jobs), 1):
        got[j] = r
        print(f"[sizing {i}/{len(pts)}] ng={r['ng']} wnf={r['wnf']} ratio={r['ratio']} Nx={r['nx']}: "
              f"base {r['base_edge_ps']:.1f} ps, out {r['out_edge_ps']:.1f} ps", flush=True)
    rows = [got[j] for j in range(len(pts))]
    ch = choose(rows)
    out = BUILD / "sizing"
    out.mkdir(parents=True, exist_ok=True)
    (out / "sizing.json").write_text(json.dumps({"rows": rows, "chosen": ch}, indent=1))
    plot(rows, ch, out / "sizing.png")
    lines = ["# Pre-driver sizing sweep (generated by `make sizing`, gtl/sizing.py)", "",
             "Bench: tt27 (mos_tt / hbt_typ, 27 C), VDD = VCC = 1.2 V; complementary inverters (L = 0.13 um), each fed by a fixed "
             "inverter (Wn 1.48 / Wp 1.92 um) taking 50 ps ramps, drive the bases of an npn13G2 pair (Nx = 1, 2, 4) with an NMOS mirror tail at 2 mA "
             "per emitter, 300 mV swing, 20 fF per collector. Edges are 20-80 %, worst of rise/fall; delay is "
             "from the fixed stage's input to the differential output crossing. "
             "Plot: build/sizing/sizing.png.", "",
             "| Nx | ng | Wn/finger | Wp/Wn | Wn (um) | Wp (um) | base edge (ps) | output edge (ps) | tpd (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (r["nx"], r["wn"] + r["wp"])):
        lines.append(f"| {r['nx']} | {r['ng']} | {r['wnf']} | {r['ratio']} | {r['wn']} | {r['wp']} | "
                     f"{r['base_edge_ps']:.1f} | {r['out_edge_ps']:.1f} | {r['tpd_ps']:.1f} |")
    lines += ["", "## Choice (smallest drive meeting a 20 ps output edge; one finger geometry for the family)", "",
              "| cell | serves | ng | Wn (um) | Wp (um) | delay (ps) | best delay in sweep (ps) | output edge (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    for drive in (1, 2, 4, 8):
        c = ch[drive]
        serves = f"Nx = {c['nx']}" if c["nx"] else "stages before the pre-driver"
        f = lambda k: f"{c[k]:.1f}" if c["nx"] else "-"  # noqa: E731
        lines.append(f"| gtl_inv_{drive} | {serves} | {c['ng']} | {c['wn']} | {c['wp']} | {f('tpd_ps')} | "
                     f"{f('best_ps')} | {f('out_edge_ps')} |")
    lines += ["", f"Sweep: {len(pts)} ngspice runs in {time.time() - t0:.0f} s with {a.jobs} jobs.", ""]
    rep = ROOT / "reports" / "sizing.md"
    from .reportfresh import write_if_changed
    write_if_changed(rep, "\n".join(lines))
    print(f"sizing: wrote {rep}")
    for d in (1, 2, 4, 8):
        print(f"  gtl_inv_{d}: ng={ch[d]['ng']} wn={ch[d]['wn']}u wp={ch[d]['wp']}u")
    return 0


def plot(rows, ch, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(10, 4))
    for nx, col in zip(NXS, ("C0", "C1", "C2")):
        for ratio, mk in zip(RATIOS, ("o", "s")):
            pts = sorted([r for r in rows if r["nx"] == nx and r["ratio"] == ratio], key=lambda r: r["wn"])
            w = [r["wn"] for r in pts]
            axs[0].plot(w, [r["tpd_ps"] for r in pts], mk + "-", color=col, label=f"Nx={nx} Wp/Wn={ratio}")
            axs[1].plot(w, [r["base_edge_ps"] for r in pts], mk + "-", color=col)
    for d in (1, 2, 4, 8):
        c = ch[d]
        if not c["nx"]:
            continue
        axs[0].plot([c["wn"]], [c["tpd_ps"]], "k*", ms=14)
    axs[0].set_xscale("log"); axs[1].set_xscale("log")
    axs[0].set_xlabel("Wn total (um)"); axs[1].set_xlabel("Wn total (um)")
    axs[0].set_ylabel("delay, stage input -> switch output (ps)"); axs[1].set_ylabel("base edge 20-80 % (ps)")
    axs[0].legend(fontsize=7)
    axs[0].set_title("delay through pre-driver and switch (* = chosen)")
    axs[1].set_title("base-drive edge")
    fig.tight_layout()
    tmp = str(path) + ".tmp.png"
    fig.savefig(tmp, dpi=110)
    Path(tmp).replace(path)


if __name__ == "__main__":
    sys.exit(main())
