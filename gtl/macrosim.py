"""Release 0.3's checks on the six-tap macro gtl_tx6 driven by its own flops (issue 47).

    python -m gtl.macrosim netlists            the row part and wiring netlists (build/macro/gtl_tx6/sim/)
    python -m gtl.macrosim run CORNER          one corner of corners.yaml's set ci (tt27, ss125): record
                                               macro_sim_<corner>, waveform summary beside it
    python -m gtl.macrosim fault CASE CORNER   a planted fault (tests/cases/macrosim_*.yaml) on the
                                               analogue part, replaying the good run's TAP waveforms
    python -m gtl.macrosim report [--out F]    reports/macro_sim.md and the eyes beside it

One deck per corner, everything of the macro at once:
  * the row part txrow at transistor level: the routed netlist (openroad write_cdl, no fillers), our
    cells as their extracted netlists (build/cells/<cell>/<cell>.pex.spice, Magic RC, as `make pex`
    leaves them), the kit's cells as the kit's SPICE (libs.ref/sg13g2_stdcell/spice), the TAP nets
    with their routed parasitics (6_final.spef: every R and C of the twelve D_NETs; a coupling
    capacitance to another TAP net kept as such, to any other net grounded);
  * the analogue part: each tap, tail, termination and decap block as its own extraction
    (build/blocks/<block>/<block>.pex.spice, gtl/blockpex.py, the netlists `make test-blocks` checks),
    wired as the layout wires them (gtl/macro.py's top-level schematic: the same nets), plus the
    macro's own wiring extracted by Magic from its shapes alone (macro/tx6.rb variant wiring:
    capacitance to substrate and between the nets; Magic gives no resistance for wires without
    devices, so the wires' resistance is not in the deck -- NOT_MET.md);
  * each tap's E cut between its tap and its tail (the variant's E<k>T / E<k>B) by a 0 V sense source:
    the tap currents;
  * rails: VDD at the corner's row-cell supply (corners.yaml vdd: 1.20 V tt27, 1.08 V ss125, the
    sign-off voltage), VCC at taps/supply.yaml's vcc; ideal (the supply wiring's resistance is not in
    the deck); the bias inputs IB<k> sink each tail's calibrated Ib (gtl/blockbench.py tail_netlist);
  * the output as demo/demo.yaml's load: the far-end R_L per side to VCC and C_pad per node;
  * the clock at the rate the row part closes timing at the sign-off corner the simulated corner
    stands for (tt27 -> tt25, ss125 -> ss125: pnr.signoff.signed_off_period), reset held for
    `reset_periods` clock periods, SCE = SCD = 0.
The symbols: `symbols` clock periods after reset, so that the request's windows occur (the 111111
window of tap order pre, main, post1..4 first appears 126 symbols after reset with seed 0x01).
Measurement: the TAP bits are decoded from the simulated TAP nets (each sampled half a period after
its own mean transition) and must equal the PRBS7 reference (pnr.block.expected) -- the PRBS7 comes
out of the macro's own flops; the output is sampled at the eye's centre (half a period after the
mean zero crossing of v(OUTP) - v(OUTN)); then demo/bench.py's measure() and judge() give the
request's checks on the same formulas as the analogue proof.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks as BL
from . import corners as K
from . import macro as M
from . import spice
from .check import RESULTS, exit_code, record
from .env import BUILD, ROOT, EnvError, kit_path, require_tool

# the run: clock periods with reset held, clock periods after (the 111111 window first appears 126
# symbols after reset; the streams start `lag + taps` periods in), the maximum step (the V_CE maxima
# read within 4 mV of a 10 ps step at 25 ps, 20 mV low at 50 ps: issue 47's trial at tt27), and
# ngspice's KLU sparse solver (1.6 x faster on this deck, the same points and values)
SIM = {"reset_periods": 4, "settle_ns": 80.0, "ramp_ns": 1.0, "symbols": 140, "tmax_ps": 20.0, "options": ["klu"],
       "replay_lead": 2}
RATE_OF = {"tt27": "tt25", "ss125": "ss125"}     # simulated corner -> the sign-off corner whose rate it runs at
OUR_CELLS_DIR = BUILD / "cells"


class SimError(RuntimeError):
    pass


def sim_dir(m) -> Path:
    return m.build / "sim"


def _joined(text: str) -> str:
    return re.sub(r"\n\+", " ", text)


def subckt_ports(text: str) -> dict[str, list[str]]:
    out = {}
    for mm in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)", _joined(text), re.M | re.I):
        out[mm.group(1)] = [p for p in mm.group(2).split() if "=" not in p]
    return out


# ------------------------------------------------------------------------------------ the row part

def kit_spice() -> Path:
    return kit_path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def row_cdl(out: Path) -> Path:
    """The routed netlist without fillers (openroad write_cdl; decap and fill cells hold no logic)."""
    from pnr import signoff as S
    from pnr.flow import results_dir
    require_tool("openroad")
    man = S.manifest()
    kit_cdl = kit_path("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
    out.parent.mkdir(parents=True, exist_ok=True)
    tcl = out.with_name("write_cdl_nofill.tcl")
    tcl.write_text(f"read_db {S.need(results_dir() / '6_final.odb', 'final ODB')}\n"
                   f"write_cdl -masters {{{kit_cdl} {' '.join(man['cdl_files'])}}} {out}\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    if p.returncode or not out.is_file():
        raise SimError(f"write_cdl failed: {(p.stderr or p.stdout).strip()[-400:]}")
    return out


def spef_rc(spef: str, nets: list[str]) -> tuple[list[str], dict]:
    """Every R and C of the D_NETs of `nets` as SPICE elements, and {(instance, pin): node} of their
    instance pins (the node the instance's pin must connect to).  Node names: the net itself for
    its port node, <net>_s<k> for its internal nodes, <net>_<inst>_<pin> for an instance pin."""
    nm = {}
    head = spef.split("*D_NET", 1)[0]
    if "*NAME_MAP" in head:
        for ln in head.split("*NAME_MAP", 1)[1].splitlines():
            a = ln.split()
            if len(a) == 2 and a[0].startswith("*"):
                nm[a[0]] = a[1]

    def unmap(tok: str) -> str:
        if tok.startswith("*"):
            k, _, rest = tok.partition(":")
            return nm.get(k, k) + (":" + rest if rest else "")
        return tok

    found, pins, out = set(), {}, []

    def node(net: str, tok: str) -> str:
        t = unmap(tok)
        if t == net:
            return net
        a, _, b = t.partition(":")
        if a == net:
            return f"{net}_s{b}"
        if a in nets:                             # another TAP net's node (a coupling capacitance)
            return a if not b else f"{a}_s{b}"
        pins[(a, b)] = f"{net}_{a}_{b}"
        return pins[(a, b)]

    def owns(net: str, tok: str) -> bool:
        t = unmap(tok)
        a = t.partition(":")[0]
        return t == net or a == net or (":" in t and a not in nets and (a, t.partition(":")[2]) in pins
                                         and pins[(a, t.partition(":")[2])].startswith(net + "_"))

    for mm in re.finditer(r"^\*D_NET (\S+) \S+\n(.*?)^\*END", spef, re.M | re.S):
        net = unmap(mm.group(1))
        if net not in nets:
            continue
        found.add(net)
        part = None
        # the instance pins first (*CONN), so that coupling capacitances find their owner
        for ln in mm.group(2).splitlines():
            a = ln.split()
            if a and a[0] == "*I":
                node(net, a[1])
        for ln in mm.group(2).splitlines():
            a = ln.split()
            if not a:
                continue
            if a[0] in ("*CAP", "*RES", "*CONN", "*INDUC"):
                part = a[0]
                continue
            if a[0].startswith("*"):
                continue
            if part == "*CAP" and len(a) == 3 and float(a[2]) > 0:
                out.append(f"C{net}_{a[0]} {node(net, a[1])} VSS {float(a[2]):.6g}p")
            elif part == "*CAP" and len(a) == 4 and float(a[3]) > 0:
                mine, other = (a[1], a[2]) if owns(net, a[1]) else (a[2], a[1])
                on = unmap(other).partition(":")[0]
                if on in nets and on != net:
                    if net < on:                  # once, from the net first in order
                        out.append(f"C{net}_{a[0]} {node(net, mine)} {node(net, other)} {float(a[3]):.6g}p")
                else:
                    out.append(f"C{net}_{a[0]} {node(net, mine)} VSS {float(a[3]):.6g}p")
            elif part == "*RES" and len(a) >= 4:
                out.append(f"R{net}_{a[0]} {node(net, a[1])} {node(net, a[2])} {float(a[3]):.6g}")
    missing = [n for n in nets if n not in found]
    if missing:
        raise SimError(f"SPEF: no D_NET for {', '.join(missing)}")
    return out, pins


def row_netlist(m, out: Path) -> Path:
    """txrow at transistor level (see the module doc)."""
    from pnr.flow import results_dir
    cdl = _joined(row_cdl(out.with_name("txrow_nofill.cdl")).read_text())
    taps = [p for t in m.taps for p in (t.port, f"{t.port}_N")]
    spef = results_dir() / "6_final.spef"
    if not spef.is_file():
        raise SimError(f"{spef} missing (run the flow first)")
    rc, pins = spef_rc(spef.read_text(), taps)
    cdl_ports = subckt_ports(kit_path("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text())
    for f in (ROOT / "cells").glob("*/*.cdl"):
        cdl_ports.update(subckt_ports(f.read_text()))
    spice_ports = subckt_ports(kit_spice().read_text())
    lines, masters = [], set()
    for ln in cdl.splitlines():
        if ln[:1] and ln[:1] in "Xx":
            a = ln.split()
            inst, master, nets = a[0][1:], a[-1], a[1:-1]
            masters.add(master)
            for i, p in enumerate(cdl_ports[master]):
                if (inst, p) in pins:
                    nets[i] = pins[(inst, p)]
            lines.append(" ".join([a[0]] + nets + [master]))
        elif ln.strip().upper().startswith(".ENDS"):
            lines += rc + [ln]
        else:
            lines.append(ln)
    unused = [k for k in pins if not any(f"X{k[0]} " in ln for ln in lines)]
    if unused:
        raise SimError(f"SPEF instance pins not in the netlist: {unused[:4]}")
    ours = sorted(c for c in masters if c.startswith("gtl_"))
    for c in sorted(masters - set(ours)):
        if spice_ports.get(c) != cdl_ports.get(c):
            raise SimError(f"kit cell {c}: the SPICE's ports {spice_ports.get(c)} differ from the CDL's {cdl_ports.get(c)}")
    for c in ours:
        pex = OUR_CELLS_DIR / c / f"{c}.pex.spice"
        if not pex.is_file():
            raise SimError(f"{pex} missing (make pex)")
        if subckt_ports(pex.read_text()).get(c) != cdl_ports.get(c):
            raise SimError(f"{c}: its extracted netlist's ports differ from its CDL's")
    head = ["* txrow at transistor level for the macro simulation (gtl/macrosim.py): the routed netlist,"
            f" the TAP nets' parasitics from 6_final.spef ({len(rc)} R/C)",
            f".include {kit_spice()}"] + [f".include {OUR_CELLS_DIR / c / f'{c}.pex.spice'}" for c in ours]
    out.write_text("\n".join(head + lines) + "\n")
    return out


# ------------------------------------------------------------------------------------ the wiring

def wiring_netlist(m, out: Path) -> Path:
    """The macro's own wiring (variant wiring) extracted by Magic: a subcircuit whose ports are the
    variant's labels, capacitors only; nodes with no DC path (pieces of rail bridges that only the
    blocks join) dropped."""
    from .blockpex import drop_floating, magic_flat
    gds = M.build_wiring(m)
    cell = f"{m.name}_wiring"
    text = magic_flat(gds, cell, None, out.with_suffix(".log"))
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("*")
            and not ln.lower().startswith((".subckt", ".ends", ".end"))]
    bad = [ln for ln in body if ln[0] not in "Cc"]
    if bad:
        raise SimError(f"wiring extraction: unexpected elements: {bad[:3]}")
    ports = set(wiring_ports(m))
    body, _ = drop_floating(body, ports)
    nodes = {x for ln in body for x in ln.split()[1:3]}
    absent = sorted(ports - nodes)
    if len(absent) > 0.5 * len(ports):
        raise SimError(f"wiring extraction: most labels absent ({absent[:6]} ...): the variant's labels were not read")
    out.write_text("\n".join([f"* {cell}: Magic extraction of the macro's wiring alone (capacitors; {len(body)} elements)",
                              f".subckt {cell} {' '.join(wiring_ports(m))}"] + body + [f".ends {cell}", ""]))
    return out


def wiring_ports(m) -> list[str]:
    taps = [p for t in m.taps for p in (t.port, f"{t.port}_N")]
    return (taps + [f"E{t.k}T" for t in m.taps] + [f"E{t.k}B" for t in m.taps] + ["OUTP", "OUTN"]
            + [f"IB{t.k}" for t in m.taps] + ["VCC", "VDD", "VSS"])


# ------------------------------------------------------------------------------------ the deck

def corner_of(name: str):
    """(tap-bench Corner with VDD at the corner's row-cell supply, vcc, vdd)."""
    from taps import bench as TB
    if name not in K.corner_set("ci"):
        raise SimError(f"corner {name}: not in corners.yaml's set ci {K.corner_set('ci')}")
    sup = TB.supply()
    c = TB.Corner.named(name, vdd_k=K.corner(name).vdd / sup["vdd"])
    vcc, vdd = TB.rails(c)
    return c, vcc, vdd


def reset_periods(per: float) -> int:
    """Clock periods with reset held: at least `reset_periods`, and `settle_ns` for the tails' bias."""
    return max(SIM["reset_periods"], math.ceil(SIM["settle_ns"] * 1e-9 / per))


def period_of(name: str) -> float:
    """The bit period (s) the corner runs at: the signed-off period of the sign-off corner it stands for."""
    from pnr.signoff import signed_off_period
    return signed_off_period(RATE_OF[name]) * 1e-9


def block_pex(name: str) -> Path:
    p = BL.get(name).pex_netlist
    if not p.is_file():
        raise SimError(f"{p} missing (make test-blocks / blk-pex BLOCK={name})")
    return p


def ib_of(tail: str) -> float:
    from .blockbench import tail_netlist
    return tail_netlist(BL.get(tail))[1]


def fmt(v: float) -> str:
    return f"{v:.6g}"


def analog_part(m, fault: dict | None = None) -> tuple[str, list[Path]]:
    """The analogue part's instances (blocks as their extractions, the wiring, the sense sources, the
    bias sinks, the load) on the nets tap*, outp, outn, vcc, vdd, 0."""
    from demo import bench as D
    blocks = BL.all_blocks()
    inc = []
    net = []

    def inst(name: str, block: str, nets: dict) -> str:
        conn = []
        for p in blocks[block].pins:
            n = nets[p]
            if fault and fault["instance"] == name and fault["pin"].upper() == p:
                n = f"fault_open_{p.lower()}"
            conn.append(n)
        if block_pex(block) not in inc:
            inc.append(block_pex(block))
        return f"X{name} {' '.join(conn)} {block}"

    sup = {"VCC": "vcc", "VDD": "vdd", "VSS": "0"}
    for t in m.taps:
        dp, dn = M.tap_inputs(t)
        net.append(inst(f"tap{t.k}", t.tap, dict(OUTP="outp", OUTN="outn", DP=dp.lower(), DN=dn.lower(),
                                                    E=f"e{t.k}t", **sup)))
        net.append(f"Vsense{t.k} e{t.k}t e{t.k}b 0")
        net.append(inst(f"tail{t.k}", t.tail, dict(E=f"e{t.k}b", IB=f"ib{t.k}", H=f"h{t.k}", **sup)))
        net.append(f"Iib{t.k} ib{t.k} 0 {fmt(ib_of(t.tail))}")
    for gi, b in sorted(m.gaps.items()):
        nm = "load" if b == m.term else f"decap{gi}"
        net.append(inst(nm, b, dict(OUTP="outp", OUTN="outn", **sup)))
    wp = [p.lower() if p not in sup else sup[p] for p in wiring_ports(m)]
    net.append(f"Xwire {' '.join(wp)} {m.name}_wiring")
    ld = D.config()["load"]
    lb = BL.get(ld["block"])
    rfar = float(ld["far_end_ohm"])
    from taps import bench as TB
    cpad = TB.si(ld["c_pad"])
    w, l = TB.si(lb.params["w"]), TB.si(lb.params["l"])
    net += [f"Rfarp outp vcc {fmt(rfar)}", f"Rfarn outn vcc {fmt(rfar)}", f"Cpadp outp 0 {fmt(cpad)}",
            f"Cpadn outn 0 {fmt(cpad)}", "Vrlprobe rlprobe 0 0.3", f"Xrlprobe rlprobe 0 0 rppd w={fmt(w)} l={fmt(l)}"]
    return "\n".join(net) + "\n", inc


def flat_points(t: np.ndarray, v: np.ndarray, tol: float = 1e-3) -> tuple[np.ndarray, np.ndarray]:
    """A recorded waveform as PWL points: the samples where it moves by more than `tol` (V) from the
    one before or to the one after, and the ends -- the flat stretches between edges become one
    straight segment (the same wave to `tol`, far fewer points)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 3:
        return t, v
    d = np.abs(np.diff(v)) > tol
    keep = np.zeros(len(t), bool)
    keep[0] = keep[-1] = True
    keep[1:] |= d
    keep[:-1] |= d
    t, v = t[keep], v[keep]
    ok = np.concatenate([[True], np.diff(t) > 0])           # strictly increasing times
    return t[ok], v[ok]


def deck(m, corner_name: str, fault: dict | None = None, replay: dict | None = None,
         static: bool = False) -> tuple[str, dict]:
    """The whole macro; with `replay` = {tap net: (t, v)} the analogue part driven by recorded TAP
    waveforms instead of the row part; with `static` the analogue part's operating point alone, every
    TAPk low and TAPk_N high (each tap steers its whole current one way: the static power, the tap
    currents at DC and the load probe).
    The whole macro has no operating point of its own: ngspice's DC solution fails at ss125 (KLU or
    not, with gmin or source stepping, with node sets: issue 47's trials), and .ic is refused with
    KLU.  So its transient starts from zero (uic) with VCC and VDD ramped up over `ramp_ns`, and reset
    is held until the tails' bias loops have settled (`settle_ns`: they reach their operating-point
    current with a time constant of about 9 ns at tt27, issue 47's trial; 80 ns leaves under 0.1 %)."""
    from taps import bench as TB
    c, vcc, vdd = corner_of(corner_name)
    per = period_of(corner_name)
    d = sim_dir(m)
    t_rel = reset_periods(per) * per
    tstop = t_rel + SIM["symbols"] * per
    tmax = SIM["tmax_ps"] * 1e-12
    taps = [p for t in m.taps for p in (t.port, f"{t.port}_N")]
    ana, inc = analog_part(m, fault)
    if static:
        replay = {p: (np.array([0.0, 1e-9]), np.full(2, vdd if p.endswith("_N") else 0.0)) for p in taps}
    text = TB.header(c)
    if replay is None:                            # the rails ramped up from zero (see above)
        ramp = SIM["ramp_ns"] * 1e-9
        text = re.sub(r"^Vcc vcc 0 \S+$", f"Vcc vcc 0 pwl(0 0 {fmt(ramp)} {fmt(vcc)})", text, flags=re.M)
        text = re.sub(r"^Vdd vdd 0 \S+$", f"Vdd vdd 0 pwl(0 0 {fmt(ramp)} {fmt(vdd)})", text, flags=re.M)
        if f"pwl(0 0 {fmt(ramp)}" not in text:
            raise SimError("the tap bench header's rail sources were not found to ramp")
    text += "".join(f".include {p}\n" for p in inc + [d / f"{m.name}_wiring.spice"])
    if replay is None:
        text += f".include {d / 'txrow.spice'}\n"
        text += f"Xrow clk rstb 0 0 {' '.join(p.lower() for p in taps)} vdd 0 txrow\n"
        tr = 30e-12
        text += f"Vclk clk 0 pulse(0 {fmt(vdd)} {fmt(per / 2)} {fmt(tr)} {fmt(tr)} {fmt(per / 2 - tr)} {fmt(per)})\n"
        text += f"Vrst rstb 0 pwl(0 0 {fmt(t_rel)} 0 {fmt(t_rel + 50e-12)} {fmt(vdd)})\n"
    else:
        # the replay starts `replay_lead` periods before reset is released, the TAP nets at their
        # reset levels and the analogue part at its operating point (the good run's start-up from
        # zero -- both inputs of a tap low -- is not replayed)
        shift = t_rel - SIM["replay_lead"] * per
        for p in taps:
            t, v = replay[p]
            sel = t >= shift
            t, v = flat_points(np.concatenate([[shift], t[sel]]) - shift, np.concatenate([[np.interp(shift, t, v)], v[sel]]))
            pts = " ".join(f"{a:.15g} {b:.6g}" for a, b in zip(t, v))
            text += f"Vr_{p.lower()} {p.lower()} 0 pwl({pts})\n"
        t_rel -= shift
        tstop -= shift
    text += ana
    ctl = [".control", "set wr_singlescale", "option noinit"] + [f"option {o}" for o in SIM.get("options", [])]
    if replay is not None:
        ctl += ["op", "let p_static = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))", "print p_static",
                "let i_rl = -i(vrlprobe)", "print i_rl"]
        ctl += [f"let idc_tap{t.k} = i(vsense{t.k})\nprint idc_tap{t.k}" for t in m.taps]
    cols = ["v(outp)", "v(outn)"] + [f"i(vsense{t.k})" for t in m.taps] + [f"v({p.lower()})" for p in taps]
    cols += ["v(clk)"] if replay is None else []
    cols += [f"v(e{t.k}t)" for t in m.taps]          # last: each tap's emitter, for V_CE
    if not static:
        # only the vectors the measurement reads are kept (ngspice keeps every node of every time
        # point otherwise: gigabytes for this deck)
        ctl += ["save " + " ".join(cols),
                f"tran {fmt(tmax)} {fmt(tstop)} 0 {fmt(tmax)}" + (" uic" if replay is None else ""),
                "wrdata macro.txt " + " ".join(cols)]
    ctl += [".endc", ".end"]
    from demo import bench as D
    info = dict(per=per, t_rel=t_rel, tstop=tstop, vcc=vcc, vdd=vdd, corner=c, taps=taps,
                files=TB.circuit_files(), rfar=float(D.config()["load"]["far_end_ohm"]))
    return text + "\n".join(ctl) + "\n", info


# ------------------------------------------------------------------------------------ measurement

def crossings(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    s = v - level
    i = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])


def phase(times: np.ndarray, t_ref: float, per: float) -> float:
    """The circular mean of (times - t_ref) modulo per, in [0, per)."""
    if len(times) == 0:
        raise SimError("no transitions to take a phase from")
    a = 2 * math.pi * ((times - t_ref) % per) / per
    return (math.atan2(np.mean(np.sin(a)), np.mean(np.cos(a))) % (2 * math.pi)) * per / (2 * math.pi)


def decode(a: np.ndarray, info: dict, m) -> dict:
    """The TAP bits of every clock period after reset, from the simulated TAP nets (columns 9..20)
    sampled half a period after each net's mean transition; their lag against the PRBS7 reference."""
    from pnr import block as PB
    per, vdd = info["per"], info["vdd"]
    t = a[:, 0]
    e0 = info["t_rel"] + per / 2                  # the first clock rising edge after reset is released
    n_edges = int((t[-1] - e0) // per)
    ntap = len(m.taps)
    col0 = 3 + ntap
    ph, bits, xs = {}, {}, {}
    for i, p in enumerate(info["taps"]):
        x = crossings(t, a[:, col0 + i], vdd / 2)
        xs[p] = x[x > e0]
        ph[p] = phase(xs[p], e0, per)
    # every net's phase taken on the same side of the taps' mean phase (a skew never straddles a period)
    mean = phase(np.concatenate(list(xs.values())), e0, per)
    for i, p in enumerate(info["taps"]):
        ph[p] = mean + (ph[p] - mean + per / 2) % per - per / 2
        ts = e0 + np.arange(n_edges - 1) * per + ph[p] + per / 2
        bits[p] = [int(b) for b in (np.interp(ts, t, a[:, col0 + i]) > vdd / 2)]
    bad_n = [p for p in info["taps"] if p.endswith("_N") and
             any(b1 == b2 for b1, b2 in zip(bits[p], bits[p[:-2]]))]
    b = PB.load()
    ref = PB.reference(b, n_edges + 16)
    best = None
    for lag in range(0, 12):
        start = lag + ntap                        # every tap holds a PRBS bit from here on
        mism = sum(1 for k, t_ in enumerate(m.taps) for n in range(start, n_edges - 1)
                   if bits[t_.port][n] != ref[n - lag - k])
        if best is None or mism < best[1]:
            best = (lag, mism, start)
    lag, mism, start = best
    return dict(phase=ph, mean_phase=mean, bits=bits, lag=lag, mismatches=mism, start=start, n_edges=n_edges, e0=e0,
                complement_bad=bad_n, checked=(n_edges - 1 - start) * ntap)


def eye(t: np.ndarray, vd: np.ndarray, t_centre: np.ndarray, sign: np.ndarray, per: float, n: int = 100) -> dict:
    """Inner eye opening at the centre and over the unit interval: for phases -UI/2..+UI/2 around each
    symbol's centre, min over the symbols whose ideal level is positive minus max over the negative
    ones; height at the centre, width = the span of phases (through the centre) where it is open."""
    offs = (np.arange(n) / n - 0.5) * per
    op = []
    for o in offs:
        v = np.interp(t_centre + o, t, vd)
        op.append(float(np.min(v[sign > 0]) - np.max(v[sign < 0])))
    op = np.array(op)
    c = n // 2
    lo = c
    while lo > 0 and op[lo - 1] > 0:
        lo -= 1
    hi = c
    while hi < n - 1 and op[hi + 1] > 0:
        hi += 1
    width = (hi - lo + 1) * per / n if op[c] > 0 else 0.0
    return {"height": float(op[c]), "width": float(width), "opening": op.tolist()}


def measure(a: np.ndarray, meas: dict, info: dict, m, dec: dict | None = None) -> dict:
    """demo/bench.py's measure() on the macro's waveform: symbol j of its streams is clock period
    start + j after reset; the output sampled at the eye's centre."""
    from demo import bench as D
    per = info["per"]
    dec = dec or decode(a, info, m)
    t, vd = a[:, 0], a[:, 1] - a[:, 2]
    x = crossings(t, vd, 0.0)
    x = x[x > dec["e0"]]
    ph_out = phase(x, dec["e0"], per)
    ph_tap = dec["mean_phase"]
    delay = (ph_out - ph_tap + per / 2) % per - per / 2      # the taps' delay, TAP edge to output edge
    start = dec["start"]
    nb = dec["n_edges"] - 1 - start
    streams = [dec["bits"][t_.port][start:start + nb] for t_ in m.taps]
    sample = float(D.config()["bench"]["sample"])
    # symbol j's output centre: its TAP bits' centre plus the taps' delay
    t_c0 = dec["e0"] + start * per + ph_tap + per / 2 + delay
    info2 = dict(ui=per, t0=t_c0 - sample * per, nb=nb, streams=streams, rfar=info["rfar"], vcc=info["vcc"],
                 vdd=info["vdd"])
    res = D.measure(a, meas, info2, info["corner"])
    lead = int(D.config()["bench"]["lead_bits"])
    js = np.arange(lead, nb)
    tc = t_c0 + js * per
    sign = np.array([np.sign(D.formula(tuple(s[j] for s in streams), res["currents"], res["r_eff"])) for j in js])
    e = eye(t, vd, tc, sign, per)
    # settled bias: each tail's sensed current over the first and the last fifth of the measured symbols
    q = max(1, len(tc) // 5)
    drift = [float(np.mean(np.abs(np.interp(tc[-q:], t, a[:, 3 + k]))) / np.mean(np.abs(np.interp(tc[:q], t, a[:, 3 + k]))) - 1)
             for k in range(len(m.taps))]
    res.update(eye_height=e["height"], eye_width=e["width"], eye_opening=e["opening"], tap_delay=delay, current_drift=drift,
               out_phase=ph_out, tap_phase=ph_tap, period=per, lag=dec["lag"], prbs_mismatches=dec["mismatches"],
               prbs_checked=dec["checked"], complement_bad=dec["complement_bad"])
    res["_wave"] = dict(t=t, vd=vd, tc=tc, per=per)
    return res


# ------------------------------------------------------------------------------------ runs

CASES = ROOT / "tests" / "cases"


def fault_cases() -> list[Path]:
    return sorted(CASES.glob("macrosim_*.yaml"))


def load_case(path: Path) -> dict:
    """A planted fault on the analogue part: instance (tap<k>, tail<k>, load, decap<g>), its pin left
    open, and the check that must fail (must_fail: swing, power, vce, coef or prbs)."""
    import yaml
    try:
        c = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SimError(f"{path}: {e}") from None
    if not isinstance(c, dict) or c.get("check") != "macro_sim" or not {"case", "instance", "pin", "must_fail"} <= set(c):
        raise SimError(f"{Path(path).name}: a macro_sim case needs case, check: macro_sim, instance, pin, must_fail")
    return c

def netlists(m) -> None:
    d = sim_dir(m)
    d.mkdir(parents=True, exist_ok=True)
    row_netlist(m, d / "txrow.spice")
    wiring_netlist(m, d / f"{m.name}_wiring.spice")


def judge(res: dict) -> dict:
    """The request's checks (demo/bench.py judge(): 010 / 111 swings, static power, V_CE, tail
    currents against their coefficients) and the PRBS7: the TAP streams of the macro's own flops."""
    from demo import bench as D
    ch = D.judge(res)
    ok = res["prbs_mismatches"] == 0 and res["prbs_checked"] > 0 and not res["complement_bad"]
    why = "" if ok else (f"{res['prbs_mismatches']} of {res['prbs_checked']} TAP bits differ from the PRBS7 reference"
                         + (f"; TAPk_N not the complement of TAPk: {res['complement_bad']}" if res["complement_bad"] else ""))
    ch["prbs"] = dict(ok=ok, why=why)
    return ch


def summary(res: dict, ch: dict) -> str:
    bad = "; ".join(f"{k}: {c['why']}" for k, c in ch.items() if not c["ok"])
    s = (f"clk {res['period'] * 1e9:.3g} ns ({1e-9 / res['period']:.3f} Gb/s); TAP streams = PRBS7 "
         f"({res['prbs_checked']} bits, lag {res['lag']}); 010 {res['v010'] * 1e3:.2f}/{res['f010'] * 1e3:.2f} mV "
         f"({res['err010']:+.1%}), 111 {res['v111'] * 1e3:.2f}/{res['f111'] * 1e3:.2f} mV ({res['err111']:+.1%}), "
         f"P {res['p_static'] * 1e3:.3f}/{res['p_taps'] * 1e3:.3f} mW ({res['err_p']:+.1%}), max V_CE "
         f"{res['vce_max']:.3f} V, I_tail {res['i_tail'] * 1e3:.3f} mA, eye {res['eye_height'] * 1e3:.1f} mV x "
         f"{res['eye_width'] * 1e12:.0f} ps")
    return (bad + " | " + s) if bad else s


def wave_file(m, corner: str, tag: str = "good") -> Path:
    return sim_dir(m) / corner / f"{tag}.npz"


def run(m, corner: str, fault_case: Path | None = None) -> dict:
    """One corner: the whole macro (or, for a fault case, its analogue part replaying the good run's
    TAP waveforms); writes the record and the waveform summary."""
    t0 = time.time()
    fault = load_case(fault_case) if fault_case else None
    tag = fault["case"] if fault else "good"
    keep = sim_dir(m) / corner / tag
    replay = None
    if fault:
        wf = wave_file(m, corner)
        if not wf.is_file():
            raise SimError(f"{wf} missing: the good run at {corner} first")
        z = np.load(wf)
        replay = {p: (z["t"], z[f"v_{p}"]) for p in [q for t in m.taps for q in (t.port, f"{t.port}_N")]}
    st_meas = {}
    if replay is None:                            # the operating point: the analogue part's, static
        st_text, st_info = deck(m, corner, fault, static=True)
        st = spice.run(st_text, files=st_info.pop("files"), tag=f"macro {corner} {tag} static",
                       keep=keep.with_name(keep.name + "_static"))
        st_meas = {k: v for k, v in st["meas"].items() if k in ("p_static", "i_rl") or k.startswith("idc_")}
    text, info = deck(m, corner, fault, replay)
    r = spice.run(text, files=info.pop("files"), tag=f"macro {corner} {tag}", keep=keep)
    a = r["data"]["macro.txt"]
    (keep / "macro.txt").unlink(missing_ok=True)
    meas = dict(r["meas"], **st_meas)
    ntap = len(m.taps)
    for k in range(ntap):                         # V_CE over the whole transient, at every time point
        e = a[:, a.shape[1] - ntap + k]
        meas[f"vce_tap{k}_p"] = float(np.max(a[:, 1] - e))
        meas[f"vce_tap{k}_n"] = float(np.max(a[:, 2] - e))
    res = measure(a, meas, info, m)
    w = res.pop("_wave")
    ch = judge(res)
    res["seconds"] = round(time.time() - t0, 1)
    if not fault:
        keep.parent.mkdir(parents=True, exist_ok=True)
        tmp = wave_file(m, corner).with_suffix(".tmp.npz")
        np.savez_compressed(tmp, t=a[:, 0], outp=a[:, 1], outn=a[:, 2], tc=w["tc"], per=w["per"],
                            **{f"v_{p}": a[:, 3 + len(m.taps) + i] for i, p in enumerate(info["taps"])})
        tmp.replace(wave_file(m, corner))
    return dict(corner=corner, fault=tag if fault else None, meas=res, checks=ch,
                ok=all(c["ok"] for c in ch.values()), seconds=res["seconds"])


def record_run(m, corner: str) -> bool:
    try:
        rec = run(m, corner)
    except (SimError, EnvError, spice.SpiceError, FileNotFoundError) as e:
        record(f"macro_sim_{corner}", m.name, False, f"did not run: {e}"[:700], None, 0.0)
        return False
    res = rec["meas"]
    keep = sim_dir(m) / corner / "good"
    (sim_dir(m) / corner / "good.json").write_text(json.dumps(rec, indent=1, default=float))
    record(f"macro_sim_{corner}", m.name, rec["ok"], summary(res, rec["checks"]), keep / "ngspice.log",
           rec["seconds"], period=res["period"], v010=res["v010"], f010=res["f010"], v111=res["v111"],
           f111=res["f111"], err010=res["err010"], err111=res["err111"], err_p=res["err_p"],
           vce_max=res["vce_max"], eye_height=res["eye_height"], eye_width=res["eye_width"],
           currents=res["currents"], lag=res["lag"])
    return rec["ok"]


def run_fault(m, case: Path, corner: str) -> bool:
    """A planted fault, caught when the check it names fails (and the good run at the corner passed)."""
    c = load_case(case)
    subj = f"{c['case']}_{corner}"
    good = RESULTS / f"macro_sim_{corner}" / f"{m.name}.json"
    try:
        if not good.is_file() or not json.loads(good.read_text())["ok"]:
            raise SimError(f"the good macro at {corner} does not pass macro_sim_{corner}: no verdict")
        rec = run(m, corner, case)
    except (SimError, EnvError, spice.SpiceError, FileNotFoundError) as e:
        record("damage", subj, False, f"did not run: {e}"[:700], None, 0.0)
        return False
    failed = [k for k, v in rec["checks"].items() if not v["ok"]]
    ok = c["must_fail"] in failed
    why = "; ".join(f"{k}: {rec['checks'][k]['why']}" for k in failed) or "every check passes"
    record("damage", subj, ok, (f"caught by {c['must_fail']}: " if ok else f"NOT caught by {c['must_fail']}: ") + why,
           sim_dir(m) / corner / c["case"] / "ngspice.log", rec["seconds"])
    return ok


# ------------------------------------------------------------------------------------ report

def eye_png(m, corner: str, out: Path, res: dict) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    z = np.load(wave_file(m, corner))
    t, vd, per, tc = z["t"], z["outp"] - z["outn"], float(z["per"]), z["tc"]
    fig, ax = plt.subplots(figsize=(7.5, 4.6), dpi=120)
    for c in tc[:-1]:
        sel = (t >= c - per) & (t <= c + per)
        ax.plot((t[sel] - c) / per, vd[sel] * 1e3, color="tab:blue", lw=0.5, alpha=0.35)
    ax.axvline(0, color="k", ls=":", lw=0.8)
    for name, col in (("010", "tab:red"), ("111", "tab:green")):
        for sgn in (1, -1):
            ax.axhline(sgn * 2 * res[f"f{name}"] * 1e3, color=col, ls="--", lw=0.8,
                       label=f"formula {name}: +-2V = +-{2 * res[f'f{name}'] * 1e3:.1f} mV" if sgn > 0 else None)
    ax.set_xlabel("time (UI, 0 = the eye's centre)")
    ax.set_ylabel("v(OUTP) - v(OUTN) (mV)")
    ax.set_title(f"{m.name} from its own flops, PRBS7 at {1e-9 / per:.3f} Gb/s, {corner}: "
                 f"eye {res['eye_height'] * 1e3:.0f} mV x {res['eye_width'] * 1e12:.0f} ps")
    ax.set_xlim(-1, 1)
    ax.legend(loc="lower right", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    fig.savefig(tmp, format="png")
    plt.close(fig)
    tmp.replace(out)
    return out


def write_report(m, out: Path) -> Path:
    from .reportfresh import write_if_changed
    from demo import bench as D
    rows, eyes, faults = [], [], []
    for c in K.corner_set("ci"):
        f = sim_dir(m) / c / "good.json"
        if not f.is_file():
            raise SimError(f"{f} missing: run `python -m gtl.macrosim run {c}` first")
        rec = json.loads(f.read_text())
        r = rec["meas"]
        rows.append((c, rec, r))
        eyes.append(eye_png(m, c, out.with_name(f"macro_eye_{c}.png"), r))
    for p in sorted((RESULTS / "damage").glob("macrosim_*.json")):
        faults.append(json.loads(p.read_text()))
    L = [f"# {m.name} simulated from its own flops (release 0.3)", "",
         "Written by `python -m gtl.macrosim report` (`make macro-sim`).  One ngspice deck per corner holds the",
         "whole macro: the row part at transistor level (our cells extracted, the kit's as its SPICE, the TAP",
         "nets' routed RC), every block as its own Magic extraction, the macro's wiring capacitance (Magic,",
         "the wires alone), driven by the macro's clock and reset; the PRBS7 comes out of its own flops",
         "(gtl/macrosim.py).  The formulas are “A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane",
         "applications”, Sec. 1, eqs. (1) and (2), from the simulated tap currents (demo/bench.py).", "",
         "| corner | clock (the sign-off corner's rate) | TAP streams | 010: sim / formula | 111: sim / formula | static power: sim / sum I x VCC | max V_CE | eye height x width | ngspice |",
         "|---|---|---|---|---|---|---|---|---|"]
    for c, rec, r in rows:
        L.append(f"| {c} | {r['period'] * 1e9:.3g} ns, {1e-9 / r['period']:.3f} Gb/s ({RATE_OF[c]}) | PRBS7, "
                 f"{r['prbs_mismatches']} of {r['prbs_checked']} bits differ | {r['v010'] * 1e3:.2f} / {r['f010'] * 1e3:.2f} mV "
                 f"({r['err010']:+.1%}) | {r['v111'] * 1e3:.2f} / {r['f111'] * 1e3:.2f} mV ({r['err111']:+.1%}) | "
                 f"{r['p_static'] * 1e3:.3f} / {r['p_taps'] * 1e3:.3f} mW ({r['err_p']:+.1%}) | {r['vce_max']:.3f} V | "
                 f"{r['eye_height'] * 1e3:.1f} mV x {r['eye_width'] * 1e12:.0f} ps | {rec['seconds']:.0f} s |")
    lim = D.config()["limits"]
    L += ["", f"Limits (demo/demo.yaml limits, taps/supply.yaml): swings within {lim['swing_tol']:.0%}, static power "
          f"within {lim['power_tol']:.0%}, each tail current within {lim['coef_tol']:.0%} of its coefficient, V_CE below "
          "1.6 V over the whole transient; TAP streams equal to the PRBS7 reference (pnr/block.py).", "",
          "| corner | tap currents (mA, pre main post1..4) |", "|---|---|"]
    for c, rec, r in rows:
        L.append(f"| {c} | " + ", ".join(f"{i * 1e3:.3f}" for i in r["currents"]) + " |")
    L += ["", "## Planted faults", "",
          "Each on the analogue part replaying the good run's TAP waveforms (the row part not simulated again).", "",
          "| case | verdict | what the checks said |", "|---|---|---|"]
    for f in faults:
        L.append(f"| {f['cell']} | {'caught' if f['ok'] else 'NOT CAUGHT'} | {f['summary']} |")
    L += ["", "## Eyes", ""] + [f"![{c}](macro_eye_{c}.png)" for c, _, _ in rows] + [""]
    write_if_changed(out, "\n".join(L))
    return out


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0 if argv else 2
    try:
        m = M.load()
        if argv[0] == "netlists":
            netlists(m)
            return 0
        if argv[0] == "run" and len(argv) == 2:
            return exit_code(record_run(m, argv[1]))
        if argv[0] == "fault" and len(argv) == 3:
            return exit_code(run_fault(m, Path(argv[1]), argv[2]))
        if argv[0] == "report":
            out = Path(argv[argv.index("--out") + 1]) if "--out" in argv else BUILD / "reports" / "macro_sim.md"
            print(write_report(m, out))
            return 0
        print(f"gtl.macrosim: unknown command {' '.join(argv)}", file=sys.stderr)
        return 2
    except (SimError, EnvError, BL.SpecError, M.MacroError) as e:
        print(f"gtl.macrosim: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
