"""Our extracted cells against the kit's extracted cells in the SAME ngspice deck.

Point (one stated point, as the kit Liberty index): input and clock ramps 0-100 % = 161 ps
(20-80 % = 96.6 ps, the kit Liberty's 2nd slew index), every output loaded with 10 fF, delays
50 %-50 %.  Corners: corners.yaml's set ci, tt27 = mos_tt 1.20 V 27 C, ss125 = mos_ss 1.08 V 125 C.
Ours: build/cells/<cell>/<cell>.pex.spice (Magic R+C extraction, `make pex`).
Kit:  build/kitcells/<cell>.pex.spice: the kit's own layout (its GDS) through the same Magic flow
(proofs/kitcells.py: gtl/pex.py, magic/pex.tcl; devices checked against the kit CDL).  Both sides
are instances of one deck, driven by the same sources, with the same loads; every instance has its
own VDD source, so each cell's supply energy is integrated on its own.

Measured for each pair:
  * combinational cells (gtl_inv_N vs sg13g2_inv_N, gtl_xor2_1 vs sg13g2_xor2_1): input -> output
    delay for a rising and a falling input (other inputs held as stated per arc);
  * flops (gtl_dfrbp_1/_2, gtl_dfrbpq_1/_2, gtl_sdfrbp_1 vs the kit's sg13g2_ cell of the same name
    after the prefix): CLK -> Q rise and fall
    with D settled 0.7 ns before the edge; setup and hold of D for Q rising and for Q falling, by
    search on CLK->Q push-out: setup = the smallest D-to-CLK lead (50 %-50 %) at which Q still
    takes the new D with CLK->Q at most 10 % above its settled value; hold = the smallest delay of
    a D change after the CLK edge at which Q still takes the old D, within the same 10 %; Q must
    still be at the captured level at the end of the edge's window.  A grid, then points inside the
    bracket (resolution stated in the report); the reported setup and hold are the larger of the two;
  * the 2:1 latch-mux (gtl_sermux2_1 vs sg13g2_mux2_1 + sg13g2_dlhq_1 + sg13g2_inv_1 wired as the
    same function): D0 -> Z (transparent, the mux path), CLK -> Z (retimed bit), setup and hold of D1;
  * energy per output transition: the energy the cell's VDD source delivers over the edge's window,
    less C_L * VDD * dV of each output that rises (the charge its load takes from the supply; a
    falling output returns its charge through VSS);
  * idle clock energy (flops, latch-mux): the energy per clock cycle with CLK toggling and the data
    held so that no output moves (mean of data 0 and 1);
  * settled leakage: the mean over every reachable (inputs, stored bit) state, each instance set
    to its state in the first 2.4 ns and then held for 40 us (Gear integration); power of its VDD
    source and of the input sources held high, averaged over the last 10 us.

    python -m proofs.timing [--corners tt27,ss125] [--only inv,xor,...] [--report reports/logic_vs_kit.md]
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gtl import cells as C
from gtl import corners as K
from gtl import spice
from gtl.env import BUILD, ROOT, EnvError
from gtl.jobs import workers
from gtl.kitref import kit_area
from gtl.pex import PexError
from proofs import kitcells


def bench_corner(name: str) -> dict:
    """A named corner of corners.yaml (K.CornerError names the known ones)."""
    c = K.corner(name)
    return dict(mos=c.mos, vdd=c.vdd, temp=c.temp, label=c.label)


CORNERS = tuple(K.corner_set("ci"))       # the default: tt27, ss125
RAMP = 161e-12            # 0-100 % input ramp (20-80 % = 96.6 ps)
LOAD = 10e-15             # per output
PUSHOUT = 0.10            # setup/hold criterion: CLK->Q <= (1 + PUSHOUT) x settled CLK->Q
JOBS = None               # most ngspice runs at once: NPROC, within make's job slots (gtl/jobs.py)
TLEAK = 40e-6             # leakage run: states set by 2.4 ns, then held (a flop settles in ~20 us)
LEAK_AVG = (30e-6, 40e-6)   # the leakage is the mean over this window ...
LEAK_PREV = (20e-6, 30e-6)  # ... and the report states how far it is from the mean over this one


class TimingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
@dataclass
class Dut:
    """One device under test: a subckt from a netlist file, its port list, and how our pin names
    map onto its ports (identity for kit cells with the kit's pin names)."""
    label: str
    subckt: str
    include: str                     # text of the .include / inline subckt lines
    ports: list
    pinmap: dict = field(default_factory=dict)

    def inst(self, name: str, nets: dict) -> str:
        conn = []
        for p in self.ports:
            ours = next((k for k, v in self.pinmap.items() if v == p), p)
            if ours in nets:
                conn.append(nets[ours])
            elif p in ("VDD", "VSS"):
                conn.append(p)
            else:
                raise TimingError(f"{self.label}: port {p} of {self.subckt} is not driven by the bench")
        return f"X{name} {' '.join(conn)} {self.subckt}"


def _ports(text: str, subckt: str, where: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise TimingError(f"{where}: no .subckt {subckt}")
    return [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


def ours(cell: str) -> Dut:
    c = C.get(cell)
    net = c.build / f"{cell}.pex.spice"
    if not net.is_file():
        raise TimingError(f"{cell}: extracted netlist {net} missing (run `make pex CELL={cell}`)")
    return Dut(f"{cell} (extracted)", cell, f".include {net.resolve()}", _ports(net.read_text(), cell, str(net)))


def kit(cell: str) -> Dut:
    """The kit cell extracted from the kit's GDS (proofs/kitcells.py); there is no fallback."""
    try:
        kitcells.check(cell)
    except kitcells.KitPexError as e:
        raise TimingError(str(e)) from None
    net = kitcells.netlist(cell)
    return Dut(f"{cell} (kit, extracted)", cell, f".include {net.resolve()}", _ports(net.read_text(), cell, str(net)))


KIT_SERMUX_CELLS = ("sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_mux2_1")
KIT_SERMUX = """* kit reference for the 2:1 latch-mux, wired from kit cells (same function as ours):
*   Z = CLK ? latch(D1, transparent while CLK low) : D0
.subckt kit_sermux Z D0 D1 CLK VDD VSS
Xinv ckb CLK VDD VSS sg13g2_inv_1
Xlat d1l D1 ckb VDD VSS sg13g2_dlhq_1
Xmux Z D0 d1l CLK VDD VSS sg13g2_mux2_1
.ends
"""


def kit_sermux(pinmap: dict) -> Dut:
    # pinmap: our pin name -> role (Z, D0, D1, CLK) of the reference subckt
    inc = "\n".join(kit(c).include for c in KIT_SERMUX_CELLS) + "\n" + KIT_SERMUX
    return Dut(" + ".join(KIT_SERMUX_CELLS) + " (kit, extracted)", "kit_sermux", inc,
               ["Z", "D0", "D1", "CLK", "VDD", "VSS"], pinmap)


# ---------------------------------------------------------------------------------------------
def pwl(points: list, vdd: float) -> str:
    """points: [(t_50 %, level 0/1)], starting level at t=0 first; each change is a RAMP centred on t."""
    out = [(0.0, points[0][1] * vdd)]
    lvl = points[0][1]
    for t, v in points[1:]:
        if v == lvl:
            continue
        out.append((t - RAMP / 2, lvl * vdd))
        out.append((t + RAMP / 2, v * vdd))
        lvl = v
    return "PWL(" + " ".join(f"{t:.5e} {x:.4f}" for t, x in out) + ")"


def run_deck(duts_nets: list, sources: dict, probes: list, cor: dict, tstop: float, tag: str,
             keep: Path | None = None, meters: list = (), leak: bool = False):
    """duts_nets: [(Dut, instance name, {our pin: net})]; each instance has its own VDD source
    (net vdd_<instance>) unless its nets name one; sources: {net: PWL points}; probes: nets to
    record (each loaded with LOAD); meters: nets whose source current is recorded ('i:<net>').
    leak: the long Gear run of the leakage states.  Returns (t, {net or 'i:'net: waveform})."""
    vdd = cor["vdd"]
    incs = []
    for d, _, _ in duts_nets:
        for ln in d.include.splitlines():
            if not (ln.startswith(".include") and ln in incs):
                incs.append(ln)
    lines = [f"* {tag}", spice.model_lines(cor["mos"]).strip(), *incs, f".temp {cor['temp']}",
             ".option reltol=1e-3" + (" method=gear" if leak else ""), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    supplies = []
    for d, name, nets in duts_nets:
        nets = {"VDD": f"vdd_{name}", **nets}
        if nets["VDD"] != "VDD" and nets["VDD"] not in supplies:
            supplies.append(nets["VDD"])
            lines.append(f"V_{nets['VDD']} {nets['VDD']} 0 {vdd}")
        lines.append(d.inst(name, nets))
    for net, pts in sources.items():
        lines.append(f"V_{net} {net} 0 {pwl(pts, vdd)}")
    for net in probes:
        if net not in sources:
            lines.append(f"C_{net} {net} 0 {LOAD:.3e}")
    vecs = [(n, f"v({n})") for n in probes] + [("i:" + n, f"i(v_{n})") for n in meters]
    chunks = [vecs[k:k + 40] for k in range(0, len(vecs), 40)]
    lines += [".control", "set wr_singlescale",
              "tran 10n {:.4e} 0 200n".format(tstop) if leak else f"tran 1p {tstop:.4e} 0 10p"]
    lines += [f"wrdata out{k:02d}.txt " + " ".join(v for _, v in ch) for k, ch in enumerate(chunks)]
    lines += [".endc", ".end"]
    r = spice.run("\n".join(lines) + "\n", tag=tag, keep=keep)
    w, t = {}, None
    for k, ch in enumerate(chunks):
        d = r["data"][f"out{k:02d}.txt"]
        t = d[:, 0]
        w.update({n: d[:, 1 + i] for i, (n, _) in enumerate(ch)})
    return t, w


def crossing(t, v, level, after: float, rising: bool, before: float = math.inf) -> float:
    """First time after `after` that v crosses `level` in the given direction (nan if none)."""
    m = (t > after) & (t < before)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return math.nan
    tt, vv = t[idx], v[idx]
    s = (vv >= level) if rising else (vv <= level)
    # the first sample on the far side, preceded by one on the near side
    for k in range(1, len(s)):
        if s[k] and not s[k - 1]:
            t0, t1, v0, v1 = tt[k - 1], tt[k], vv[k - 1], vv[k]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return math.nan


def supply_energy(t, i, vdd: float, a: float, b: float) -> float:
    """Energy (J) a source at vdd delivers over [a, b] (ngspice's i(V) flows into its + node)."""
    tt = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
    return float(-vdd * np.trapezoid(np.interp(tt, t, i), tt))


def internal_energy(t, w, vdd: float, supply: str, outs: list, a: float, b: float) -> float:
    """Supply energy over [a, b] less C_L * VDD * dV of every output that rises (its load's share)."""
    e = supply_energy(t, w["i:" + supply], vdd, a, b)
    for o in outs:
        e -= LOAD * vdd * max(0.0, float(np.interp(b, t, w[o]) - np.interp(a, t, w[o])))
    return e


# ---------------------------------------------------------------------------------------------
# combinational: one deck per corner holding all pairs
COMB_T = (0.5e-9, 2.0e-9, 3.5e-9)     # input rises, falls; stop
def comb_delays(pairs: list, arcs: dict, cor: dict, tag: str) -> dict:
    """pairs: [(key, Dut)]; arcs: key -> (input pin, {static pin: level}, output pin).
    Input rises at 0.5 ns and falls at 2.0 ns.  Returns key -> {'in_rise': s, 'in_fall': s,
    'e_out_rise': J, 'e_out_fall': J} (energy per output transition)."""
    t_r, t_f, tstop = COMB_T
    duts, sources, probes, meta = [], {}, [], {}
    for i, (key, dut) in enumerate(pairs):
        pin, static, out = arcs[key]
        nets = {pin: f"in{i}", out: f"out{i}"}
        for p, lv in static.items():
            nets[p] = "VDD" if lv else "VSS"
        sources[f"in{i}"] = [(0, 0), (t_r, 1), (t_f, 0)]
        duts.append((dut, f"d{i}", nets))
        probes += [f"in{i}", f"out{i}"]
        meta[key] = i
    t, w = run_deck(duts, sources, probes, cor, tstop, tag, meters=[f"vdd_d{i}" for i in meta.values()])
    half = cor["vdd"] / 2
    res = {}
    for key, i in meta.items():
        o = w[f"out{i}"]
        d = {}
        for name, te, nxt in (("in_rise", t_r, t_f), ("in_fall", t_f, tstop)):
            tin = crossing(t, w[f"in{i}"], half, te - RAMP, name == "in_rise", nxt)
            # the output goes the other way when its level before the edge is high
            before = float(np.interp(te - RAMP, t, o))
            tout = crossing(t, o, half, te - RAMP, before < half, nxt)
            d[name] = tout - tin
            d[name + "_out"] = "rise" if before < half else "fall"
            d["e_out_" + d[name + "_out"]] = internal_energy(t, w, cor["vdd"], f"vdd_d{i}", [f"out{i}"],
                                                             te - RAMP, min(nxt - RAMP, tstop))
        res[key] = d
    return res


# ---------------------------------------------------------------------------------------------
# sequential: CLK->Q, setup and hold by push-out, ours and the kit's in one deck
T1, T2 = 1.0e-9, 2.3e-9       # the two capturing CLK rising edges (50 % points)
CLK_PTS = [(0, 0), (T1, 1), (1.65e-9, 0), (T2, 1), (2.95e-9, 0)]
TSTOP = 3.2e-9
SETTLED = 0.7e-9              # the settled data lead; D never changes within 0.6 ns after an edge
E_WIN = 0.5e-9                # an output edge's energy window: RAMP before the CLK edge to E_WIN after
# first grids (both polarities): setup = D-to-CLK lead, hold = CLK-to-D-change delay
GRIDS = {"setup": (-0.05e-9, 0.70e-9, 8), "hold": (-0.45e-9, 0.25e-9, 8)}
GRID2 = 7                     # points inside the bracket found on the first grid
KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


def d_points(kind: str, x: float) -> list:
    """D of one instance. Q rises at T1 (D = 1 captured) and falls at T2 (D = 0 captured); a setup
    instance changes D `x` before its edge, a hold instance changes D back `x` after it."""
    S = SETTLED
    return {"settled": [(0, 0), (T1 - S, 1), (T2 - S, 0)],
            "setup_rise": [(0, 0), (T1 - x, 1), (T2 - S, 0)],
            "setup_fall": [(0, 0), (T1 - S, 1), (T2 - x, 0)],
            "hold_rise": [(0, 0), (T1 - S, 1), (T1 + x, 0)],
            "hold_fall": [(0, 0), (T1 - S, 1), (T2 - S, 0), (T2 + x, 1)]}[kind]


def _nets(pins: dict, static: dict, sources: dict, reset: str | None) -> dict:
    """Nets of the pins every instance of a sequential deck shares (clock, reset, static pins)."""
    nets = {pins["CLK"]: "ck"}
    if reset:
        sources["rb"] = [(0, 0), (0.2e-9, 1)]
        nets[reset] = "rb"
    for p, lv in static.items():
        if isinstance(lv, list):          # a waveform shared by every instance
            sources[f"aux_{p}"] = lv
            nets[p] = f"aux_{p}"
        else:
            nets[p] = "VDD" if lv else "VSS"
    return nets


def seq_run(duts: dict, pins: dict, static: dict, cases: dict, cor: dict, tag: str,
            reset: str | None = "RESET_B") -> dict:
    """duts: {side: Dut}; cases: {side: [(kind, x)]}.  Instance 0 of each side has settled data.
    pins: {'CLK':, 'D':, 'Q':, 'extra_out': {pin: net prefix}} our pin names.  Returns per side
    {'settled': (clk->q rise, fall), 'energy': (J at the Q rise, J at the Q fall), kind: [(x, clk->q)]}."""
    duts_nets, sources, probes = [], {"ck": CLK_PTS}, ["ck"]
    shared = _nets(pins, static, sources, reset)
    extra = pins.get("extra_out", {})
    for side, dut in duts.items():
        for i, (kind, x) in enumerate([("settled", 0.0)] + cases[side]):
            n = f"{side[0]}{i}"
            sources[f"d{n}"] = d_points(kind, x)
            nets = {**shared, pins["D"]: f"d{n}", pins["Q"]: f"q{n}", **{p: f"{e}{n}" for p, e in extra.items()}}
            duts_nets.append((dut, n, nets))
            probes += [f"q{n}"] + [f"{e}{n}" for e in extra.values()]
    t, w = run_deck(duts_nets, sources, probes, cor, TSTOP, tag, meters=[f"vdd_{s[0]}0" for s in duts])
    vdd = cor["vdd"]
    tc1 = crossing(t, w["ck"], vdd / 2, T1 - RAMP, True)
    tc2 = crossing(t, w["ck"], vdd / 2, T2 - RAMP, True)

    def c2q(n, rising):
        tc = tc1 if rising else tc2
        q = w[f"q{n}"]
        tq = crossing(t, q, vdd / 2, tc - 0.05e-9, rising, tc + 0.9e-9)
        # and Q must still be on the captured side at the end of the edge's window (before CLK falls)
        end = float(np.interp(tc + E_WIN, t, q))
        return tq - tc if (end > vdd / 2) == rising else math.nan

    out = {}
    for side in duts:
        n0 = f"{side[0]}0"
        outs = [f"q{n0}"] + [f"{e}{n0}" for e in extra.values()]
        r = {"settled": (c2q(n0, True), c2q(n0, False)), **{k: [] for k in KINDS},
             "energy": tuple(internal_energy(t, w, vdd, f"vdd_{n0}", outs, tc - RAMP, tc + E_WIN) for tc in (T1, T2))}
        for i, (kind, x) in enumerate(cases[side], 1):
            r[kind].append((x, c2q(f"{side[0]}{i}", kind.endswith("rise"))))
        out[side] = r
    return out


def seq_search(duts: dict, pins: dict, static: dict, cor: dict, tag: str, mode: str, reset="RESET_B") -> dict:
    """Per side: setup (mode 'setup', with the settled CLK->Q and its two output edges' energy) or
    hold for Q rise and Q fall by push-out (a grid, then GRID2 points inside each bracket)."""
    kinds = (f"{mode}_rise", f"{mode}_fall")       # one deck each for setup and hold: two smaller decks run faster
    g1 = {k: list(np.linspace(*GRIDS[mode])) for k in kinds}
    grid = {s: [(k, x) for k in kinds for x in g1[k]] for s in duts}
    r1 = seq_run(duts, pins, static, grid, cor, f"{tag} {mode} grid", reset)
    brackets, refine = {}, {}
    passes = lambda k, v, settled: v <= (1 + PUSHOUT) * settled[k.endswith("fall")]   # noqa: E731 (NaN fails)
    for side, r in r1.items():
        settled = r["settled"]
        if any(math.isnan(x) for x in settled):
            raise TimingError(f"{tag} {side}: Q does not switch with settled data (CLK->Q {settled})")
        for k in kinds:
            good = [x for x, v in r[k] if passes(k, v, settled)]
            if not good:
                raise TimingError(f"{tag} {side}: no {k} point up to {g1[k][-1] * 1e12:.0f} ps meets the push-out criterion")
            below = [x for x, _ in r[k] if x < min(good)]     # the point below the smallest pass fails
            if not below:
                raise TimingError(f"{tag} {side}: even {k} = {g1[k][0] * 1e12:.0f} ps passes; widen the grid")
            brackets[side, k] = (max(below), min(good))
        refine[side] = [(k, x) for k in kinds for x in np.linspace(*brackets[side, k], GRID2 + 2)[1:-1]]
    r2 = seq_run(duts, pins, static, refine, cor, f"{tag} {mode} refine", reset)
    out = {}
    for side, r in r1.items():
        settled = r["settled"]
        res = {}
        if mode == "setup":
            res = {"clk_q_rise": settled[0], "clk_q_fall": settled[1], "e_rise": r["energy"][0], "e_fall": r["energy"][1]}
        for k in kinds:
            res[k] = min([brackets[side, k][1]] + [x for x, v in r2[side][k] if passes(k, v, settled)])
        res[mode] = max(res[kinds[0]], res[kinds[1]])
        out[side] = res
    return out


def resolution(mode: str) -> float:
    a, b, n = GRIDS[mode]
    return (b - a) / (n - 1) / (GRID2 + 1)


IDLE_CLK = [(0, 0), (1e-9, 1), (2e-9, 0), (3e-9, 1), (4e-9, 0)]
IDLE_WIN = (3e-9 - RAMP, 5e-9 - RAMP)   # one clock cycle after the first capture


def idle_energy(duts: dict, pins: dict, static: dict, data: list, cor: dict, tag: str, reset="RESET_B") -> dict:
    """Per side: energy per clock cycle with the `data` pins held at 0, then at 1 (mean of the two),
    measured over a cycle after the first capture; an output that moves in it is an error."""
    duts_nets, sources, probes = [], {"ck": IDLE_CLK}, []
    shared = _nets(pins, static, sources, reset)
    outs = [pins["Q"], *pins.get("extra_out", {})]
    for side, dut in duts.items():
        for lv in (0, 1):
            n = f"{side[0]}{lv}"
            nets = {**shared, **{p: "VDD" if lv else "VSS" for p in data}, **{p: f"{p}_{n}" for p in outs}}
            duts_nets.append((dut, n, nets))
            probes += [f"{p}_{n}" for p in outs]
    t, w = run_deck(duts_nets, sources, probes, cor, IDLE_WIN[1], tag, meters=[f"vdd_{n}" for _, n, _ in duts_nets])
    m = (t >= IDLE_WIN[0])
    res = {}
    for side in duts:
        for n in (f"{side[0]}0", f"{side[0]}1"):
            moved = [p for p in outs if np.ptp(w[f"{p}_{n}"][m]) > 0.1 * cor["vdd"]]
            if moved:
                raise TimingError(f"{tag} {side}: {', '.join(moved)} moved in the idle clock cycle")
        res[side] = np.mean([supply_energy(t, w[f"i:vdd_{side[0]}{lv}"], cor["vdd"], *IDLE_WIN) for lv in (0, 1)])
    return res


# ---------------------------------------------------------------------------------------------
# settled leakage: every reachable (inputs, stored bit) state, ours and the kit's in one long run
def leak_states(inputs: list, clock, capture, reset, reach) -> list:
    """[(levels, bit, {pin: PWL points})]: the inputs' levels, the stored bit (captured from the
    `capture` pins at a CLK edge at 1 ns, after the reset is released at 0.2 ns; CLK falls at
    1.6 ns when its level is 0) and the waveforms that set them; every input takes its level at 2.2 ns."""
    out = []
    for lv in itertools.product((0, 1), repeat=len(inputs)):
        lv = dict(zip(inputs, lv))
        for q in ((0, 1) if clock else (0,)):
            if reach and not reach(lv, q):
                continue
            pts = {}
            for p, v in lv.items():
                if not clock:
                    pts[p] = [(0, v)]
                elif p == clock:
                    pts[p] = [(0, 0), (1.0e-9, 1)] + ([] if v else [(1.6e-9, 0)])
                elif p == reset:
                    pts[p] = [(0, 0), (0.2e-9, 1), (2.2e-9, v)]
                else:
                    pts[p] = [(0, q if p in capture else 0), (2.2e-9, v)]
            out.append((lv, q, pts))
    return out


def leakage(pairs: list, cor: dict, tag: str) -> dict:
    """pairs: [(our cell, {side: Dut})].  Returns {(cell, side): (W, relative change from the
    LEAK_PREV mean, number of states)}; a state whose outputs are not the expected ones is an error."""
    duts_nets, sources, probes, meters, plan = [], {}, [], [], []
    vdd = cor["vdd"]
    for ci, (cell, duts) in enumerate(pairs):
        clock, capture, reset, reach, expect = LEAK[cell]
        inputs = [p for p, d in C.get(cell).pins.items() if d in ("input", "clock")]
        states = leak_states(inputs, clock, capture, reset, reach)
        for side, dut in duts.items():
            sup, src = f"vdd_c{ci}{side[0]}", {}
            for j, (lv, q, pts) in enumerate(states):
                n = f"c{ci}{side[0]}{j}"
                nets = {"VDD": sup}
                for p, pp in pts.items():
                    nets[p] = src.setdefault(tuple(pp), f"c{ci}{side[0]}_{p}{len(src)}".lower())
                    sources[nets[p]] = pp
                for p, v in expect(lv, q).items():
                    nets[p] = f"{n}_{p}".lower()
                    probes.append(nets[p])
                duts_nets.append((dut, n, nets))
            high = [net for pp, net in src.items() if pp[-1][1]]       # input sources held high
            meters += [sup] + high
            plan.append((cell, side, sup, high, states, ci))
    t, w = run_deck(duts_nets, sources, probes, cor, TLEAK, tag, meters=meters, leak=True)
    res = {}
    for cell, side, sup, high, states, ci in plan:
        for j, (lv, q, _) in enumerate(states):
            for p, v in LEAK[cell][4](lv, q).items():
                got = float(w[f"c{ci}{side[0]}{j}_{p}".lower()][-1])
                if abs(got - v * vdd) > 0.1 * vdd:
                    raise TimingError(f"{tag}: {cell} {side}: state {lv} bit {q} not reached ({p} = {got:.3f} V)")
        p = [sum(supply_energy(t, w["i:" + n], vdd, a, b) / (b - a) for n in [sup] + high) / len(states)
             for a, b in (LEAK_AVG, LEAK_PREV)]
        res[cell, side] = (p[0], abs(p[0] / p[1] - 1), len(states))
    return res


# ---------------------------------------------------------------------------------------------
# what is compared with what
INV_CELLS = ("gtl_inv_1", "gtl_inv_2", "gtl_inv_4", "gtl_inv_8")
FLOPS = {"gtl_dfrbp_1": ("sg13g2_dfrbp_1", {}),
         "gtl_dfrbp_2": ("sg13g2_dfrbp_2", {}),
         "gtl_dfrbpq_1": ("sg13g2_dfrbpq_1", {}),
         "gtl_dfrbpq_2": ("sg13g2_dfrbpq_2", {}),
         "gtl_sdfrbp_1": ("sg13g2_sdfrbp_1", {"SCE": 0, "SCD": 0})}
XORS = {"gtl_xor2_1": ("sg13g2_xor2_1", ("A", {"B": 0}, "X"))}
# the latch-mux: our cell, its pins in the roles of the reference (Z, D0 = low-phase bit,
# D1 = retimed bit, CLK)
SERMUX = ("gtl_sermux2_1", {"Z": "Z", "D0": "D0", "D1": "D1", "CLK": "CLK"})
def flop_pins(cell: str) -> dict:
    """The pins a flop bench drives and probes: Q_N too where the cell has one (the Q-only flops and
    their kit cells have none)."""
    return {"CLK": "CLK", "D": "D", "Q": "Q", "extra_out": {"Q_N": "qn"} if "Q_N" in C.get(cell).pins else {}}
# leakage states: clock, the pins a stored bit is captured from, reset, which (levels, bit) states
# the cell can be in, and the outputs each state gives
_flop_reach = lambda v, q: v["RESET_B"] or not q            # noqa: E731
_flop_out = lambda v, q: {"Q": q, "Q_N": 1 - q}              # noqa: E731
_flopq_out = lambda v, q: {"Q": q}                           # noqa: E731
LEAK = {**{n: (None, (), None, None, lambda v, q: {"Y": 1 - v["A"]}) for n in INV_CELLS},
        "gtl_xor2_1": (None, (), None, None, lambda v, q: {"X": v["A"] ^ v["B"]}),
        "gtl_dfrbp_1": ("CLK", ("D",), "RESET_B", _flop_reach, _flop_out),
        "gtl_dfrbp_2": ("CLK", ("D",), "RESET_B", _flop_reach, _flop_out),
        "gtl_dfrbpq_1": ("CLK", ("D",), "RESET_B", _flop_reach, _flopq_out),
        "gtl_dfrbpq_2": ("CLK", ("D",), "RESET_B", _flop_reach, _flopq_out),
        "gtl_sdfrbp_1": ("CLK", ("D", "SCD"), "RESET_B", _flop_reach, _flop_out),
        "gtl_sermux2_1": ("CLK", ("D1",), None, lambda v, q: v["CLK"] or q == v["D1"],
                          lambda v, q: {"Z": q if v["CLK"] else v["D0"]})}


def kit_of(cell: str) -> list:
    """The kit cell(s) our cell is compared with."""
    if cell in FLOPS:
        return [FLOPS[cell][0]]
    if cell in XORS:
        return [XORS[cell][0]]
    if cell == SERMUX[0]:
        return ["sg13g2_mux2_1", "sg13g2_dlhq_1"]
    return [C.get(cell).kit_ref]


def kit_cells() -> list:
    """Every kit cell the report simulates (build/kitcells/, make's list)."""
    out = [k for n in (*INV_CELLS, *XORS, *FLOPS) for k in kit_of(n)] + list(KIT_SERMUX_CELLS)
    return list(dict.fromkeys(out))


def kit_dut(cell: str) -> Dut:
    return kit_sermux(dict(SERMUX[1])) if cell == SERMUX[0] else kit(kit_of(cell)[0])


def fmt_ps(x):
    return "n/a" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e12:.0f}"


def fmt3(x, scale):
    """x * scale to three significant digits, no exponent."""
    if x is None or not math.isfinite(x):
        return "n/a"
    v = x * scale
    return f"{v:.{max(0, 2 - math.floor(math.log10(abs(v))))}f}" if v else "0"


def ratio(a, b):
    try:
        return f"{a / b:.2f}"
    except (TypeError, ZeroDivisionError):
        return "-"


def task_inv(corner):
    cor = bench_corner(corner)
    pairs, arcs = [], {}
    for n in INV_CELLS:
        k = C.get(n).kit_ref
        pairs += [(n, ours(n)), (k, kit(k))]
        arcs[n] = arcs[k] = ("A", {}, "Y")
    return "inv", corner, comb_delays(pairs, arcs, cor, f"inverters vs kit {corner}")


def task_xor(corner):
    cor = bench_corner(corner)
    pairs, arcs = [], {}
    for n, (k, arc) in XORS.items():
        pairs += [(n, ours(n)), (k, kit(k))]
        arcs[n] = arcs[k] = arc
    return "xor", corner, comb_delays(pairs, arcs, cor, f"xor vs kit {corner}")


def task_flop(cell, corner, mode):
    """mode 'setup': CLK->Q, setup, edge and idle clock energy; 'hold': hold."""
    cor = bench_corner(corner)
    k, static = FLOPS[cell]
    duts = {"ours": ours(cell), "kit": kit(k)}
    pins = flop_pins(cell)
    r = seq_search(duts, pins, static, cor, f"{cell} vs {k} {corner}", mode)
    if mode == "setup":
        idle = idle_energy(duts, pins, static, ["D"], cor, f"{cell} vs {k} idle clock {corner}")
        for side in duts:
            r[side]["idle"] = idle[side]
    return ("flop", cell), corner, r


def task_sermux(corner, mode):
    """mode 'setup': D0->Z, CLK->Z, setup of D1, edge and idle clock energy; 'hold': hold of D1."""
    cor = bench_corner(corner)
    name, roles = SERMUX
    duts = {"ours": ours(name), "kit": kit_dut(name)}
    pin = {r: p for p, r in roles.items()}   # role -> our pin
    # CLK -> Z with the retimed bit: D1 is the 'D' of a flop-like setup and hold search
    # D0 is 0 through the first capture (Z rises at T1 to the retimed D1 = 1) and 1 in the low
    # phase before T2 (Z high, then falls at T2 to the retimed D1 = 0)
    pins = {"CLK": pin["CLK"], "D": pin["D1"], "Q": pin["Z"]}
    r = seq_search(duts, pins, {pin["D0"]: [(0, 0), (1.9e-9, 1)]}, cor, f"{name} vs kit CLK->Z {corner}", mode, reset=None)
    if mode == "setup":
        # D0 -> Z while CLK is low (transparent mux path): D1 held 0, CLK held 0
        arc = (pin["D0"], {pin["CLK"]: 0, pin["D1"]: 0}, pin["Z"])
        comb = comb_delays(list(duts.items()), {s: arc for s in duts}, cor, f"{name} vs kit D0->Z {corner}")
        idle = idle_energy(duts, pins, {}, [pin["D0"], pin["D1"]], cor, f"{name} vs kit idle clock {corner}", reset=None)
        for side in duts:
            r[side].update(idle=idle[side], d0_z_rise=comb[side]["in_rise"], d0_z_fall=comb[side]["in_fall"],
                           e_d0_rise=comb[side]["e_out_rise"], e_d0_fall=comb[side]["e_out_fall"])
    return ("sermux", name), corner, r


def task_leak(cells, corner):
    cor = bench_corner(corner)
    pairs = [(n, {"ours": ours(n), "kit": kit_dut(n)}) for n in cells]
    return ("leak", cells), corner, leakage(pairs, cor, f"leakage {' '.join(cells)} {corner}")


def cpu_seconds() -> float:
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                  resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--only", default="inv,xor,flop,sermux")
    ap.add_argument("--report", default=str(ROOT / "reports" / "logic_vs_kit.md"),
                    help="where to write the report and, beside it, its manifest (.json: the inputs' prints "
                         "and every figure); make logic-vs-kit: reports/")
    ap.add_argument("--fresh", action="store_true",
                    help="make test: the committed report against today's inputs and a re-simulated sample "
                         "(record report_fresh/logic_vs_kit.md)")
    a = ap.parse_args(argv)
    if a.fresh:
        from proofs.fresh import main as fresh_main
        return fresh_main()
    t0 = time.time()
    only = set(a.only.split(","))
    corners = a.corners.split(",")
    tasks = []
    for cor in corners:
        try:
            bench_corner(cor)
        except K.CornerError as e:
            print(f"timing: error: {e}", file=sys.stderr)
            return 2
        # the long ones first
        for f in (FLOPS if "flop" in only else {}):
            tasks += [(task_flop, (f, cor, "setup")), (task_flop, (f, cor, "hold")), (task_leak, ((f,), cor))]
        if "sermux" in only:
            tasks += [(task_sermux, (cor, "setup")), (task_sermux, (cor, "hold")), (task_leak, ((SERMUX[0],), cor))]
        comb = (INV_CELLS if "inv" in only else ()) + (tuple(XORS) if "xor" in only else ())
        if comb:
            tasks.append((task_leak, (comb, cor)))
        if "inv" in only:
            tasks.append((task_inv, (cor,)))
        if "xor" in only:
            tasks.append((task_xor, (cor,)))
    results, errors = {}, []
    done = 0

    def call(task):
        f, args = task
        try:
            return f(*args), None
        except (TimingError, spice.SpiceError, EnvError, C.SpecError) as e:
            return None, e

    from gtl.jobs import imap
    for i, (res, err) in imap(call, tasks, JOBS, threads=True):
        name, args = tasks[i][0].__name__, tasks[i][1]
        if err is not None:
            errors.append(f"{name}{args}: {str(err).splitlines()[0]}")
        else:
            key, cor, r = res
            if key[0] == "leak":
                results.update({(("leak", c, s), cor): v for (c, s), v in r.items()})
            else:                           # {side or cell: {figure: value}}, merged over the tasks
                for k, v in r.items():
                    results.setdefault((key, cor), {}).setdefault(k, {}).update(v)
        done += 1
        print(f"[timing] {done}/{len(tasks)} {name}{args} ({time.time() - t0:.0f} s)", flush=True)
    errors.sort()
    seconds, cpu, jobs, cores = time.time() - t0, cpu_seconds(), JOBS or workers(), os.cpu_count()
    text = report(results, corners, errors, seconds, cpu, jobs, cores)
    out = Path(a.report)
    from gtl.reportfresh import write_if_changed
    from proofs import fresh as F        # the manifest: the prints of the inputs and every figure
    man = {"inputs": F.inputs(), "corners": corners, "errors": errors, "seconds": seconds, "cpu": cpu,
           "jobs": jobs, "cores": cores, "results": F.dump_results(results)}
    wrote = write_if_changed(out, text)
    wrote |= write_if_changed(out.with_suffix(".json"), json.dumps(man, indent=0, sort_keys=True) + "\n",
                              normal=F.man_normal)
    print(text)
    print(f"timing: {out} and its manifest " + ("written" if wrote else "unchanged but for run times: not rewritten"))
    if errors:
        print("timing: errors:\n  " + "\n  ".join(errors), file=sys.stderr)
    # a report, not a check: it states no bound of its own (ratios against the kit are figures; one
    # that misses a stated goal goes in NOT_MET.md).  A comparison that did not run fails the run.
    return 1 if errors else 0


def _pair(o, k, f):
    """'ours / kit (ratio)' of one figure; f formats a value."""
    if o is None or k is None:
        return "not run"
    return f"{f(o)} / {f(k)} ({ratio(o, k)})"


def report(results: dict, corners: list, errors: list, seconds: float, cpu: float, jobs: int | None = None,
           cores: int | None = None) -> str:
    ps, fj, nw = fmt_ps, (lambda x: fmt3(x, 1e15)), (lambda x: fmt3(x, 1e9))
    leak = {(key[1], key[2], cor): v for (key, cor), v in results.items() if key[0] == "leak"}
    get = lambda key, cor: results.get((key, cor)) or {}    # noqa: E731
    settle = max((v[1] for v in leak.values()), default=math.nan)
    win_leak = max((v[0] for v in leak.values()), default=math.nan) * max(E_WIN + RAMP, COMB_T[2] - COMB_T[1] + RAMP)
    grids = ", ".join(f"{GRIDS[m][2]} {m} points from {GRIDS[m][0] * 1e12:.0f} to {GRIDS[m][1] * 1e12:.0f} ps" for m in GRIDS)
    res = " / ".join(f"{resolution(m) * 1e12:.1f}" for m in GRIDS)
    us = lambda w: f"{w[0] * 1e6:.0f}-{w[1] * 1e6:.0f} us"     # noqa: E731
    L = ["# Release 0.1 logic cells vs the kit (generated by `make logic-vs-kit`; do not edit)", "",
         "Both sides are extracted by the same flow: ours from our layout (build/cells/<cell>/<cell>.pex.spice), the",
         "kit's from the kit's own GDS (build/kitcells/<cell>.pex.spice, proofs/kitcells.py), both by gtl/pex.py (Magic",
         "R+C, magic/pex.tcl) with the schematic's port order and the schematic's devices (table below). Ours and the",
         "kit's are instances of one ngspice deck: same sources, same loads, each instance with its own VDD source.",
         "Ratios are ours / kit.", "",
         "- Point: input/clock ramp 20-80 % = 96.6 ps (0-100 % = 161 ps), 10 fF on every output, delays 50 %-50 %.",
         "- Corners: " + "; ".join(bench_corner(c)["label"] for c in corners) + ".",
         f"- Setup: the smallest D-to-CLK lead at which Q takes the new D with CLK->Q within {PUSHOUT:.0%} of its",
         "  settled value. Hold: the smallest delay of a D change after the CLK edge at which Q keeps the old D within",
         f"  the same {PUSHOUT:.0%}. Q must still be at the captured level at the end of the edge's window. The worse of",
         "  Q rise / Q fall, both given as (rise/fall); Q rise: D = 1 is captured (for hold, D falls after the edge).",
         f"  Grids: {grids},",
         f"  then {GRID2} inside the bracket: resolution {res} ps. A hold can be negative or zero, where a ratio says",
         "  little: the hold column gives the ratio (for two holds of one sign; for two negative holds above 1 means",
         "  ours is better) and ours - kit (positive: ours needs D held longer).",
         "- Energy per output transition: the energy the cell's VDD source delivers from the start of the input",
         f"  (clock) ramp to the end of the edge's window ({E_WIN * 1e9:.1f} ns after a clock edge; the next input edge",
         "  for a combinational cell), less C_L * VDD * dV of each output that rises (its load's share; a falling",
         "  output returns its charge through VSS). The leakage over the window is included (at most",
         f"  {win_leak * 1e15:.3f} fJ: the largest leakage below times the longest window). Input and clock charge",
         "  come from the sources and are not counted, but an input edge couples charge through the gates into VDD",
         "  (out on a rising input, back on a falling one), so the VDD-only figure of an edge can be negative; the",
         "  sum of both edges (the energy per cycle) does not depend on that split.",
         f"- Idle clock energy: VDD energy over one clock cycle ({(IDLE_WIN[1] - IDLE_WIN[0]) * 1e9:.0f} ns, 50 % duty) with the",
         "  data held so that no output moves, mean of data 0 and 1.",
         "- Leakage: the mean over every reachable (inputs, stored bit) state, by a long transient (Gear",
         f"  integration): each state set in the first 2.4 ns, then held to {TLEAK * 1e6:.0f} us; the power of the",
         "  cell's VDD source plus the input sources held high (gate leakage), averaged over",
         f"  {us(LEAK_AVG)} (it differs from the {us(LEAK_PREV)} mean by at most {settle:.2%}).",
         f"- Run time: {seconds:.0f} s wall, CPU time {cpu:.0f} s (ngspice and Python), with {jobs or JOBS or workers()} ngspice processes at",
         f"  most at once on {cores or os.cpu_count()} cores.", ""]
    # netlists
    L += ["## Netlists (extracted)", "", "| cell | devices | R | C | kit cell | devices | R | C |",
          "|---|---|---|---|---|---|---|---|"]
    cells = C.all_cells()
    names = [n for n in (*INV_CELLS, *XORS, *FLOPS, SERMUX[0]) if n in cells]
    for n in names:
        try:
            o = kitcells.counts(C.get(n).build / f"{n}.pex.spice", n)
            ks = [(k, kitcells.check(k)) for k in kit_of(n)]
        except (kitcells.KitPexError, PexError, OSError) as e:
            L.append(f"| {n} | {str(e).splitlines()[0]} | | | | | | |")
            continue
        for j, (k, kc) in enumerate(ks):
            head = f"| {n} | {o['devices']} | {o['R']} | {o['C']} |" if j == 0 else "| | | | |"
            L.append(f"{head} {k} | {kc['devices']} | {kc['R']} | {kc['C']} |")
    # area
    L += ["", "## Area", "", "| cell | area (um2) | nearest kit cell(s) | kit area (um2) | ratio |", "|---|---|---|---|---|"]
    for n in (*INV_CELLS, *XORS, *FLOPS, SERMUX[0]):
        ks = kit_of(n) if n in cells else ["?"]
        if n not in cells:
            L.append(f"| {n} | (not yet described) | - | - | - |")
            continue
        ka = sum(kit_area(k) or 0 for k in ks)
        L.append(f"| {n} | {cells[n].area:.2f} | {' + '.join(ks)} | {ka:.2f} | {ratio(cells[n].area, ka)} |")
    def pr(o, k, a, f):
        return _pair(o.get(a), k.get(a), f)

    # inverters + xor
    L += ["", "## Combinational cells, ours / kit (ratio)", "",
          "| cell | kit cell | arc | corner | delay in rise (ps) | delay in fall (ps) | energy out rise (fJ) "
          "| energy out fall (fJ) | energy, both edges (fJ) | leakage (nW) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for grp, ns, arc in (("inv", INV_CELLS, "A->Y"), ("xor", tuple(XORS), "A->X (B=0)")):
        for cor in corners:
            r = get(grp, cor)
            for n in ns:
                k = kit_of(n)[0]
                o, kk = r.get(n, {}), r.get(k, {})
                lo, lk = leak.get((n, "ours", cor), (None,))[0], leak.get((n, "kit", cor), (None,))[0]
                both = [x.get("e_out_rise", math.nan) + x.get("e_out_fall", math.nan) if x else None for x in (o, kk)]
                L.append(f"| {n} | {k} | {arc} | {cor} | {pr(o, kk, 'in_rise', ps)} | {pr(o, kk, 'in_fall', ps)} | "
                         f"{pr(o, kk, 'e_out_rise', fj)} | {pr(o, kk, 'e_out_fall', fj)} | {_pair(*both, fj)} | "
                         f"{_pair(lo, lk, nw)} |")

    def rf(r, a):     # 'worse (rise/fall)'
        return f"{ps(r[a])} ({ps(r[a + '_rise'])}/{ps(r[a + '_fall'])})"

    def sh(o, k, a):  # setup or hold: ours / kit; a hold may be negative: ours - kit says which is better
        if a not in o or a not in k:
            return "not run"
        x, y = o[a], k[a]
        tail = ratio(x, y) if a == "setup" else f"{ratio(x, y) if x * y > 0 else '-'}; {(x - y) * 1e12:+.0f} ps"
        return f"{rf(o, a)} / {rf(k, a)} ({tail})"

    def seq_rows(title, cols, rows):
        L.extend(["", title, "", "| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)] + rows)

    rows_t, rows_e = [], []
    for n, (k, _) in FLOPS.items():
        for cor in corners:
            r = get(("flop", n), cor)
            o, kk = r.get("ours", {}), r.get("kit", {})
            lo, lk = leak.get((n, "ours", cor), (None,))[0], leak.get((n, "kit", cor), (None,))[0]
            rows_t.append(f"| {n} | {k} | {cor} | {pr(o, kk, 'clk_q_rise', ps)} | {pr(o, kk, 'clk_q_fall', ps)} | "
                          f"{sh(o, kk, 'setup')} | {sh(o, kk, 'hold')} |")
            rows_e.append(f"| {n} | {k} | {cor} | {pr(o, kk, 'e_rise', fj)} | {pr(o, kk, 'e_fall', fj)} | "
                          f"{pr(o, kk, 'idle', fj)} | {_pair(lo, lk, nw)} |")
    seq_rows("## Flops: timing (ps), ours / kit (ratio)",
             ["cell", "kit cell", "corner", "CLK->Q rise", "CLK->Q fall", "setup (Q rise/Q fall)", "hold (Q rise/Q fall)"], rows_t)
    seq_rows("## Flops: energy and leakage, ours / kit (ratio)",
             ["cell", "kit cell", "corner", "energy CLK->Q rise (fJ)", "energy CLK->Q fall (fJ)", "idle clock (fJ/cycle)",
              "leakage (nW)"], rows_e)
    # sermux
    n = SERMUX[0]
    rows_t, rows_e = [], []
    for cor in corners:
        r = get(("sermux", n), cor)
        o, kk = r.get("ours", {}), r.get("kit", {})
        lo, lk = leak.get((n, "ours", cor), (None,))[0], leak.get((n, "kit", cor), (None,))[0]
        rows_t.append(f"| {cor} | {pr(o, kk, 'd0_z_rise', ps)} | {pr(o, kk, 'd0_z_fall', ps)} | {pr(o, kk, 'clk_q_rise', ps)} | "
                      f"{pr(o, kk, 'clk_q_fall', ps)} | {sh(o, kk, 'setup')} | {sh(o, kk, 'hold')} |")
        rows_e.append(f"| {cor} | {pr(o, kk, 'e_d0_rise', fj)} | {pr(o, kk, 'e_d0_fall', fj)} | {pr(o, kk, 'e_rise', fj)} | "
                      f"{pr(o, kk, 'e_fall', fj)} | {pr(o, kk, 'idle', fj)} | {_pair(lo, lk, nw)} |")
    kitname = " + ".join(KIT_SERMUX_CELLS[::-1])
    seq_rows(f"## {n} vs {kitname} (the inverter on the latch gate): timing (ps), ours / kit (ratio)",
             ["corner", "D0->Z rise", "D0->Z fall", "CLK->Z rise", "CLK->Z fall", "setup of D1 (Z rise/Z fall)",
              "hold of D1 (Z rise/Z fall)"], rows_t)
    seq_rows(f"## {n} vs {kitname}: energy and leakage, ours / kit (ratio)",
             ["corner", "energy D0->Z rise (fJ)", "energy D0->Z fall (fJ)", "energy CLK->Z rise (fJ)",
              "energy CLK->Z fall (fJ)", "idle clock (fJ/cycle)", "leakage (nW)"], rows_e)
    if errors:
        L += ["", "## Not run", ""] + [f"- {e}" for e in errors]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    sys.exit(main())
