"""The router check (issue 39): each row cell in short rows between the kit cells whose pins come
nearest their edges, every pin connected, OpenROAD's pin access and detailed router run with a fixed
seed -- beside the kit's comparable cell in the same design, so ours and the kit's meet the same
contexts.

    python -m gtl.routecheck route <cell> [--lef FILE] [--subject NAME] [--out DIR]
    python -m gtl.routecheck pins <cell> [--lef FILE]      the static pin rules (below), from the LEF
    python -m gtl.routecheck mk          Make rules (build/routecheck.mk)
    python -m gtl.routecheck kit-ref [CELL ...]   the kit side of each cell's check into reports/route_kit.json

Contexts: the M2 tracks of the ORFS ihp-sg13g2 platform (make_tracks.tcl) run at a 0.42 um pitch
and the sites at 0.48 um, so where a cell's pins fall against the tracks repeats every 7 sites; the
rows take every one of those 7 site offsets x the cell flipped or not x the neighbours flipped or
not (28 rows; Metal1/Metal3 tracks at 0.48 um meet the 3.78 um rows at 8 different heights on the
way).  Each DUT sits between two NEIGHBOUR cells (sg13g2_and2_1: its A pin comes 0.105 um and its X
pin 0.125 um from the cell edge, the nearest of any kit cell on either side), abutting both.
Every signal pin of every instance is a net of its own to an I/O pin of the block.

Two OpenROAD jobs on one die, every instance where the whole design puts it: our 28 rows alone, and
the kit cell's 28 rows alone (rows do not share nets, and pin access is found per master and
context).  The kit's job uses nothing of ours but the die and row positions; `make route-kit-ref`
runs it and commits its evidence with the job's print (netlist, placement, settings, the content of
every file it reads, the script, OpenROAD's version) in reports/route_kit.json, and the check takes
it from there while the print is today's (else it fails, naming the cause).

Verdict (record 'route', subject the cell): fails on
  * any violation left after detailed routing that touches one of our instances;
  * a pin of ours with fewer access points than the kit's comparable pin (the same name, else the
    description's kit_pins, else the kit cell's least-accessible pin), counted per pin-access
    pattern (OpenROAD keeps one set of access points per master in each context) and averaged
    over the patterns: OpenROAD's database gives a master pin's access points over all its
    patterns, not per pattern;
  * a run that did not finish (no result line, no route), or no access point data;
  * a kit side missing from the reference, or made by another job than today's.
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


def design(dut: list[tuple[str, float, list[str]]], nb_w: float, sink_w: float,
           only: set | None = None) -> tuple[str, list[dict], float]:
    """The Verilog netlist and the placement: for each DUT master, one row per context.  Every signal
    pin of the DUT and of its two neighbours is a net to a pin of a SINK cell (sg13g2_nand4_1) placed
    GAP sites away in the same row, so every net is short and local; returns (verilog, instances,
    row width in um).  With `only`, the rows of the other DUT masters stay empty: every instance
    kept sits where it sits in the whole design, on the same die."""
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
            if only is not None and master not in only:      # the row stays, empty; the names stay
                insts = [i for i in insts if i["row"] != r]
                lines = [ln for ln in lines if f" {tag}_" not in ln]
            row += 1
    used = sorted({int(n) for ln in lines for n in re.findall(r"\(n(\d+)\)", ln)})
    v = ["module rc_top ();"] + [f"  wire n{k};" for k in used] + lines + ["endmodule", ""]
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


def _sha(b: bytes | str) -> str:
    import hashlib
    return hashlib.sha256(b.encode() if isinstance(b, str) else b).hexdigest()


def openroad_version() -> str:
    p = subprocess.run(["openroad", "-version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    v = (p.stdout + p.stderr).strip().splitlines()
    if p.returncode or not v:
        raise EnvError(f"openroad -version: no version (exit {p.returncode})")
    return v[0].strip()


def jobs(cell, lef: Path, work: Path, iters: int = ITERS) -> dict:
    """The two OpenROAD jobs of a cell's router check, on one die with every instance where the
    whole design (ours and the kit's comparable cell, 28 rows each) puts it: 'ours' holds our rows,
    'kit' the kit's.  Each: (verilog, cfg, instances)."""
    kit_lef = flow_file("lef/sg13g2_stdcell.lef")
    ref, kit_pins = comparable(cell)
    ow, opins = lef_pins(lef, cell.name)
    kw, kpins = lef_pins(kit_lef, ref)
    nw, _ = lef_pins(kit_lef, NEIGHBOUR)
    sw, _ = lef_pins(kit_lef, SINK)
    dut = [(cell.name, ow, opins), (ref, kw, kpins)]
    _, every, row_w = design(dut, nw, sw)
    rows = max(i["row"] for i in every) + 1 + MARGIN_ROWS
    die_w, die_h = round(row_w + MARGIN_SITES * SITE, 3), round(rows * ROW, 3)
    out = {"ref": ref, "kit_pins": kit_pins, "opins": opins, "kpins": kpins}
    for side, master, lefs in (("ours", cell.name, [flow_file("lef/sg13g2_tech.lef"), kit_lef, lef]),
                               ("kit", ref, [flow_file("lef/sg13g2_tech.lef"), kit_lef])):
        w = work / side
        v, insts, _ = design(dut, nw, sw, only={master})
        cfg = {"lefs": [str(x) for x in lefs], "verilog": str(w / "rc_top.v"), "die_w": die_w, "die_h": die_h,
               "core": [MARGIN_SITES * SITE / 2, MARGIN_ROWS * ROW, die_w - MARGIN_SITES * SITE / 2, die_h - MARGIN_ROWS * ROW],
               "tracks": str(flow_file("make_tracks.tcl")), "insts": insts, "seed": SEED, "iters": iters,
               "drc": str(w / "drc.rpt")}
        out[side] = (v, cfg, insts)
    return out


def job_print(v: str, cfg: dict) -> str:
    """What decides an OpenROAD job's evidence: its netlist, its settings and placement, the content
    of every file it reads, the script and OpenROAD's version (not where the files are, nor the
    router's iteration limit)."""
    # not the iteration limit: what the verdict reads of the kit side (access points, patterns, the
    # first iteration's violations) is found before it counts
    c = {k: x for k, x in cfg.items() if k not in ("verilog", "drc", "lefs", "tracks", "iters")}
    c["lefs"] = [_sha(Path(x).read_bytes()) for x in cfg["lefs"]]
    c["tracks"] = _sha(Path(cfg["tracks"]).read_bytes())
    return _sha("\n".join([v, json.dumps(c, sort_keys=True), SCRIPT, openroad_version()]))


def run_job(v: str, cfg: dict, work: Path) -> tuple[int, str, float]:
    work.mkdir(parents=True, exist_ok=True)
    (work / "rc_top.v").write_text(v)
    (work / "cfg.json").write_text(json.dumps(cfg, indent=1))
    (work / "rc.py").write_text(SCRIPT)
    for old in work.glob("drc.rpt*"):
        old.unlink()
    t0 = time.time()
    p = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(work / "rc.py"), str(work / "cfg.json")],
                       capture_output=True, text=True, cwd=work)
    (work / "openroad.log").write_text(p.stdout + p.stderr)
    return p.returncode, p.stdout + p.stderr, time.time() - t0


def side_result(master: str, pins: list[str], insts: list[dict], rc: int, text: str, work: Path) -> dict:
    """One master's evidence from its job: access points per pin over its patterns, the patterns,
    first-iteration and final violations touching its instances; 'problems' when the job gives none."""
    m = re.search(r"^GTL-RC (.*)$", text, re.M)
    if rc != 0 or not m:
        tail = " | ".join(text.strip().splitlines()[-3:])[:300]
        return {"problems": [f"openroad did not finish (rc={rc}): {tail}"]}
    res = json.loads(m.group(1))
    probs = []
    errors = re.findall(r"^\[ERROR (\S+)\] (.*)$", text, re.M)
    if errors:
        probs.append(f"{len(errors)} OpenROAD error(s): " + "; ".join(f"{c} {t}" for c, t in errors[:3])[:300])
    if res.get("routed_nets", 0) < res.get("nets", 1) - 2:      # all but the VDD/VSS special nets
        probs.append(f"only {res.get('routed_nets')} of {res.get('nets')} nets routed")
    if not res["aps"]:
        probs.append("no access point data")
    first_p = first_iter_report(work)
    first = parse_drc(first_p) if first_p else None
    if first is None and not re.search(r"Number of violations = 0", text):
        probs.append("no first-iteration DRC report")
    mine = {i["name"] for i in insts if i["master"] == master}
    final = []
    for mk in parse_drc(work / "drc.rpt"):
        o = owners(mk, insts)
        if any(x in mine for x in o):
            ctx = next(i for i in insts if i["name"] in mine and i["name"] in o)
            final.append(f"{mk['type']} on {mk['layer']} at ({mk['bbox'][0]:.3f}, {mk['bbox'][1]:.3f}) "
                         f"[offset {ctx['offset']}, {'flipped' if ctx['flip'] else 'R0'}, neighbours "
                         f"{'flipped' if ctx['nflip'] else 'R0'}]")
    return {"problems": probs, "aps": {p: res["aps"].get(f"{master}/{p}") for p in pins},
            "patterns": (res.get("patterns") or {}).get(master), "n": len(mine),
            "first": None if first is None else sum(any(x in mine for x in owners(mk, insts)) for mk in first),
            "left": final}


REFERENCE = ROOT / "reports" / "route_kit.json"


def kit_reference(cell_name: str, v: str, cfg: dict, path: Path = REFERENCE) -> tuple[dict | None, str]:
    """The kit side of a cell's router check from the committed reference (reports/route_kit.json),
    when its job is today's job (job_print), else (None, why)."""
    if not path.is_file():
        return None, f"{path.name} missing: run `make route-kit-ref`"
    try:
        ref = json.loads(path.read_text())["cells"][cell_name]
        job, side = ref["job"], ref["kit"]
        if not isinstance(side, dict) or "aps" not in side:
            raise ValueError("no kit evidence")
    except (ValueError, KeyError, TypeError) as e:
        return None, f"{path.name}: no usable reference for {cell_name} ({type(e).__name__}: {e}): run `make route-kit-ref`"
    if job != job_print(v, cfg):
        return None, (f"{path.name}: the kit-side job of {cell_name} is not today's (its netlist, placement, LEF, "
                      "tracks, script or OpenROAD changed): run `make route-kit-ref`")
    return side, ""


def run_kit(cell_name: str, lef: Path | None = None, out: Path | None = None) -> dict:
    """The kit side of one cell's router check, run now: {'job': job_print, 'kit': side_result}."""
    from . import cells as C
    require_tool("openroad")
    cell = C.get(cell_name)
    work = Path(out or BUILD / "routecheck" / cell_name)
    J = jobs(cell, Path(lef or cell.lef), work)
    v, cfg, insts = J["kit"]
    rc, text, _ = run_job(v, cfg, work / "kit")
    return {"job": job_print(v, cfg), "kit": side_result(J["ref"], J["kpins"], insts, rc, text, work / "kit")}


def run(cell_name: str, lef: Path | None = None, out: Path | None = None, subject: str | None = None,
        iters: int = ITERS, kit_now: bool = False) -> dict:
    """Our side of the router check run now; the kit's from the committed reference (its job must
    be today's), or run now as well (kit_now; a damaged LEF of ours leaves the kit's job as it is)."""
    from . import cells as C
    require_tool("openroad")
    cell = C.get(cell_name)
    lef = Path(lef or cell.lef)
    subject = subject or cell_name
    work = Path(out or BUILD / "routecheck" / subject)
    J = jobs(cell, lef, work, iters)
    ref = J["ref"]
    t0 = time.time()
    v, cfg, insts = J["ours"]
    rc, text, _ = run_job(v, cfg, work / "ours")
    ours = side_result(cell.name, J["opins"], insts, rc, text, work / "ours")
    kv, kcfg, kinsts = J["kit"]
    if kit_now:
        krc, ktext, _ = run_job(kv, kcfg, work / "kit")
        kit, why = side_result(ref, J["kpins"], kinsts, krc, ktext, work / "kit"), ""
    else:
        kit, why = kit_reference(cell.name, kv, kcfg)
    return judge(cell, ref, J["kit_pins"], J["opins"], J["kpins"], ours, kit, why, time.time() - t0)


def first_iter_report(work: Path) -> Path | None:
    """The DRC report written after the first iteration (-drc_report_iter_step 1: <drc>-1.rpt)."""
    p = work / "drc.rpt-1.rpt"
    return p if p.is_file() else None


def judge(cell, ref, kit_pins, opins, kpins, ours: dict, kit: dict | None, kit_why: str, seconds: float) -> dict:
    """The verdict from our side's evidence and the kit's (side_result; kit None: kit_why says why)."""
    probs = list(ours.get("problems") or [])
    if kit is None:           # nothing to compare ours with
        return {"ok": False, "problems": probs + [f"kit side: {kit_why}"], "seconds": seconds, "kit": ref}
    probs += [f"kit side: {p}" for p in kit.get("problems") or []]
    if "aps" not in ours or "aps" not in kit:
        return {"ok": False, "problems": probs, "seconds": seconds, "kit": ref}
    left = ours.get("left") or []
    if left:
        probs.append(f"{len(left)} violation(s) left after routing at our cell: " + "; ".join(left[:3]))

    def per_context(side, pin):
        """Access points of a master pin per pin-access pattern (context), averaged over them."""
        n, k = (side.get("aps") or {}).get(pin), side.get("patterns")
        return round(n / k, 2) if n and k else None
    kmin = {p: per_context(kit, p) for p in kpins}
    table = {}
    for p in opins:
        mine = per_context(ours, p)
        kp = p if p in kpins else kit_pins.get(p)
        known = [v for v in kmin.values() if v is not None]
        theirs = kmin.get(kp) if kp in kmin else (min(known) if known else None)
        table[p] = {"ours": mine, "kit_pin": kp or "(fewest)", "kit": theirs, "patterns": ours.get("patterns")}
        if mine is None or theirs is None:
            probs.append(f"pin {p}: no access point data")
        elif not mine >= theirs:
            probs.append(f"pin {p}: {mine} access points per context, the kit's {ref} {kp or '(fewest)'} has {theirs}")
    n_o, n_k = ours.get("n") or 0, kit.get("n") or 0
    f_o, f_k = ours.get("first"), kit.get("first")
    if not n_o or not n_k:
        probs.append(f"no instance counted (ours {n_o}, kit {n_k})")
        first_txt = "no instances"
    elif f_o is None and f_k is None:
        first_txt = "first iteration clean"
    else:
        f_o, f_k = f_o or 0, f_k or 0
        first_txt = ("first-iteration violations per instance: ours "
                     f"{f_o / n_o:.2f} ({f_o}/{n_o}), {ref} {f_k / n_k:.2f} ({f_k}/{n_k})")
    return {"ok": not probs, "problems": probs, "first_ours": f_o, "first_kit": f_k, "n_ours": n_o,
            "n_kit": n_k, "left": len(left), "aps": table, "kit": ref, "summary": first_txt, "seconds": seconds}


def write_kit_reference(names: list[str]) -> int:
    """make route-kit-ref: the kit side of every named cell's router check, run now, into
    reports/route_kit.json (each cell's job print and evidence), written only when it changed."""
    from . import cells as C
    from .jobs import imap
    from .reportfresh import write_if_changed
    for n in names:
        C.get(n)
    old = json.loads(REFERENCE.read_text()) if REFERENCE.is_file() else {"cells": {}}
    cells = dict(old.get("cells") or {})
    bad = []
    for i, r in imap(run_kit, names):
        n = names[i]
        if r["kit"].get("problems"):
            bad.append(f"{n}: " + "; ".join(r["kit"]["problems"]))
        cells[n] = r
        print(f"[route kit-ref] {n}: {comparable(C.get(n))[0]} {r['kit'].get('aps')} per {r['kit'].get('patterns')} "
              f"patterns, first-iteration {r['kit'].get('first')}", flush=True)
    if bad:
        print("routecheck kit-ref: not written, the kit side has problems: " + " | ".join(bad), file=sys.stderr)
        return 1
    cells = {k: v for k, v in sorted(cells.items()) if k in C.all_cells()}
    text = json.dumps({"about": "the kit side of each row cell's router check (gtl/routecheck.py): the comparable "
                                "kit cell alone in the cell's design, its job print and evidence; "
                                "written by `make route-kit-ref`", "cells": cells}, indent=1, sort_keys=True) + "\n"
    wrote = write_if_changed(REFERENCE, text, normal=lambda t: t)
    print(f"routecheck: {REFERENCE.relative_to(ROOT)} " + ("written" if wrote else "unchanged"))
    return 0


def mk_rules() -> str:
    from . import cells as C
    cells = C.all_cells()
    out = ["# generated by gtl/routecheck.py from cells/*/cells.yaml - do not edit",
           "RES_route := " + " ".join(f"build/results/route/{n}.json" for n in cells),
           "RES_pins := " + " ".join(f"build/results/pins/{n}.json" for n in cells),
           "RES_access := " + " ".join(f"build/results/access/{n}.json" for n in cells)]
    for n, c in cells.items():
        lef = c.lef.relative_to(ROOT)
        out += [f"build/results/route/{n}.json: {lef} gtl/routecheck.py NOT_MET.md $(wildcard reports/route_kit.json) $(STAMP)/venv",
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
    if argv[:1] == ["kit-ref"]:
        return write_kit_reference(argv[1:] or list(C.all_cells()))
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
