"""The router check (issue 39): each row cell in short rows between the kit cells whose pins come
nearest their edges, every pin connected, OpenROAD's pin access and detailed router run with a fixed
seed -- beside the kit's comparable cell in the same design, so ours and the kit's meet the same
contexts.

    python -m gtl.routecheck route <cell> [--lef FILE] [--subject NAME] [--out DIR]
    python -m gtl.routecheck pins <cell> [--lef FILE]      the static pin rules (below), from the LEF
    python -m gtl.routecheck mk          Make rules (build/routecheck.mk)

Contexts: the M2 tracks of the ORFS ihp-sg13g2 platform (make_tracks.tcl) run at a 0.42 um pitch
and the sites at 0.48 um, so where a cell's pins fall against the tracks repeats every 7 sites; the
rows take every one of those 7 site offsets x the cell flipped or not x the neighbours flipped or
not (28 rows; Metal1/Metal3 tracks at 0.48 um meet the 3.78 um rows at 8 different heights on the
way).  Each DUT sits between two NEIGHBOUR cells (sg13g2_and2_1: its A pin comes 0.105 um and its X
pin 0.125 um from the cell edge, the nearest of any kit cell on either side), abutting both.
Every signal pin of every instance is a net of its own to an I/O pin of the block.

Verdict (record 'route', subject the cell): fails on
  * any violation left after detailed routing that touches one of our instances;
  * a pin of ours with fewer access points than the kit's comparable pin (the same name, else the
    description's kit_pins, else the kit cell's least-accessible pin), counted per pin-access
    pattern (OpenROAD keeps one set of access points per master in each context) and averaged
    over the patterns: OpenROAD's database gives a master pin's access points over all its
    patterns, not per pattern;
  * a run that did not finish (no result line, no route), or no access point data.
Printed and recorded: first-iteration violations per instance, ours against the kit's cell.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from .env import BUILD, ROOT, EnvError, require_tool

NEIGHBOUR = "sg13g2_and2_1"
NEIGHBOUR_PINS = ("A", "B", "X")
SINK = "sg13g2_nand4_1"  # the far end of every net, GAP sites away in the same row
SINK_PINS = ("A", "B", "C", "D", "Y")
GAP = 3
OFFSETS = 7              # 7 x 0.48 = 8 x 0.42: every position of the cell against the M2 tracks
SEED = 42                # detailed_route -or_seed
ITERS = 16               # detailed_route -droute_end_iter: what is left after 16 iterations fails
SITE, ROW = 0.48, 3.78
MARGIN_SITES, MARGIN_ROWS = 4, 2


def flow_file(rel: str) -> Path:
    import os
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise EnvError("FLOW_HOME is not set (ORFS' flow folder)")
    p = Path(home) / "platforms" / "ihp-sg13g2" / rel
    if not p.is_file():
        raise EnvError(f"{p} missing (ORFS platform ihp-sg13g2)")
    return p


def lef_pins(lef: Path, macro: str) -> tuple[float, list[str]]:
    """(width, signal pins in LEF order) of a macro in a LEF file."""
    mac = lef_macro(Path(lef).read_text(), macro)
    return mac["w"], list(mac["pins"])


# ---------------------------------------------------------------------------------- static: pins
# Signal pins keep PIN_EDGE from the cell's left and right edges.  Derivation (kit rules, kit pins):
# a router's Via1 may sit with its centre anywhere on a pin and its Metal1 pad reaches 0.145 um from
# that centre (Via1_XX, ORFS sg13g2_tech.lef); the kit's pins come as near as 0.105 um to their
# cell edge (sg13g2_and2_1 A; sg13g2_and2_1 X 0.125); Metal1 space M1.b is 0.18 um.
# 0.18 - 0.105 + 0.145 = 0.22 um.
PIN_EDGE = 0.22
VIA1_PAD_HALF = 0.145
M1_SPACE = 0.18
ROUTING_OBS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "Via1", "Via2", "Via3", "Via4")


def lef_macro(text: str, macro: str) -> dict:
    """{'w': width, 'h': height, 'pins': {signal pin: [(layer, x1, y1, x2, y2)]}, 'supply': {power or
    ground pin: [...]}, 'obs': [(layer, ...)]} of one macro."""
    m = re.search(rf"^MACRO {re.escape(macro)}\b(.*?)^END {re.escape(macro)}\b", text, re.M | re.S)
    if not m:
        raise EnvError(f"no MACRO {macro}")
    body = m.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    if not size:
        raise EnvError(f"MACRO {macro}: no SIZE")

    def rects(chunk):
        out, layer = [], None
        for ln in chunk.splitlines():
            t = ln.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                out.append((layer, *map(float, t[1:5])))
        return out
    pins, supply = {}, {}
    for pn, pb in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", body, re.M | re.S):
        (supply if re.search(r"USE (POWER|GROUND)", pb) else pins)[pn] = rects(pb)
    obs = re.search(r"^\s*OBS\b(.*?)^\s*END\b", body, re.M | re.S)
    return {"w": float(size.group(1)), "h": float(size.group(2)), "pins": pins, "supply": supply,
            "obs": rects(obs.group(1)) if obs else []}


def kit_routing_obs(kit_text: str, ref: str) -> int:
    """The OBS rectangles on Metal2 and above (and their vias) of the kit's comparable cell."""
    return sum(1 for r in lef_macro(kit_text, ref)["obs"] if r[0] in ROUTING_OBS)


def pin_problems(mac: dict, kit_obs: int) -> list[str]:
    """Static pin rules: every signal pin rectangle PIN_EDGE or more from the left and right edges; no
    more Metal2+ obstruction rectangles than the kit's cells have."""
    probs = []
    w = mac["w"]
    if not mac["pins"]:
        probs.append("no signal pin")
    for p, rs in mac["pins"].items():
        if not rs:
            probs.append(f"pin {p}: no shape")
            continue
        d = min(min(r[1], w - r[3]) for r in rs)
        if not round(d, 4) >= PIN_EDGE:
            probs.append(f"pin {p} {d:.3f} um from the cell edge (< {PIN_EDGE})")
    high = [r for r in mac["obs"] if r[0] in ROUTING_OBS]
    if not len(high) <= kit_obs:
        layers = sorted({r[0] for r in high})
        probs.append(f"{len(high)} obstruction rectangle(s) on {', '.join(layers)} (the kit's comparable cell has {kit_obs})")
    return probs


def check_pins(cell, lef: Path | None = None) -> dict:
    lef = Path(lef or cell.lef)
    mac = lef_macro(lef.read_text(), cell.name)
    kit = flow_file("lef/sg13g2_stdcell.lef").read_text()
    ref, _ = comparable(cell)
    probs = pin_problems(mac, kit_routing_obs(kit, ref))
    clear = {p: round(min(min(r[1], mac["w"] - r[3]) for r in rs), 3) for p, rs in mac["pins"].items() if rs}
    return {"ok": not probs, "problems": probs, "clearance": clear,
            "summary": "pin clearance from the edges: " + ", ".join(f"{p} {d:.3f}" for p, d in clear.items())
                       + f" um (>= {PIN_EDGE}); Metal2+ obstructions no more than {ref}'s"}


def comparable(cell) -> tuple[str, dict]:
    """The kit cell ours is compared with and our pin -> its pin."""
    ref = (cell.kit_ref or "").split("+")[0]
    if not ref:
        raise EnvError(f"{cell.name}: no kit_ref in its description")
    # the description's kit_pins (our pin -> the kit pin it is compared with) sit in its liberty
    # section, which the datasheet reads too
    return ref, dict((cell.spec.get("liberty") or {}).get("kit_pins") or {})


def contexts() -> list[dict]:
    out = []
    for k in range(OFFSETS):
        for flip in (False, True):
            for nflip in (False, True):
                out.append({"offset": k, "flip": flip, "nflip": nflip})
    return out


ORIENT = {(0, False): "R0", (0, True): "MY", (1, False): "MX", (1, True): "R180"}


def design(dut: list[tuple[str, float, list[str]]], nb_w: float, sink_w: float) -> tuple[str, list[dict], float]:
    """The Verilog netlist and the placement: for each DUT master, one row per context.  Every signal
    pin of the DUT and of its two neighbours is a net to a pin of a SINK cell (sg13g2_nand4_1) placed
    GAP sites away in the same row, so every net is short and local; returns (verilog, instances,
    row width in um)."""
    import math
    insts, lines, nets = [], [], 0
    row = 0
    width = 0.0
    for master, w, pins in dut:
        for ci, c in enumerate(contexts()):
            r = row + MARGIN_ROWS
            tag = f"{'o' if master.startswith('gtl_') else 'k'}{ci}"
            half = (len(pins) + 1) // 2
            left = [("l", p) for p in NEIGHBOUR_PINS] + [("d", p) for p in pins[:half]]
            right = [("d", p) for p in pins[half:]] + [("r", p) for p in NEIGHBOUR_PINS]
            nl, nr = math.ceil(len(left) / len(SINK_PINS)), math.ceil(len(right) / len(SINK_PINS))
            x = MARGIN_SITES * SITE
            conn = {}
            sinks = []
            for side, lst, n in (("sl", left, nl), ("sr", right, nr)):
                for j in range(n):
                    sinks.append((f"{tag}_{side}{j}", lst[j * len(SINK_PINS):(j + 1) * len(SINK_PINS)]))
            def put(name, m, width_, role, flip, x_):
                insts.append({"name": name, "master": m, "role": role, "row": r, "x": round(x_, 3),
                              "y": round(r * ROW, 3), "w": width_, "orient": ORIENT[(r % 2, flip)], **c})
            for name, lst in sinks[:nl]:
                put(name, SINK, sink_w, "sink", False, x)
                x += sink_w
            x += (GAP + c["offset"]) * SITE
            for role, m, width_, flip in (("l", NEIGHBOUR, nb_w, c["nflip"]), ("d", master, w, c["flip"]),
                                          ("r", NEIGHBOUR, nb_w, c["nflip"])):
                put(f"{tag}_{role}", m, width_, role, flip, x)
                x += width_
            x += (GAP + OFFSETS - c["offset"]) * SITE
            for name, lst in sinks[nl:]:
                put(name, SINK, sink_w, "sink", False, x)
                x += sink_w
            width = max(width, x)
            for name, lst in sinks:
                for (role, p), sp in zip(lst, SINK_PINS):
                    net = f"n{nets}"
                    nets += 1
                    conn.setdefault(f"{tag}_{role}", []).append(f".{p}({net})")
                    conn.setdefault(name, []).append(f".{sp}({net})")
            for i in insts:
                if i["row"] == r and i["name"] in conn:
                    lines.append(f"  {i['master']} {i['name']} ({', '.join(conn[i['name']])});")
            row += 1
    v = ["module rc_top ();"] + [f"  wire n{k};" for k in range(nets)] + lines + ["endmodule", ""]
    return "\n".join(v), insts, width


SCRIPT = r'''
import json, sys
from openroad import Design, Tech
import odb
cfg = json.load(open(sys.argv[1]))
tech = Tech()
for lef in cfg["lefs"]:
    tech.readLef(lef)
d = Design(tech)
d.readVerilog(cfg["verilog"])
d.link("rc_top")
ev = d.evalTclString
ev(f"initialize_floorplan -die_area {{0 0 {cfg['die_w']} {cfg['die_h']}}} "
   f"-core_area {{{cfg['core'][0]} {cfg['core'][1]} {cfg['core'][2]} {cfg['core'][3]}}} -site CoreSite")
ev(f"source {cfg['tracks']}")
ev("add_global_connection -net VDD -pin_pattern {^VDD$} -power")
ev("add_global_connection -net VSS -pin_pattern {^VSS$} -ground")
ev("global_connect")
for i in cfg["insts"]:
    ev(f"place_inst -name {i['name']} -location {{{i['x']} {i['y']}}} -orientation {i['orient']} -status FIRM")
ev("set_routing_layers -signal Metal2-Metal5")
ev("global_route")
ev(f"detailed_route -or_seed {cfg['seed']} -droute_end_iter {cfg['iters']} -output_drc {cfg['drc']} "
   "-drc_report_iter_step 1 -verbose 1")
block = d.getBlock()
# every access point of the block: OpenROAD keeps them per master pin, one set per pin-access
# pattern (a master in one context); their count over a master's patterns, and the patterns
aps = {}
for ap in block.getAccessPoints():
    mp = ap.getMPin()
    if mp is None:
        continue
    key = f"{mp.getMTerm().getMaster().getName()}/{mp.getMTerm().getName()}"
    aps[key] = aps.get(key, 0) + 1
patterns = {}
for inst in block.getInsts():
    patterns.setdefault(inst.getMaster().getName(), set()).add(inst.getPinAccessIdx())
patterns = {k: len(v) for k, v in patterns.items()}
wires = sum(1 for n in block.getNets() if n.getWire() is not None)
print("GTL-RC " + json.dumps({"aps": aps, "patterns": patterns, "routed_nets": wires,
                             "nets": len(list(block.getNets()))}))
'''


def parse_drc(path: Path) -> list[dict]:
    """Markers of an OpenROAD detailed-route DRC report: type, nets/instances, bbox, layer."""
    out = []
    if not path.is_file():
        return out
    text = path.read_text()
    for m in re.finditer(r"violation type: (.*?)\n\s*srcs: (.*?)\n\s*bbox = \(([-\d.]+), ([-\d.]+)\) - \(([-\d.]+), ([-\d.]+)\)"
                         r" on Layer (\S+)", text):
        out.append({"type": m.group(1).strip(), "srcs": m.group(2).split(), "bbox": [float(m.group(i)) for i in range(3, 7)],
                    "layer": m.group(7)})
    return out


def owners(marker: dict, insts: list[dict]) -> list[str]:
    """Instances whose placed box the marker's box touches (an abutted edge counts for both sides)."""
    x1, y1, x2, y2 = marker["bbox"]
    hit = [i["name"] for i in insts if x1 <= i["x"] + i["w"] + 1e-6 and x2 >= i["x"] - 1e-6
           and y1 <= i["y"] + ROW + 1e-6 and y2 >= i["y"] - 1e-6]
    return hit


def run(cell_name: str, lef: Path | None = None, out: Path | None = None, subject: str | None = None,
        iters: int = ITERS) -> dict:
    from . import cells as C
    require_tool("openroad")
    cell = C.get(cell_name)
    lef = Path(lef or cell.lef)
    subject = subject or cell_name
    work = Path(out or BUILD / "routecheck" / subject)
    work.mkdir(parents=True, exist_ok=True)
    kit_lef = flow_file("lef/sg13g2_stdcell.lef")
    ref, kit_pins = comparable(cell)
    ow, opins = lef_pins(lef, cell.name)
    kw, kpins = lef_pins(kit_lef, ref)
    nw, _ = lef_pins(kit_lef, NEIGHBOUR)
    sw, _ = lef_pins(kit_lef, SINK)
    v, insts, row_w = design([(cell.name, ow, opins), (ref, kw, kpins)], nw, sw)
    rows = max(i["row"] for i in insts) + 1 + MARGIN_ROWS
    die_w, die_h = round(row_w + MARGIN_SITES * SITE, 3), round(rows * ROW, 3)
    (work / "rc_top.v").write_text(v)
    cfg = {"lefs": [str(flow_file("lef/sg13g2_tech.lef")), str(kit_lef), str(lef)], "verilog": str(work / "rc_top.v"),
           "die_w": die_w, "die_h": die_h,
           "core": [MARGIN_SITES * SITE / 2, MARGIN_ROWS * ROW, die_w - MARGIN_SITES * SITE / 2, die_h - MARGIN_ROWS * ROW],
           "tracks": str(flow_file("make_tracks.tcl")), "insts": insts, "seed": SEED, "iters": iters, "drc": str(work / "drc.rpt")}
    (work / "cfg.json").write_text(json.dumps(cfg, indent=1))
    (work / "rc.py").write_text(SCRIPT)
    for old in work.glob("drc.rpt*"):
        old.unlink()
    t0 = time.time()
    p = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(work / "rc.py"), str(work / "cfg.json")],
                       capture_output=True, text=True, cwd=work)
    log = work / "openroad.log"
    log.write_text(p.stdout + p.stderr)
    return judge(cell, ref, kit_pins, opins, kpins, insts, p.returncode, p.stdout + p.stderr, work, time.time() - t0)


def first_iter_report(work: Path) -> Path | None:
    """The DRC report written after the first iteration (-drc_report_iter_step 1: <drc>-1.rpt)."""
    p = work / "drc.rpt-1.rpt"
    return p if p.is_file() else None


def judge(cell, ref, kit_pins, opins, kpins, insts, rc, text, work: Path, seconds: float) -> dict:
    probs = []
    m = re.search(r"^GTL-RC (.*)$", text, re.M)
    if rc != 0 or not m:
        tail = " | ".join(text.strip().splitlines()[-3:])[:300]
        return {"ok": False, "problems": [f"openroad did not finish (rc={rc}): {tail}"], "seconds": seconds}
    res = json.loads(m.group(1))
    errors = re.findall(r"^\[ERROR (\S+)\] (.*)$", text, re.M)
    if errors:
        probs.append(f"{len(errors)} OpenROAD error(s): " + "; ".join(f"{c} {t}" for c, t in errors[:3])[:300])
    if res.get("routed_nets", 0) < res.get("nets", 1) - 2:      # all but the VDD/VSS special nets
        probs.append(f"only {res.get('routed_nets')} of {res.get('nets')} nets routed")
    if not res["aps"]:
        probs.append("no access point data")
    final = parse_drc(work / "drc.rpt")
    first_p = first_iter_report(work)
    first = parse_drc(first_p) if first_p else None
    if first is None and not re.search(r"Number of violations = 0", text):
        probs.append("no first-iteration DRC report")
    ours = {i["name"] for i in insts if i["master"] == cell.name}
    kits = {i["name"] for i in insts if i["master"] == ref}
    per_ours = per_kit = 0
    for mk in first or []:
        o = owners(mk, insts)
        per_ours += any(x in ours for x in o)
        per_kit += any(x in kits for x in o)
    left = []
    for mk in final:
        o = owners(mk, insts)
        if any(x in ours for x in o):
            ctx = next(i for i in insts if i["name"] in ours and i["name"] in o)
            left.append(f"{mk['type']} on {mk['layer']} at ({mk['bbox'][0]:.3f}, {mk['bbox'][1]:.3f}) "
                        f"[offset {ctx['offset']}, {'flipped' if ctx['flip'] else 'R0'}, neighbours "
                        f"{'flipped' if ctx['nflip'] else 'R0'}]")
    if left:
        probs.append(f"{len(left)} violation(s) left after routing at our cell: " + "; ".join(left[:3]))
    aps, pats = res["aps"], res.get("patterns") or {}

    def fewest(master, pin):
        """Access points of a master pin per pin-access pattern (context), averaged over them."""
        n, k = aps.get(f"{master}/{pin}"), pats.get(master)
        return round(n / k, 2) if n and k else None
    kmin = {p: fewest(ref, p) for p in kpins}
    table = {}
    for p in opins:
        mine = fewest(cell.name, p)
        kp = p if p in kpins else kit_pins.get(p)
        known = [v for v in kmin.values() if v is not None]
        theirs = kmin.get(kp) if kp in kmin else (min(known) if known else None)
        table[p] = {"ours": mine, "kit_pin": kp or "(fewest)", "kit": theirs, "patterns": pats.get(cell.name)}
        if mine is None or theirs is None:
            probs.append(f"pin {p}: no access point data")
        elif not mine >= theirs:
            probs.append(f"pin {p}: {mine} access points per context, the kit's {ref} {kp or '(fewest)'} has {theirs}")
    n_o, n_k = len(ours), len(kits)
    first_txt = ("first-iteration violations per instance: ours "
                 f"{per_ours / n_o:.2f} ({per_ours}/{n_o}), {ref} {per_kit / n_k:.2f} ({per_kit}/{n_k})"
                 if first is not None else "first iteration clean")
    return {"ok": not probs, "problems": probs, "first_ours": per_ours, "first_kit": per_kit, "n_ours": n_o,
            "n_kit": n_k, "left": len(left), "aps": table, "kit": ref, "summary": first_txt, "seconds": seconds}


def mk_rules() -> str:
    from . import cells as C
    cells = C.all_cells()
    out = ["# generated by gtl/routecheck.py from cells/*/cells.yaml - do not edit",
           "RES_route := " + " ".join(f"build/results/route/{n}.json" for n in cells),
           "RES_pins := " + " ".join(f"build/results/pins/{n}.json" for n in cells),
           "RES_access := " + " ".join(f"build/results/access/{n}.json" for n in cells)]
    for n, c in cells.items():
        lef = c.lef.relative_to(ROOT)
        out += [f"build/results/route/{n}.json: {lef} gtl/routecheck.py NOT_MET.md $(STAMP)/venv",
                f"\t@$(PY) -m gtl.routecheck route {n} $(OK_IF_RECORDED)",
                f"build/results/pins/{n}.json: {lef} gtl/routecheck.py NOT_MET.md $(STAMP)/venv",
                f"\t@$(PY) -m gtl.routecheck pins {n} $(OK_IF_RECORDED)",
                f"build/results/access/{n}.json: {lef} gtl/pinaccess.py gtl/routecheck.py NOT_MET.md $(STAMP)/venv",
                f"\t@$(PY) -m gtl.pinaccess {n} $(OK_IF_RECORDED)"]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    from . import cells as C
    from .check import exit_code, record
    from .notmet import NotMetError, keys, listed_verdict
    argv = list(argv if argv is not None else sys.argv[1:])
    if argv == ["mk"]:
        sys.stdout.write(mk_rules())
        return 0
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("route", "pins"))
    ap.add_argument("cell")
    ap.add_argument("--lef")
    ap.add_argument("--subject")
    ap.add_argument("--out")
    ap.add_argument("--not-met", default=str(ROOT / "NOT_MET.md"))
    ap.add_argument("--no-record", action="store_true")
    a = ap.parse_args(argv)
    try:
        listed = keys(a.not_met, a.what)
        if a.what == "pins":
            t0 = time.time()
            r = dict(check_pins(C.get(a.cell), a.lef), seconds=time.time() - t0)
            summ = r["summary"] if r["ok"] else "; ".join(r["problems"])
        else:
            r = run(a.cell, a.lef, a.out, a.subject)
            aps = ", ".join(f"{p} {v['ours']} vs {v['kit']}" for p, v in r.get("aps", {}).items())
            summ = (r.get("summary", "") + (f"; access points per context (ours vs kit {r.get('kit')}): {aps}" if aps else "")
                    + ("" if r["ok"] else "; " + "; ".join(r["problems"])))
    except (EnvError, ValueError, NotMetError) as e:
        print(f"routecheck: error: {e}", file=sys.stderr)
        return 2
    subject = a.subject or a.cell
    ok, summ = listed_verdict(r["ok"], summ, subject, listed, a.not_met)
    if a.no_record:
        print(("PASS " if ok else "FAIL ") + summ)
    else:
        record(a.what, subject, ok, summ[:900], None, r.get("seconds", 0), detail=r)
    return exit_code(ok)


if __name__ == "__main__":
    sys.exit(main())
