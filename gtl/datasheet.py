"""Datasheets: one markdown page per row cell (reports/datasheet/<cell>.md) and a summary of the
library against the kit (reports/datasheet/summary.md), generated from the committed views
(lib/gtl_stdcell_*.lib, cells/*/<cell>.lef, cells.yaml) and the kit's Liberty / LEF.  The layout
picture is rendered by KLayout (klayout/render.py) into build/datasheet/<cell>.png; the pages link
to it (pictures are built, not committed).

    python -m gtl.datasheet [--cells a,b] [--no-pictures]

The stated point: input slew 96.6 ps (the kit's 2nd slew index), output load 10 fF x drive;
constraints at 96.6 ps on both pins; values interpolated bilinearly in each table (ours and the
kit's).  Ratio = ours / kit cell (for a cell compared with two kit cells, e.g. mux2 + dlhq: area
and leakage are the sums, delays and power those of the kit cell that has the matching arc).
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from . import cells as C
from . import corners as K
from .env import BUILD, ROOT, klayout_env, require_tool
from .liberty_read import interp, parse_file

OUT = ROOT / "reports" / "datasheet"
PICS = BUILD / "datasheet"
SLEW = 0.0966
LOAD = 0.010
CORNERS = tuple(K.corner_set("liberty"))      # corners.yaml: tt25, ss125, ffm40
CORNER_TXT = {k: f"{k} {K.corner(k).vdd:.2f} V {K.corner(k).temp:g} C" for k in CORNERS}
TYP = "tt25"                                  # pin capacitances, energy ratio
LEAK_CORNERS = ("tt25", "ss125")              # leakage ratios in the summary


def libs(prefix: str, kit: bool) -> dict:
    from . import char, liberty
    out = {}
    for k in CORNERS:
        if kit:
            out[k] = char.kit_lib(k)
        else:
            p = liberty.lib_path(k)
            out[k] = parse_file(p) if p.is_file() else None
    return out


def kit_refs(cell) -> list[str]:
    return [x.strip() for x in (cell.kit_ref or "").split("+") if x.strip()]


def timing(cg, out, pin, ttype, when=None):
    p = cg.group("pin", out) if cg is not None else None
    if p is None:
        return None
    cands = [t for t in p.all("timing") if t.attr("related_pin") == pin
             and (t.attr("timing_type") or "combinational") == ttype]
    if when is not None:
        w = [t for t in cands if (t.attr("when") or "").replace(" ", "") == when.replace(" ", "")]
        if w:
            return w[0]
    return cands[0] if cands else None


def fmt_ps(v):
    return "-" if v is None else f"{v * 1e3:.1f}"


def ratio(a, b):
    return "-" if a is None or b in (None, 0) else f"{a / b:.2f}"


def first_arc(cg):
    for p in cg.all("pin"):
        if p.attr("direction") == "output":
            for t in p.all("timing"):
                return p.name, t
    return None, None


def cell_numbers(cell, ours: dict, kit: dict) -> dict:
    """Key figures per corner, ours and kit: main-arc delay, leakage, internal power, setup."""
    load = LOAD * (cell.drive or 1)
    kmap = (cell.spec.get("liberty") or {}).get("kit_pins") or {}
    refs = kit_refs(cell)
    res = {}
    for k in CORNERS:
        lib = ours.get(k)
        cg = lib.group("cell", cell.name) if lib is not None else None
        if cg is None:
            continue
        out, t = first_arc(cg)
        r = dict(arc=f"{t.attr('related_pin')}->{out}" if t else "-")
        if t is not None:
            for kind in ("cell_rise", "cell_fall"):
                g = t.group(kind)
                r[kind] = interp(g, SLEW, load) if g else None
            r["power"] = arc_energy(cg, t.attr("related_pin"), load)
        r["leak"] = float(cg.attr("cell_leakage_power"))
        r["setup"] = _setup(cg)
        r["idle"] = idle_clock_energy(cg)
        # kit
        kr = {"leak": 0.0}
        for ref in refs:
            kc = kit[k].group("cell", ref)
            if kc is None:
                continue
            kr["leak"] += float(kc.attr("cell_leakage_power"))
            if t is not None and "cell_rise" not in kr:
                kt = timing(kc, kmap.get(out, out), kmap.get(t.attr("related_pin"), t.attr("related_pin")),
                            t.attr("timing_type") or "combinational")
                if kt is not None:
                    kr["kit_cell"] = ref
                    for kind in ("cell_rise", "cell_fall"):
                        g = kt.group(kind)
                        kr[kind] = interp(g, SLEW, load) if g else None
                    kr["power"] = arc_energy(kc, kmap.get(t.attr("related_pin"), t.attr("related_pin")), load,
                                             [kmap.get(o, o) for o in _outputs(cg)])
            if kr.get("setup") is None:
                kr["setup"] = _setup(kc)
            if kr.get("idle") is None:
                kr["idle"] = idle_clock_energy(kc)
        r["kit"] = kr
        res[k] = r
    return res


def _outputs(cg) -> list[str]:
    return [p.name for p in cg.all("pin") if p.attr("direction") == "output"]


def arc_energy(cg, pin: str, load: float, outs: list[str] | None = None):
    """Internal energy of one output transition of the arc from `pin`, as a power tool charges it:
    the first internal_power group related to `pin` of every output (`outs`, default all: a
    flop's Q and Q_N both move on a clock edge), mean of rise and fall, summed over the outputs."""
    tot, any_ = 0.0, False
    for o in outs or _outputs(cg):
        p = cg.group("pin", o)
        ip = [i for i in (p.all("internal_power") if p is not None else []) if i.attr("related_pin") == pin]
        pw = [interp(i.group(kk), SLEW, load) for i in ip[:1] for kk in ("rise_power", "fall_power") if i.group(kk)]
        if pw:
            tot += sum(pw) / len(pw)
            any_ = True
    return tot if any_ else None


def idle_clock_energy(cg):
    """Energy of one clock cycle (a rise and a fall) that moves no output, from the clock pin's own
    internal_power: the mean over its groups (states) whose rise and fall are both tables, i.e.
    in which neither clock edge moves an output.  None for a cell without a clock pin."""
    for p in cg.all("pin"):
        if p.attr("clock") != "true":
            continue
        vals = []
        for ip in p.all("internal_power"):
            if ip.attr("when") is None:
                continue
            r, f = ip.group("rise_power"), ip.group("fall_power")
            if r is not None and f is not None and r.floats("index_1") and f.floats("index_1"):
                vals.append(interp(r, SLEW) + interp(f, SLEW))
        return sum(vals) / len(vals) if vals else None
    return None


def _setup(cg):
    vals = []
    for p in cg.all("pin"):
        for t in p.all("timing"):
            if (t.attr("timing_type") or "").startswith("setup"):
                for kind in ("rise_constraint", "fall_constraint"):
                    g = t.group(kind)
                    if g is not None:
                        vals.append(interp(g, SLEW, SLEW))
    return max(vals) if vals else None


def picture(cell) -> Path | None:
    if not cell.gds.is_file():
        return None
    require_tool("klayout")
    out = PICS / f"{cell.name}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gtl_render_") as td:
        p = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "render.py"), "-rd", f"gds={cell.gds}",
                            "-rd", f"out={out}", "-rd", "w=900"], env=klayout_env(td), capture_output=True,
                           text=True)
    if p.returncode or not out.is_file():
        raise RuntimeError(f"{cell.name}: layout picture failed: {p.stderr.strip()[-300:]}")
    return out


def page(cell, ours, kit) -> str:
    from .kitref import kit_area
    refs = kit_refs(cell)
    ka = sum(kit_area(r) or 0 for r in refs) or None
    nums = cell_numbers(cell, ours, kit)
    load = LOAD * (cell.drive or 1)
    L = [f"# {cell.name}", "",
         f"![layout of {cell.name}](../../build/datasheet/{cell.name}.png)", "",
         "*Layout picture: built by `make datasheet` (KLayout, klayout/render.py), not committed.*", "",
         f"**Function:** `{cell.function}`" + (f"  \n**State:** `{_state(cell)}`" if _state(cell) else ""), "",
         f"**Size:** {cell.width:.2f} x 3.78 um = {cell.area:.4f} um2 ({cell.sites} sites)"
         + (f"; nearest kit cell {' + '.join(refs)}: {ka:.4f} um2, ratio **{cell.area / ka:.2f}**" if ka else ""), "",
         "## Pins", "", f"| pin | direction | capacitance {TYP} (fF) | LEF antenna |", "|---|---|---|---|"]
    cg = ours[TYP].group("cell", cell.name) if ours.get(TYP) is not None else None
    ant = _antenna(cell)
    for p, d in cell.pins.items():
        cap = "-"
        if cg is not None and cg.group("pin", p) is not None and cg.group("pin", p).attr("capacitance"):
            cap = f"{float(cg.group('pin', p).attr('capacitance')) * 1e3:.2f}"
        L.append(f"| {p} | {d} | {cap} | {ant.get(p, '-')} |")
    L += ["| VDD / VSS | power / ground (Metal1 rails, SHAPE ABUTMENT) | - | - |", "",
          f"## Key figures (slew {SLEW * 1e3:.1f} ps, load {load * 1e3:.0f} fF)", "",
          "| corner | arc | rise (ps) | fall (ps) | kit rise / fall (ps) | delay ratio | leakage (pW) | kit (pW) | "
          "int. energy (fJ) | kit (fJ) | idle clock (fJ/cycle) | kit (fJ/cycle) | setup (ps) | kit setup (ps) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k, r in nums.items():
        kr = r["kit"]
        mine = _mean(r.get("cell_rise"), r.get("cell_fall"))
        theirs = _mean(kr.get("cell_rise"), kr.get("cell_fall"))
        L.append(f"| {CORNER_TXT[k]} | {r['arc']} | {fmt_ps(r.get('cell_rise'))} | {fmt_ps(r.get('cell_fall'))} | "
                 f"{fmt_ps(kr.get('cell_rise'))} / {fmt_ps(kr.get('cell_fall'))} | {ratio(mine, theirs)} | "
                 f"{r['leak']:.1f} | {kr['leak']:.1f} | {_fj(r.get('power'))} | {_fj(kr.get('power'))} | "
                 f"{_fj(r.get('idle'))} | {_fj(kr.get('idle'))} | {fmt_ps(r.get('setup'))} | {fmt_ps(kr.get('setup'))} |")
    L += ["", "Delays and energies from the committed Liberty (lib/gtl_stdcell_*.lib, our characteriser on the "
          "Magic RC-extracted netlist), the kit's from libs.ref/sg13g2_stdcell/lib; interpolated at the stated point. "
          "Internal energy: one output transition of the arc as a power tool charges it, the mean of rise and fall of "
          "the internal_power group related to the arc's pin on every output (a flop's Q and Q_N both move; the "
          "energy of an edge is split between the outputs that switch and excludes C_L*V^2; see gtl/char.py). "
          "Idle clock: one clock cycle that moves no output, the clock pin's own rise + fall energy, the mean over "
          "the states in which neither edge moves an output."]
    return "\n".join(L) + "\n"


def _state(cell):
    lib = cell.spec.get("liberty") or {}
    for k in ("ff", "latch"):
        if k in lib:
            return f"{k} (IQ, IQN) " + ", ".join(f"{a}: {b}" for a, b in lib[k].items())
    return ""


def _antenna(cell):
    from .lef import parse
    if not cell.lef.is_file():
        return {}
    m = parse(cell.lef.read_text()).get(cell.name) or {"pins": {}}
    out = {}
    for p, d in m["pins"].items():
        parts = []
        if d.get("antennagatearea"):
            parts.append(f"gate {d['antennagatearea']:.4f} um2")
        if d.get("antennadiffarea"):
            parts.append(f"diff {d['antennadiffarea']:.4f} um2")
        out[p] = ", ".join(parts) or "-"
    return out


def _mean(a, b):
    v = [x for x in (a, b) if x is not None]
    return sum(v) / len(v) if v else None


def _fj(v):
    return "-" if v is None else f"{v * 1e3:.2f}"


def summary(cells, ours, kit) -> str:
    from .kitref import kit_area
    L = ["# GoTapLink row cells against sg13g2_stdcell", "",
         f"Generated by `make datasheet` (gtl/datasheet.py) from the committed Liberty and LEF. Point: slew "
         f"{SLEW * 1e3:.1f} ps, load 10 fF x drive; ratios = ours / nearest kit cell (delay: mean of rise and fall "
         "of the main arc; internal energy: one transition of the main arc, every output's group, mean of rise and "
         "fall; idle clock: a clock cycle that moves no output; leakage: cell_leakage_power).", "",
         "| cell | kit cell | area ratio | " + " | ".join(f"delay ratio {k}" for k in CORNERS) + " | "
         + " | ".join(f"leakage ratio {k}" for k in LEAK_CORNERS) + f" | int. energy ratio {TYP} | idle clock ratio {TYP} |",
         "|---" * (5 + len(CORNERS) + len(LEAK_CORNERS)) + "|"]
    tot = {"a": [], "d": []}
    for c in cells:
        refs = kit_refs(c)
        ka = sum(kit_area(r) or 0 for r in refs) or None
        n = cell_numbers(c, ours, kit)
        row = [c.name, " + ".join(refs) or "-", ratio(c.area, ka)]
        for k in CORNERS:
            r = n.get(k, {})
            kr = r.get("kit", {})
            row.append(ratio(_mean(r.get("cell_rise"), r.get("cell_fall")), _mean(kr.get("cell_rise"), kr.get("cell_fall"))))
        for k in LEAK_CORNERS:
            r = n.get(k, {})
            row.append(ratio(r.get("leak"), r.get("kit", {}).get("leak")))
        r = n.get(TYP, {})
        row.append(ratio(r.get("power"), r.get("kit", {}).get("power")))
        row.append(ratio(r.get("idle"), r.get("kit", {}).get("idle")))
        L.append("| " + " | ".join(row) + " |")
    L += ["", "These are the two Liberty files as a power tool reads them. The flops' internal energy ratio is not "
          "the cells': the kit's flops put the whole energy of a clock edge on Q's and again on Q_N's "
          "internal_power (sg13g2_dfrbp_1 at tt25, 18.6 ps, 1 fF: 30.1 fJ on Q and 30.8 fJ on Q_N for an edge that "
          "costs 30.8 fJ in all), and add the load's 1/2 C V^2 on top, so a tool charges a kit flop's capture about "
          "twice; ours split the edge's energy between the outputs that switch, without the load's share. Both "
          "cells extracted, in one deck, are compared in [logic_vs_kit.md](../logic_vs_kit.md): energy per "
          "transition, idle clock energy, leakage, delays, setup and hold.",
          "", "Per-cell pages: " + ", ".join(f"[{c.name}]({c.name}.md)" for c in cells) + "."]
    return "\n".join(L) + "\n"


def write(path: Path, text: str):
    """A committed page: written only when it changes (gtl.reportfresh.write_if_changed)."""
    from .reportfresh import write_if_changed
    write_if_changed(path, text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells")
    ap.add_argument("--no-pictures", action="store_true")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        allc = C.all_cells()
        cells = [C.get(n) for n in a.cells.split(",")] if a.cells else list(allc.values())
    except C.SpecError as e:
        print(f"datasheet: error: {e}", file=sys.stderr)
        return 2
    ours, kit = libs("gtl", False), libs("kit", True)
    if ours.get(TYP) is None:
        print("datasheet: error: no committed Liberty (run `make lib`)", file=sys.stderr)
        return 2
    out = Path(a.out)
    for c in cells:
        if not a.no_pictures:
            picture(c)
        write(out / f"{c.name}.md", page(c, ours, kit))
        print(f"datasheet: {out / (c.name + '.md')}")
    write(out / "summary.md", summary(list(allc.values()), ours, kit))
    print(f"datasheet: {out / 'summary.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
