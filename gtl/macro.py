"""Release 0.3's six-tap macro gtl_tx6 (issue 46): description, layout, views and sign-off.

macro/gtl_tx6.yaml is the one description of the macro; the taps (port, sign, tap block, coefficient)
come from demo/demo.yaml, each tap's tail is the tail block of blocks/blocks.yaml whose itail_ma is
the coefficient, the row part is the routed txrow (pnr/).  Layout and results go to build/macro/
(never committed); the top-level CDL, the Verilog model and the LEF are committed in macro/ and
compared with the regenerated ones.

    python -m gtl.macro gds|drc|lvs|deck|cdl|verilog     one check, its record macro_<check>
    python -m gtl.macro report [--out FILE]               reports/macro.md (+ the picture beside it)
    python -m gtl.macro cdl|verilog --write                  rewrite the committed view
"""
from __future__ import annotations

import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import blocks as BL
from .env import BUILD, ROOT, EnvError

MACRO_DIR = ROOT / "macro"
SPEC = MACRO_DIR / "gtl_tx6.yaml"
DEMO = ROOT / "demo" / "demo.yaml"
GEN = MACRO_DIR / "tx6.rb"


class MacroError(RuntimeError):
    pass


@dataclass
class Tap:
    k: int
    port: str
    role: str
    sign: int
    tap: str          # tap block
    tail: str         # tail block
    ma: float


@dataclass
class Macro:
    name: str
    taps: list
    term: str
    decap: str
    gaps: dict        # gap index -> block
    floor: dict
    row_top: str = "txrow"

    @property
    def build(self) -> Path:
        return BUILD / "macro" / self.name

    @property
    def gds(self) -> Path:
        return self.build / f"{self.name}.gds"

    @property
    def blocks(self) -> list[str]:
        """Every block the macro places, each once, in a fixed order."""
        seen = []
        for n in [t.tap for t in self.taps] + [t.tail for t in self.taps] + list(self.gaps.values()):
            if n not in seen:
                seen.append(n)
        return seen


def tail_for(ma: float, blocks: dict) -> str:
    hits = [b.name for b in blocks.values() if b.kind == "tail" and b.itail_ma is not None
            and abs(b.itail_ma - ma) < 1e-9]
    if len(hits) != 1:
        raise BL.SpecError(f"no single tail block for {ma} mA in blocks/blocks.yaml (found {hits or 'none'})")
    return hits[0]


def load(path: Path = SPEC, demo: Path = DEMO) -> Macro:
    try:
        d = yaml.safe_load(Path(path).read_text())
        dm = yaml.safe_load(Path(demo).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BL.SpecError(f"macro description: {e}") from None
    if not isinstance(d, dict) or not isinstance(dm, dict):
        raise BL.SpecError(f"{path}: expected a mapping")
    for k in ("name", "term", "decap", "gaps", "floor"):
        if k not in d:
            raise BL.SpecError(f"{Path(path).name}: missing '{k}'")
    blocks = BL.all_blocks()
    taps = []
    for k, t in enumerate(dm.get("taps") or []):
        for f in ("port", "role", "sign", "block", "ma"):
            if f not in t:
                raise BL.SpecError(f"{Path(demo).name}: tap {k}: missing '{f}'")
        if t["block"] not in blocks or blocks[t["block"]].kind not in ("bcml", "c3mos"):
            raise BL.SpecError(f"{Path(demo).name}: tap {k}: '{t['block']}' is not a tap block")
        if t["sign"] not in (1, -1):
            raise BL.SpecError(f"{Path(demo).name}: tap {k}: sign must be +1 or -1, got {t['sign']!r}")
        taps.append(Tap(k=k, port=t["port"], role=t["role"], sign=int(t["sign"]), tap=t["block"],
                        tail=tail_for(float(t["ma"]), blocks), ma=float(t["ma"])))
    if len(taps) < 2:
        raise BL.SpecError(f"{Path(demo).name}: the macro needs at least two taps")
    gaps = {}
    for gi, b in (d["gaps"] or {}).items():
        if not isinstance(gi, int) or not 0 <= gi < len(taps) - 1:
            raise BL.SpecError(f"{Path(path).name}: gap {gi!r} is not between two taps")
        if b not in (d["term"], d["decap"]):
            raise BL.SpecError(f"{Path(path).name}: gap {gi}: '{b}' is neither the term nor the decap block")
        gaps[gi] = b
    if list(gaps.values()).count(d["term"]) != 1:
        raise BL.SpecError(f"{Path(path).name}: the termination block must sit in exactly one gap")
    for b in (d["term"], d["decap"]):
        if b not in blocks:
            raise BL.SpecError(f"{Path(path).name}: unknown block '{b}'")
    return Macro(name=d["name"], taps=taps, term=d["term"], decap=d["decap"], gaps=gaps, floor=dict(d["floor"]))


def row_gds() -> Path:
    from pnr.flow import results_dir
    return results_dir() / "6_final.gds"


def gen_params(m: Macro) -> dict:
    return {"row": {"gds": str(row_gds()), "cell": m.row_top},
            "gds": {b: str(BL.get(b).gds) for b in m.blocks},
            "taps": [{"port": t.port, "sign": t.sign, "tap": t.tap, "tail": t.tail} for t in m.taps],
            "term": m.term, "decap": m.decap, "floor": dict(m.floor, gaps={str(k): v for k, v in m.gaps.items()})}


def build(m: Macro, out: Path | None = None, gen: Path = GEN, params: dict | None = None, cell: str | None = None) -> Path:
    """Run the generator into `out` (default build/macro/gtl_tx6/gtl_tx6.gds); nothing half-written."""
    p = params or gen_params(m)
    p["floor"].setdefault("gaps", {str(k): v for k, v in m.gaps.items()})
    missing = [x for x in [p["row"]["gds"], *p["gds"].values()] if not Path(x).is_file()]
    if missing:
        raise MacroError(f"{m.name}: parts not built: {', '.join(missing)} (make pnr-flow blocks)")
    try:
        return BL.run_generator(gen, cell or m.name, Path(out or m.gds), p)
    except BL.BlockError as e:
        raise MacroError(str(e)) from None


def wiring_gds(m: Macro) -> Path:
    return m.build / "wiring" / f"{m.name}_wiring.gds"


def build_wiring(m: Macro) -> Path:
    """The macro's own wiring alone (macro/tx6.rb, variant wiring): no row part and no block, the TAP
    nets, VDD and VSS labelled where the macro meets the row part, each tap's E cut into E<k>T (tap
    side) and E<k>B (tail side); for the extraction of the wires' parasitics (gtl/macrosim.py)."""
    return build(m, out=wiring_gds(m), params=dict(gen_params(m), variant="wiring"), cell=f"{m.name}_wiring")


# ------------------------------------------------------------------------------------------ views

ROW_PORTS = ["CLK", "RESET_B", "SCD", "SCE"]       # the row part's inputs (pnr/block.yaml, pnr/io.tcl)
CDL = MACRO_DIR / "gtl_tx6.cdl"
VERILOG = MACRO_DIR / "gtl_tx6.v"


def ports(m: Macro) -> list[tuple[str, str, str]]:
    """(name, direction, use) in the macro's port order: the CDL, the Verilog model and the LEF."""
    out = [(p, "input", "signal") for p in ROW_PORTS]
    out += [("OUTP", "output", "signal"), ("OUTN", "output", "signal")]
    out += [(f"IB{t.k}", "input", "signal") for t in m.taps]
    out += [("VCC", "inout", "power"), ("VDD", "inout", "power"), ("VSS", "inout", "ground")]
    return out


def row_ports(m: Macro) -> list[str]:
    """txrow's ports in its netlist's order (openroad write_cdl: the Verilog module's order)."""
    taps = [p for t in m.taps for p in (t.port, f"{t.port}_N")]
    return ROW_PORTS + taps + ["VDD", "VSS"]


def tap_inputs(t: Tap) -> tuple[str, str]:
    """(DP, DN) nets of tap t: sign -1 swaps them (demo/demo.yaml: the sign is made in the wiring)."""
    return (t.port, f"{t.port}_N") if t.sign > 0 else (f"{t.port}_N", t.port)


def top_cdl(m: Macro) -> str:
    """The layout-independent top-level schematic: the row part, every tap with its tail, the
    termination pair and the decaps, wired as the description says (kit CDL style)."""
    blocks = BL.all_blocks()
    L = [f"* {m.name}: release 0.3's six-tap pre-emphasis macro (layout-independent top-level schematic,",
         "* written by `python -m gtl.macro cdl --write` from macro/gtl_tx6.yaml and demo/demo.yaml).",
         "* Taps (port, role, sign, tap block, tail block, coefficient):"]
    for t in m.taps:
        L.append(f"*   {t.port} {t.role} {t.sign:+d} {t.tap} {t.tail} {t.ma:g} mA")
    L += ["* sign -1 swaps the tap's DP/DN inputs; E<k> joins tap k to its tail, H<k> is the tail's own",
          "* mirror gate line (not shared); the row part txrow is the routed netlist (pnr/).",
          f".SUBCKT {m.name} " + " ".join(p for p, _, _ in ports(m)),
          "*.PININFO " + " ".join(f"{p}:{ {'input': 'I', 'output': 'O'}.get(d, 'B')}" for p, d, _ in ports(m)),
          "Xrow " + " ".join(row_ports(m)) + f" {m.row_top}"]
    for t in m.taps:
        dp, dn = tap_inputs(t)
        tapnets = {"OUTP": "OUTP", "OUTN": "OUTN", "DP": dp, "DN": dn, "E": f"E{t.k}", "VDD": "VDD", "VSS": "VSS"}
        tailnets = {"E": f"E{t.k}", "IB": f"IB{t.k}", "H": f"H{t.k}", "VCC": "VCC", "VDD": "VDD", "VSS": "VSS"}
        L.append(f"Xtap{t.k} " + " ".join(tapnets[p] for p in blocks[t.tap].pins) + f" {t.tap}")
        L.append(f"Xtail{t.k} " + " ".join(tailnets[p] for p in blocks[t.tail].pins) + f" {t.tail}")
    for gi, b in sorted(m.gaps.items()):
        nets = {"OUTP": "OUTP", "OUTN": "OUTN", "VCC": "VCC", "VDD": "VDD", "VSS": "VSS"}
        L.append(f"X{'term' if b == m.term else 'decap'}{gi} " + " ".join(nets[p] for p in blocks[b].pins) + f" {b}")
    L.append(".ENDS")
    return "\n".join(L) + "\n"


def verilog(m: Macro) -> str:
    """A Verilog model: the row part as its own module (the routed netlist or pnr/block.py's model),
    the analogue part as the sign of the FIR sum (OUTP high when sum of sign x coefficient x bit > 0,
    each tap's bit its TAPt level); IB, VCC, VDD, VSS are ports only."""
    taps = m.taps
    L = [f"// {m.name}: release 0.3's six-tap pre-emphasis macro, a Verilog model (written by",
         "// `python -m gtl.macro verilog --write` from macro/gtl_tx6.yaml and demo/demo.yaml).",
         "// OUTP/OUTN: the sign of the tap sum  sum_k sign_k * I_k * (TAPk ? +1 : -1)  (I_k in uA);",
         "// x when a tap input is x or z.  The analogue levels are in reports/ (the extracted macro).",
         "`timescale 1ns/1ps",
         f"module {m.name} (" + ", ".join(p for p, _, _ in ports(m)) + ");"]
    for p, d, _ in ports(m):
        L.append(f"  {d} {p};")
    L.append("  wire " + ", ".join(f"{t.port}, {t.port}_N" for t in taps) + ";")
    L.append(f"  {m.row_top} row (" + ", ".join(f".{p}({p})" for p in row_ports(m) if p not in ("VDD", "VSS")) + ");")
    terms = []
    for t in taps:
        w = int(round(t.ma * 1000))
        terms.append(f"({t.port} ? {t.sign * w} : {-t.sign * w})")
    L += ["  wire known = ^{" + ", ".join(t.port for t in taps) + "} !== 1'bx;",
          "  wire signed [31:0] sum = " + " + ".join(terms) + ";",
          "  assign OUTP = known ? (sum > 0) : 1'bx;",
          "  assign OUTN = known ? !(sum > 0) : 1'bx;",
          "endmodule"]
    return "\n".join(L) + "\n"


def committed_view(path: Path, text: str, write: bool) -> tuple[bool, str]:
    from .reportfresh import write_if_changed
    if write:
        wrote = write_if_changed(path, text)
        return True, f"{path.relative_to(ROOT)} {'written' if wrote else 'unchanged'}"
    if not path.is_file():
        return False, f"{path.relative_to(ROOT)} missing (python -m gtl.macro {path.suffix[1:]} --write)"
    if path.read_text() != text:
        return False, f"{path.relative_to(ROOT)} differs from the one its description gives (python -m gtl.macro ... --write)"
    return True, f"{path.relative_to(ROOT)} equals the regenerated one"


def lvs_netlist(m: Macro, top: str, out: Path) -> Path:
    """The LVS schematic: the top-level CDL, the row part's netlist with its cells (openroad
    write_cdl of the routed ODB + our cell CDLs + the kit's CDL, as pnr's sign-off), every block's
    CDL, and the CDL of each row cell a block places that the row part does not already bring."""
    from pnr import signoff as S
    from pnr.flow import results_dir
    from . import cells as C
    from .lvs import subckt_headers
    man = S.manifest()
    row = S.write_cdl(results_dir() / "6_final.odb", out.parent / "row" / f"{m.row_top}.cdl", man["cdl_files"])
    text = top + "\n" + row.read_text()
    have = {n.lower() for n in subckt_headers(text)}
    if m.row_top.lower() not in have:
        raise MacroError(f"{m.name}: the row part's netlist has no .SUBCKT {m.row_top}")
    got = subckt_headers(text)[next(n for n in subckt_headers(text) if n.lower() == m.row_top.lower())][0]
    if got != row_ports(m):
        raise MacroError(f"{m.name}: {m.row_top}'s ports are {got}, the macro's schematic expects {row_ports(m)}")
    for b in m.blocks:
        blk = BL.get(b)
        text += "\n" + blk.cdl.read_text()
        for c in blk.cells:
            if c.lower() not in have:
                text += "\n" + C.get(c).cdl.read_text()
                have.add(c.lower())
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


# ------------------------------------------------------------------------------------------ checks

def good_netlist(m: Macro) -> Path:
    """The LVS schematic the good macro's own LVS run wrote (the damaged copies reuse it)."""
    return m.build / "lvs" / f"{m.name}.lvs.cdl"


def run_lvs(m: Macro, gds: Path, run_dir: Path, top_text: str | None = None, netlist: Path | None = None) -> dict:
    """Kit LVS of `gds` against the macro's schematic: written here (the top-level CDL or `top_text`,
    the row part's netlist, the blocks'), or `netlist` as written by an earlier run."""
    from .lvs import run_lvs as kit_lvs
    if netlist is None:
        netlist = lvs_netlist(m, top_text if top_text is not None else top_cdl(m), run_dir / f"{m.name}.lvs.cdl")
    elif not Path(netlist).is_file():
        raise MacroError(f"{m.name}: LVS schematic {netlist} missing (run `python -m gtl.macro lvs` first)")
    return kit_lvs(gds, netlist, m.name, run_dir)


DECK_RULES = ("HBT.a", "HBT.b", "SYM.c", "PWR.a", "BIAS.a", "BIAS.b", "BIAS.c")


def deck_target(m: Macro):
    """What the project deck checks on the macro: every HBT (spacing, orientation) at any depth; the
    bias nets IB<k> (the tails' inputs, routed by the macro) and H (each tail's mirror gate line)
    on Metal3+ and off the rails; the shared output pair mirror-symmetric around every tap; each
    supply one net."""
    from types import SimpleNamespace
    return SimpleNamespace(name=m.name, bias_nets=[f"IB{t.k}" for t in m.taps] + ["H"], symmetric=False, hbt=True)


def deck_extra(m: Macro) -> dict:
    f = m.floor
    return {"pair": "OUTP,OUTN", "pair_cells": ",".join(sorted({t.tap for t in m.taps})), "supplies": "VDD,VSS,VCC",
            "pair_floor": f["bus_outp_y"] + f["bus_w"] / 2, "pair_margin": f["out_x"] + f["out_w"] / 2 + 0.5}


def run_deck(m: Macro, gds: Path, run_dir: Path) -> dict:
    r = BL.run_deck(deck_target(m), gds, run_dir, extra=deck_extra(m))
    r["missing"] = [x for x in DECK_RULES if x not in r["ran"]] + ([] if r["done"] else ["the deck's end"])
    return r


def do(what: str, m: Macro) -> bool:
    """One check with its record macro_<what> (subject gtl_tx6)."""
    from .check import record
    import time
    t0 = time.time()
    if what == "gds":
        p = build(m)
        ok, summ, rep, extra = True, "built", p, {}
    elif what == "drc":
        from .drc import run_drc
        r = run_drc(m.gds, m.name, m.build / "drc")
        ok = r["errors"] == 0
        rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
        summ = "0 errors (kit run_drc.py --no_density)" if ok else f"{r['errors']} errors: {rules}"
        rep, extra = r["report"], {"errors": r["errors"], "rules": dict(r["rules"])}
    elif what == "lvs":
        r = run_lvs(m, m.gds, m.build / "lvs")
        ok = r["ok"]
        summ = ("match (kit LVS deep: the top-level CDL, the row part's routed netlist with its cells' CDL, "
                "the blocks' CDL)" if ok else "; ".join(r["reasons"]))
        rep, extra = (r["lvsdb"] if ok else r["log"]), {}
    elif what == "deck":
        r = run_deck(m, m.gds, m.build / "deck")
        ok = r["errors"] == 0 and not r["missing"]
        rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
        summ = (f"0 violations ({', '.join(DECK_RULES)})" if ok else
                ("; ".join(f"did not run: {x}" for x in r["missing"]) + ("; " if r["missing"] and rules else "") + rules))
        rep, extra = r["report"], {"rules": r["rules"], "ran": r["ran"]}
    elif what in ("cdl", "verilog"):
        path, text = (CDL, top_cdl(m)) if what == "cdl" else (VERILOG, verilog(m))
        ok, summ = committed_view(path, text, write=False)
        rep, extra = path, {}
    else:
        raise MacroError(f"unknown check {what!r}")
    record(f"macro_{what}", m.name, ok, summ[:700], rep, time.time() - t0, **extra)
    return ok


# ------------------------------------------------------------------------------------------ report

RECORDS = ("macro_gds", "macro_drc", "macro_lvs", "macro_deck", "macro_lef", "macro_cdl", "macro_verilog")


def _rec(check: str, subject: str) -> dict:
    from .check import RESULTS
    p = RESULTS / check / f"{subject}.json"
    if not p.is_file():
        raise MacroError(f"record {check}/{subject} missing: run its check first")
    return json.loads(p.read_text())


def areas(m: Macro) -> dict:
    """The macro's area and its parts' (um, um2): the boundary of the built layout, each block's
    description size, the row part's die and core (pnr/config.mk)."""
    import re as _re
    from .env import kit_python
    code = ("import klayout.db as db,sys\nly=db.Layout();ly.read(sys.argv[1])\n"
            "b=db.Region(ly.top_cell().begin_shapes_rec(ly.layer(189,4))).bbox().to_dtype(ly.dbu)\n"
            "print(b.width(),b.height())")
    r = subprocess.run([kit_python(), "-c", code, str(m.gds)], capture_output=True, text=True)
    if r.returncode:
        raise MacroError(f"{m.name}: boundary of {m.gds} not read: {(r.stderr or r.stdout).strip()[-200:]}")
    w, h = (float(x) for x in r.stdout.split())
    cfg = (ROOT / "pnr" / "config.mk").read_text()
    die = [float(x) for x in _re.search(r"DIE_AREA\s*=\s*([\d. ]+)", cfg).group(1).split()]
    core = [float(x) for x in _re.search(r"CORE_AREA\s*=\s*([\d. ]+)", cfg).group(1).split()]
    blocks = BL.all_blocks()
    parts = [("row part txrow (die)", 1, die[2] - die[0], die[3] - die[1])]
    count: dict[str, int] = {}
    for n in [t.tap for t in m.taps] + [t.tail for t in m.taps] + list(m.gaps.values()):
        count[n] = count.get(n, 0) + 1
    for n, c in count.items():
        parts.append((n, c, blocks[n].width, blocks[n].height))
    total = sum(c * pw * ph for _, c, pw, ph in parts)
    return {"w": w, "h": h, "area": w * h, "parts": parts, "sum": total,
            "core": (core[2] - core[0]) * (core[3] - core[1])}


def write_report(m: Macro, out: Path) -> Path:
    from .reportfresh import write_if_changed
    from pnr.picture import render
    a = areas(m)
    png = out.with_name(f"macro_{m.name}.png")
    render(m.gds, png, 1600)
    L = [f"# The six-tap macro {m.name} (release 0.3)", "",
         "Written by `python -m gtl.macro report` (`make macro`; `make test` writes it under build/reports/ and",
         "compares it with this copy).  The macro: the routed row part txrow (pnr/, reports/pnr.md) and the",
         "analogue part -- six BCML taps with their coefficient tails, the rppd termination pair and the",
         "decaps (blocks/, reports/blocks.md) -- in one layout drawn by macro/tx6.rb from macro/gtl_tx6.yaml",
         "and the taps of demo/demo.yaml.", "",
         "| tap | port | role | sign | tap block | tail block | coefficient |", "|---|---|---|---|---|---|---|"]
    for t in m.taps:
        L.append(f"| {t.k} | {t.port} | {t.role} | {t.sign:+d} | {t.tap} | {t.tail} | {t.ma:g} mA |")
    L += ["", "## Sign-off", "", "| check | verdict | what it found |", "|---|---|---|"]
    what = {"macro_gds": "layout built", "macro_drc": "kit DRC (run_drc.py --no_density)",
            "macro_lvs": "kit LVS (deep) against the layout-independent CDL",
            "macro_deck": "project deck (klayout/gtl_project.drc, macro mode)",
            "macro_lef": "LEF abstract (macro/gtl_tx6.lef)", "macro_cdl": "top-level CDL (macro/gtl_tx6.cdl)",
            "macro_verilog": "Verilog model (macro/gtl_tx6.v)"}
    for c in RECORDS:
        r = _rec(c, m.name)
        L.append(f"| {what[c]} | {'PASS' if r['ok'] else 'FAIL'} | {r['summary']} |")
    from .check import RESULTS
    dmg = sorted((RESULTS / "damage").glob("macro_*.json")) + sorted((RESULTS / "damage").glob(f"lvs_{m.name}_*.json"))
    L += ["", "### Damaged copies", "",
          "Each must be caught by the check it names, for its own reason (tests/cases/macro_*.yaml; the LVS",
          "fault list tests/cases/lvs_faults.yaml on the macro's schematic).", "",
          "| case | verdict (the copy failed, or passed, as it must) | what the check said |", "|---|---|---|"]
    for p in dmg:
        r = json.loads(p.read_text())
        L.append(f"| {p.stem} | {'PASS' if r['ok'] else 'FAIL'} | {r['summary']} |")
    if not dmg:
        L.append("| (none recorded) | NOT RUN | |")
    L += ["", "## Area", "",
          f"Macro: {a['w']:.2f} x {a['h']:.2f} um = {a['area']:.0f} um2 (its prBoundary).", "",
          "| part | count | each (um) | area (um2) |", "|---|---|---|---|"]
    for n, c, pw, ph in a["parts"]:
        L.append(f"| {n} | {c} | {pw:.2f} x {ph:.2f} | {c * pw * ph:.0f} |")
    L += [f"| sum of the parts | | | {a['sum']:.0f} |", "",
          f"The parts fill {a['sum'] / a['area'] * 100:.0f} % of the macro; the rest is wiring room (the TAP",
          "wires and the output buses below the tap row, the tail gaps) and the space the row part's",
          f"floorplan leaves: its die is 100 x 100 um for a {a['core']:.0f} um2 core (pnr/config.mk), with its",
          "power ring in the margin.", "",
          f"![{m.name}](macro_{m.name}.png)", ""]
    write_if_changed(out, "\n".join(L))
    return out


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0 if argv else 2
    try:
        m = load()
        what = argv[0]
        if what in ("cdl", "verilog") and "--write" in argv:
            path, text = (CDL, top_cdl(m)) if what == "cdl" else (VERILOG, verilog(m))
            print(committed_view(path, text, write=True)[1])
            return 0
        if what == "report":
            out = Path(argv[argv.index("--out") + 1]) if "--out" in argv else BUILD / "reports" / "macro.md"
            print(write_report(m, out))
            return 0
        if what in ("gds", "drc", "lvs", "deck", "cdl", "verilog"):
            from .check import exit_code
            return exit_code(do(what, m))
        print(f"gtl.macro: unknown command {what!r}", file=sys.stderr)
        return 2
    except (BL.SpecError, MacroError, EnvError, FileNotFoundError) as e:
        print(f"gtl.macro: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
