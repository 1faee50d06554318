"""The tap-circuit checks of issue 7 rerun on each block's extracted (PEX) netlist, and the DC tests
of the blocks with no logic.

The benches are the tap helper's own (taps/bench.py, imported, not copied): the block's PEX netlist
is wrapped as the circuit it lays out (tap_bcml / tap_c3mos / term_rppd / tail_reg, same name, ports
and parameters) and handed to the bench as an override of that circuit file, so the schematic run
and the extracted run differ only in that one subcircuit.  Corners: corners.yaml's set ci, tt27 (27 C
typical, mos_tt/hbt_typ/res_typ) and ss125 (125 C slow, mos_ss/hbt_wcs/res_wcs), rails from
taps/supply.yaml.

Stated checks (each can fail; tests/test_blocks.py plants faults):
  taps (bcml, c3mos), per corner, C_L = 50 fF, the block's own tail current, the bench's EDGE_BITS
  pattern, the tap AND its collector loads extracted (the block's `loads` term block):
    issue 7    taps/checks.py judge() on the extracted run, unchanged: V_CE max over the whole
               transient < supply.yaml vce_limit (BCML), differential swing within +-20 % of
               2 * swing_se, each single-ended swing within 10 % of R_L * I_tail, OUTP/OUTN within 10 %;
    swing      and within SWING_TOL of the schematic run at the same corner;
    tail       tail current within ITAIL_TOL of the schematic run;
    edges      20-80 % rise and fall finite and at most EDGE_MAX x the schematic run.
  term  R from VCC to OUTP and to OUTN (op, 0.30 V across) within R_TOL of the schematic rppd of the
        same size at the same corner, within R_TOL_NOM of the design R_L = swing_se / I_tail at 27 C
        typical, and OUTP/OUTN matched within R_MATCH.
  decap capacitance VCC-VSS at VCC = vcc (AC, 10 MHz) within C_TOL of the schematic device and at
        least C_MIN.
  tail  mirror ratio I_tail / I_b (E held at 0.30 V and at 0.15 V, I_b the bench's calibrated bias)
        within K_TOL of the schematic tail_reg at the same corner, and I_tail at 27 C typical within
        K_TOL of the block's tail current (blocks.yaml itail_ma).  A finger-scaled tail (blocks.yaml
        fingers_of) is benched as the circuit it lays out: taps/bench.py tail_instance of its design
        tail (fingers_of) with scale = itail_ma / fingers_of and fingers=True (round(ngt * scale)
        fingers, Ib trimmed for the rounding); a design tail is the same call with scale 1.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

from . import spice
from .corners import corner_set

SWING_TOL = 0.05
ITAIL_TOL = 0.05
EDGE_MAX = 1.5
R_TOL = 0.02
R_TOL_NOM = 0.03
R_MATCH = 0.005
C_TOL = 0.10
C_MIN = 0.9e-12
K_TOL = 0.05
CL_CI = 50e-15
NOM = "tt27"            # corners.yaml: the corner the design values (R_L, I_tail) are set at

CIRCUIT_OF = {"bcml": "tap_bcml.sp", "c3mos": "tap_c3mos.sp", "term": "term_rppd.sp", "tail": "tail_reg.sp"}


def tb():
    from taps import bench
    return bench


def corners():
    """The CI corners: corners.yaml's set ci (tt27, ss125), as tap-bench corners (rails from
    taps/supply.yaml)."""
    B = tb()
    return {n: B.Corner.named(n) for n in corner_set("ci")}


def wrap(b, pex: str, circuit_file: str) -> str:
    """The block's PEX netlist presented as the circuit it lays out: same .subckt name, ports and
    parameters as taps/circuits/<circuit_file>, calling the extracted block inside."""
    B = tb()
    orig = B.circuit_files()[circuit_file]
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)", orig, re.M | re.I)
    if not m:
        raise ValueError(f"{circuit_file}: no .subckt line")
    name = m.group(1)
    toks = m.group(2).replace("\n+", " ").split()
    ports = [t for t in toks if "=" not in t]
    params = [t for t in toks if "=" in t]
    low = {p.lower(): p for p in ports}
    conn = []
    for pn in b.pins:
        if pn.lower() in low:
            conn.append(low[pn.lower()])
        elif pn.upper() == "VDD":
            conn.append(low.get("vcc", low.get("vss", "0")))     # row VDD of a block without logic: AC ground
        elif pn.upper() == "VCC":
            conn.append(low.get("vdd", low.get("vss", "0")))
        else:
            conn.append(f"nc_{pn.lower()}")                           # a pin of the block only (e.g. H): left open
    return (f"* {name} = extracted {b.name} (gtl/blockbench.py wrapper)\n"
            f".subckt {name} {' '.join(ports)} {' '.join(params)}\n"
            f"Xblk {' '.join(conn)} {b.name}\n.ends {name}\n\n" + pex)


def override(b, pex_path: Path | None = None) -> dict[str, str]:
    pex = Path(pex_path or b.pex_netlist).read_text()
    f = CIRCUIT_OF[b.kind]
    return {f: wrap(b, pex, f)}


def _rel(a, ref):
    return abs(a / ref - 1.0) if ref and math.isfinite(a) and math.isfinite(ref) else float("inf")


# ----------------------------------------------------------------------------------------- taps

def tap_override(b, pex_path=None, load_pex=None) -> dict[str, str]:
    """The tap's extracted netlist and, when the block names its termination block (blocks.yaml
    loads), that block's extracted netlist as the collector loads."""
    from .blocks import get
    ov = override(b, pex_path)
    if b.loads:
        lb = get(b.loads)
        lp = Path(load_pex or lb.pex_netlist)
        if not lp.is_file():
            raise FileNotFoundError(f"{b.name}: extracted loads {lp} missing (run blk_pex on {lb.name})")
        ov.update(override(lb, lp))
    return ov


def tap_runs(b, corner_name: str, cl: float = CL_CI, pex_path=None, load_pex=None, logdir: Path | None = None) -> dict:
    """The issue-7 checks (taps/checks.py: V_CE, swing) on the schematic and on the extracted block
    at one corner; returns both records."""
    from taps import checks
    B = tb()
    case = B.Case(kind=b.kind, itail_ma=b.itail_ma, cl=cl, corner=corners()[corner_name])
    logdir = Path(logdir or b.build / "ext")
    s = checks.check(case, logdir=logdir / f"sch_{corner_name}_{cl*1e15:.0f}f")
    p = checks.check(case, override=tap_override(b, pex_path, load_pex), logdir=logdir / f"pex_{corner_name}_{cl*1e15:.0f}f")
    return {"sch": s, "pex": p, "cl": cl, "corner": corner_name}


def tap_verdict(b, r: dict) -> list[str]:
    from taps import checks
    s, p = r["sch"], r["pex"]
    for rec, what in ((s, "schematic"), (p, "extracted")):
        if "error" in rec:
            return [f"{what} run failed: {rec['error']} (log {rec['log']})"]
    bad = []
    if not p["ok"]:
        bad.append("issue-7 checks on the extracted block: " + checks.describe_failure(p).replace("\n", "; "))
    sm, pm = s["meas"], p["meas"]
    if _rel(abs(pm["itail"]), abs(sm["itail"])) > ITAIL_TOL:
        bad.append(f"tail {abs(pm['itail'])*1e3:.3f} mA vs schematic {abs(sm['itail'])*1e3:.3f} mA (> {ITAIL_TOL:.0%})")
    if _rel(pm["swing"], sm["swing"]) > SWING_TOL:
        bad.append(f"swing {pm['swing']*1e3:.0f} mV vs schematic {sm['swing']*1e3:.0f} mV (> {SWING_TOL:.0%})")
    for k in ("rise", "fall"):
        if not (math.isfinite(pm[k]) and pm[k] > 0 and pm[k] <= EDGE_MAX * sm[k]):
            bad.append(f"{k} {pm[k]*1e12:.1f} ps vs schematic {sm[k]*1e12:.1f} ps (limit x{EDGE_MAX})")
    return bad


def check_tap(b, pex_path=None, load_pex=None) -> dict:
    runs, bad = [], []
    for c in corners():
        r = tap_runs(b, c, pex_path=pex_path, load_pex=load_pex)
        runs.append(r)
        bad += [f"{c}: {x}" for x in tap_verdict(b, r)]
    if bad:
        return {"ok": False, "summary": "FAIL " + "; ".join(bad), "runs": runs}
    p = {r["corner"]: r["pex"]["meas"] for r in runs}
    summ = "; ".join(f"{c}: swing {p[c]['swing']*1e3:.0f} mV, tail {abs(p[c]['itail'])*1e3:.2f} mA, "
                     f"rise/fall {p[c]['rise']*1e12:.1f}/{p[c]['fall']*1e12:.1f} ps"
                     + (f", VCE max {p[c]['vce_max']:.3f} V" if b.kind == "bcml" else "") for c in p)
    return {"ok": True, "summary": summ, "runs": runs}


# ----------------------------------------------------------------------------------------- term

def term_r(b, corner_name: str, pex_path=None) -> dict:
    """R(VCC->OUTP), R(VCC->OUTN) of the extracted block and of the schematic rppd pair."""
    B = tb()
    c = corners()[corner_name]
    vcc, _ = B.rails(c)
    w, l = B.si(b.params["w"]), B.si(b.params["l"])
    pex = Path(pex_path or b.pex_netlist).read_text()
    deck = (spice.model_lines(c.mos, c.hbt, c.res) + f".temp {c.temp:g}\n" + ".include blk.sp\n"
            f"Vcc vcc 0 {vcc}\n"
            f"Xb op on vcc vcc 0 {b.name}\n"
            f"Vp op 0 {vcc - 0.3}\nVn on 0 {vcc - 0.3}\n"
            f"Xsp vcc sp 0 rppd w={w} l={l}\nXsn vcc sn 0 rppd w={w} l={l}\n"
            f"Vsp sp 0 {vcc - 0.3}\nVsn sn 0 {vcc - 0.3}\n"
            ".control\nop\nlet ip = abs(i(vp))\nlet inn = abs(i(vn))\nlet isp = abs(i(vsp))\nlet isn = abs(i(vsn))\n"
            "print ip inn isp isn\n.endc\n.end\n")
    ports = list(b.pins)          # OUTP OUTN VCC VDD VSS
    if [p.upper() for p in ports] != ["OUTP", "OUTN", "VCC", "VDD", "VSS"]:
        raise ValueError(f"{b.name}: unexpected term ports {ports}")
    r = spice.run(deck, files={"blk.sp": pex}, tag=f"{b.name} R {corner_name}")
    v = r["meas"]
    if not all(k in v for k in ("ip", "inn", "isp", "isn")):
        raise spice.SpiceError(f"{b.name}: currents missing in the log\n{r['log'][-1500:]}")
    r_of = lambda i: 0.3 / i if i > 1e-12 else float("inf")   # an open load reads as infinite R  # noqa: E731
    return {"pex_p": r_of(v["ip"]), "pex_n": r_of(v["inn"]), "sch_p": r_of(v["isp"]), "sch_n": r_of(v["isn"])}


def check_term(b, pex_path=None) -> dict:
    B = tb()
    rl = B.r_load(b.itail_ma)
    bad, res = [], {}
    for c in corners():
        r = term_r(b, c, pex_path)
        res[c] = r
        for side in ("p", "n"):
            if _rel(r[f"pex_{side}"], r[f"sch_{side}"]) > R_TOL:
                bad.append(f"{c}: R(VCC-OUT{side.upper()}) {r[f'pex_{side}']:.1f} vs schematic {r[f'sch_{side}']:.1f} ohm")
        if _rel(r["pex_p"], r["pex_n"]) > R_MATCH:
            bad.append(f"{c}: OUTP/OUTN loads {r['pex_p']:.2f}/{r['pex_n']:.2f} ohm mismatched")
        if c == NOM and _rel(r["pex_p"], rl) > R_TOL_NOM:
            bad.append(f"{NOM}: R {r['pex_p']:.1f} ohm vs design R_L {rl:.1f} ohm")
    summ = "; ".join(f"{c}: R {res[c]['pex_p']:.1f}/{res[c]['pex_n']:.1f} ohm (schematic {res[c]['sch_p']:.1f})" for c in res)
    return {"ok": not bad, "summary": ("FAIL " + "; ".join(bad)) if bad else summ + f"; R_L {rl:.1f} ohm",
            "r": res, "r_l": rl}


# ----------------------------------------------------------------------------------------- decap

def decap_c(b, corner_name: str, pex_path=None) -> dict:
    B = tb()
    c = corners()[corner_name]
    vcc, _ = B.rails(c)
    f = 10e6
    p = b.params
    ng = int(p["ng"])
    w = float(p["wf"]) * ng * 1e-6
    l = B.si(p["l"])
    pex = Path(pex_path or b.pex_netlist).read_text()
    deck = (spice.model_lines(c.mos, c.hbt, c.res) + f".temp {c.temp:g}\n.include blk.sp\n"
            f"Va a 0 dc {vcc} ac 1\nVb bb 0 dc {vcc} ac 1\n"
            f"Xb a 0 0 {b.name}\n"
            f"Xs 0 bb 0 0 sg13_lv_nmos w={w} l={l} ng={ng}\n"
            f".control\nac lin 1 {f} {f}\nlet ca = -imag(i(va))/(2*pi*{f})\nlet cb = -imag(i(vb))/(2*pi*{f})\n"
            "print ca cb\n.endc\n.end\n")
    r = spice.run(deck, files={"blk.sp": pex}, tag=f"{b.name} C {corner_name}")
    return {"pex": r["meas"]["ca"], "sch": r["meas"]["cb"]}


def check_decap(b, pex_path=None) -> dict:
    bad, res = [], {}
    for c in corners():
        r = decap_c(b, c, pex_path)
        res[c] = r
        if _rel(r["pex"], r["sch"]) > C_TOL:
            bad.append(f"{c}: C {r['pex']*1e12:.3f} pF vs schematic {r['sch']*1e12:.3f} pF")
        if not r["pex"] >= C_MIN:
            bad.append(f"{c}: C {r['pex']*1e12:.3f} pF < {C_MIN*1e12:.2f} pF")
    summ = "; ".join(f"{c}: C {res[c]['pex']*1e12:.3f} pF (schematic {res[c]['sch']*1e12:.3f})" for c in res)
    return {"ok": not bad, "summary": ("FAIL " + "; ".join(bad)) if bad else summ, "c": res}


# ----------------------------------------------------------------------------------------- dispatch

def check_block(b, pex_path=None) -> dict:
    if b.kind in ("bcml", "c3mos"):
        return check_tap(b, pex_path)
    if b.kind == "term":
        return check_term(b, pex_path)
    if b.kind == "decap":
        return check_decap(b, pex_path)
    if b.kind == "tail":
        return check_tail(b, pex_path)
    raise ValueError(f"{b.name}: no extracted check for kind {b.kind}")


VE_POINTS = (0.30, 0.15)       # tail output voltages: the calibration point, and low compliance


def tail_netlist(b) -> tuple[str, float]:
    """The tail as the block lays it out, and the bias Ib its bench sinks: taps/bench.py tail_instance
    of the block's design tail (b.design_ma: fingers_of, else itail_ma) with scale = itail_ma /
    design_ma and fingers=True (scale 1 for a design tail: its own device and calibrated Ib).  Ib is
    read from the instance's current source, so the numbers are tail_instance's, not a copy."""
    B = tb()
    net = B.tail_instance(b.design_ma, "tail", "e", "ib", scale=b.finger_scale, fingers=True)
    m = re.search(r"^Itail\s+ib\s+0\s+(\S+)\s*$", net, re.M)
    if not m:
        raise ValueError(f"{b.name}: no bias source in the tail instance:\n{net}")
    return net, float(m.group(1))


def tail_current(b, corner_name: str, ve: float, override: dict | None) -> float:
    """I(E) of tail_reg (schematic, or the extracted block via override) with the calibrated bias
    current Ib (taps/bench.py calibration, I_tail at 27 C typical; trimmed by tail_instance for a
    finger-scaled tail) and E held at ve."""
    B = tb()
    c = corners()[corner_name]
    deck = B.header(c) + f"Ve e 0 {ve}\n" + tail_netlist(b)[0]
    deck += ".control\nop\nlet itail = abs(i(ve))\nprint itail\n.endc\n.end\n"
    r = spice.run(deck, files=B.circuit_files(override), tag=f"{b.name} tail {corner_name} Ve={ve}")
    if "itail" not in r["meas"]:
        raise spice.SpiceError(f"{b.name}: no tail current in the log\n{r['log'][-1500:]}")
    return r["meas"]["itail"]


def check_tail(b, pex_path=None) -> dict:
    ib = tail_netlist(b)[1]
    ov = override(b, pex_path)
    bad, res = [], {}
    for c in corners():
        for ve in VE_POINTS:
            s = tail_current(b, c, ve, None)
            p = tail_current(b, c, ve, ov)
            res[f"{c}@{ve}"] = {"sch": s, "pex": p, "k_sch": s / ib, "k_pex": p / ib}
            if _rel(p, s) > K_TOL:
                bad.append(f"{c} Ve={ve} V: mirror ratio {p/ib:.1f} vs schematic {s/ib:.1f} (> {K_TOL:.0%})")
    nom = res[f"{NOM}@0.3"]["pex"]
    if _rel(nom, b.itail_ma * 1e-3) > K_TOL:
        bad.append(f"{NOM}: I_tail {nom*1e3:.3f} mA vs design {b.itail_ma:g} mA (> {K_TOL:.0%})")
    summ = "; ".join(f"{k}: I_tail {v['pex']*1e3:.3f} mA = {v['k_pex']:.1f} x Ib (schematic {v['k_sch']:.1f})"
                     for k, v in res.items())
    return {"ok": not bad, "summary": ("FAIL " + "; ".join(bad)) if bad else summ, "tail": res, "ib": ib}


def main(argv=None):
    from .blocks import get
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 1:
        print(__doc__)
        return 2
    r = check_block(get(argv[0]))
    print(json.dumps({k: v for k, v in r.items() if k != "runs"}, indent=1, default=str))
    print(r["summary"])
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
