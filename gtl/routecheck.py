"""The router check (issue 39, issue 44): each row cell in short rows between the kit cells whose pins
come nearest their edges, every pin connected, OpenROAD's pin access and detailed router run with a
fixed seed -- and the kit's comparable cell in the same rows at the same places, so ours and the
kit's meet the same contexts.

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
Every signal pin of the DUT and of its neighbours is a net of its own to a pin of a SINK cell
(sg13g2_nand4_1) GAP sites away in the same row, so every net is short and local.

Like with like: two OpenROAD jobs on one die, ours and the kit's comparable cell, each placing its
master in the SAME 28 rows (row 2 + context) with the DUT at the SAME x in each context, whatever
its width or its number of pins: the sink cells left of the DUT are as many as the master with the
most needs, right-aligned, so a master that needs fewer leaves their first places empty.  Ours and
the kit's DUT thus meet every context at the same track phase in x and in y (until issue 44 the
kit's rows sat 28 rows above ours: 28 x 3.78 um is 0.24 um modulo the 0.48 um Metal1/Metal3
pitch).  The neighbours right of the DUT follow its width.  The kit's job uses nothing of ours but
the die and the positions; `make route-kit-ref` runs it and commits its evidence with the job's
print (netlist, placement, settings, the content of every file it reads, the script, OpenROAD's
version) in reports/route_kit.json, and the check takes it from there while the print is today's
(else it fails, naming the cause).

Evidence read strictly (side_result): OpenROAD's detailed router writes, with -drc_report_iter_step
1, <drc>-N.rpt after its optimisation iteration N for N >= 1 (none after iteration 0, whose count
only the log gives: "[INFO DRT-0199]   Number of violations = N." after "Start 0th ...") and <drc>
at the end.  The markers of every report read must be all its text (a line the marker pattern does
not read fails), and their number the log's count: drc.rpt-1.rpt the count after iteration 1,
drc.rpt the last count.  When the log shows the router finished after iteration 0 (no "Start 1st"),
the final report stands for iteration 1's; any other missing report fails.  (Measured in issue 44
on the 22 jobs of the 11 row cells: drc.rpt-1.rpt holds the count after "Start 1st", drc.rpt-N.rpt
after the Nth, no report follows iteration 0.)

Verdict (record 'route', subject the cell), judged figure by figure against NOT_MET.md's rows
(gtl.notmet.verdict: a failing figure passes only as a listed miss no worse than its row, a listed
figure that passes fails as met now):
  * item <pin> for each of our signal pins: its access points per context, value n/k, unrounded
    (a row: `<cell>/<pin> >= V`), ok when no fewer than the kit's comparable pin's (the same
    name, else the description's kit_pins, else the kit cell's least-accessible pin): n access
    points over the master's k pin-access patterns (OpenROAD keeps one set of access points per
    master in each context, and its database gives a master pin's access points over all its
    patterns, not per pattern), compared exactly (n_ours x k_kit >= n_kit x k_ours), printed
    rounded;
  * item `left`: violations left after detailed routing that touch one of our instances, value
    the count (a row: `<cell>/left <= V`), ok when 0;
  * fatal, whatever NOT_MET.md says: a run that did not finish (no result line, no route), an
    OpenROAD error, no signal pin in the LEF, no access point data, a missing or unparsed DRC
    report or one whose markers are not the log's count, a kit side missing from the reference or
    made by another job than today's.
Printed and recorded, not judged: violations after the router's iteration 1 per instance, ours
against the kit's cell.

Static pin rules (record 'pins', subject the cell): item <pin> its clearance from the cell's left
and right edges in um (a row: `<cell>/<pin> >= V`), ok when PIN_EDGE or more; item `obs` the
Metal2+ obstruction rectangles (a row: `<cell>/obs <= V`), ok when no more than the kit's
comparable cell has; fatal: no signal pin, a pin without shape.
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


def pin_figures(mac: dict, kit_obs: int) -> tuple[list, list[str]]:
    """Static pin rules as judged figures and fatal problems: one figure per signal pin, its
    clearance (um) from the nearer of the cell's left and right edges, ok when PIN_EDGE or more;
    figure `obs`, the Metal2+ obstruction rectangles, ok when no more than the kit's comparable
    cell has (kit_obs).  Fatal: no signal pin, a pin without shape."""
    from .notmet import Figure
    figs, fatal = [], []
    w = mac["w"]
    if not mac["pins"]:
        fatal.append("no signal pin")
    for p, rs in mac["pins"].items():
        if not rs:
            fatal.append(f"pin {p}: no shape")
            continue
        # LEF coordinates are on a 0.001 um grid; 4 decimals take the float noise off, nothing more
        d = round(min(min(r[1], w - r[3]) for r in rs), 4)
        ok = d >= PIN_EDGE
        figs.append(Figure(p, d, ok, f"{d:.3f} um from the cell edge ({'>=' if ok else '<'} {PIN_EDGE})"))
    high = [r for r in mac["obs"] if r[0] in ROUTING_OBS]
    layers = sorted({r[0] for r in high})
    figs.append(Figure("obs", len(high), len(high) <= kit_obs,
                       f"{len(high)} obstruction rectangle(s)" + (f" on {', '.join(layers)}" if layers else "")
                       + f" (the kit's comparable cell has {kit_obs})"))
    return figs, fatal


def pin_problems(mac: dict, kit_obs: int) -> list[str]:
    """The fatal problems and failing figures of pin_figures, as text."""
    figs, fatal = pin_figures(mac, kit_obs)
    return fatal + [(f.text if f.item == "obs" else f"pin {f.item} {f.text}") for f in figs if not f.ok]


def check_pins(cell, lef: Path | None = None) -> dict:
    """The static pin rules of a cell's LEF (pin_figures): 'figures' and 'fatal' for
    gtl.notmet.verdict, 'ok' without NOT_MET.md."""
    lef = Path(lef or cell.lef)
    mac = lef_macro(lef.read_text(), cell.name)
    ref, _ = comparable(cell)
    kit_obs = kit_routing_obs(flow_file("lef/sg13g2_stdcell.lef").read_text(), ref)
    figs, fatal = pin_figures(mac, kit_obs)
    clear = {f.item: f.value for f in figs if f.item != "obs"}
    obs = next(f.value for f in figs if f.item == "obs")
    return {"ok": not fatal and all(f.ok for f in figs), "fatal": fatal, "figures": figs,
            "problems": pin_problems(mac, kit_obs), "clearance": clear, "obs": obs,
            "summary": (f"pin clearance from the edges (limit >= {PIN_EDGE} um): "
                        + (", ".join(f"{p} {d:.3f}" for p, d in clear.items()) or "no pin")
                        + f"; Metal2+ obstruction rectangles {obs} ({ref} has {kit_obs})")}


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


def _sides(pins: list[str]) -> tuple[list, list, int, int]:
    """The pins wired to the sinks left of the DUT (the left neighbour's, the first half of the
    DUT's) and right of it, and how many sinks each side takes."""
    import math
    half = (len(pins) + 1) // 2
    left = [("l", p) for p in NEIGHBOUR_PINS] + [("d", p) for p in pins[:half]]
    right = [("d", p) for p in pins[half:]] + [("r", p) for p in NEIGHBOUR_PINS]
    return left, right, math.ceil(len(left) / len(SINK_PINS)), math.ceil(len(right) / len(SINK_PINS))


def design(dut: list[tuple[str, float, list[str]]], nb_w: float, sink_w: float,
           only: set | None = None) -> tuple[str, list[dict], float]:
    """The Verilog netlist and the placement of the DUT masters' jobs: each master in the same 28
    rows (MARGIN_ROWS + context index), with its DUT at the same x in each context for every master
    of `dut` (like with like: ours and the kit's meet the same track phase).  Every signal pin of the
    DUT and of its two neighbours is a net to a pin of a SINK cell (sg13g2_nand4_1) placed GAP sites
    away in the same row, so every net is short and local.  Left of the DUT the sinks are as many as
    the master of `dut` with the most needs, right-aligned; a master that needs fewer leaves the
    first places empty, so its DUT does not move.  Returns (verilog, instances, row width in um);
    the instances and netlist of the masters in `only` (default: all of them -- the masters share
    rows, so two of them are not one placeable design: each job takes one), the width the widest
    row of any master of `dut` (the die is the same for every job)."""
    insts, lines, nets = [], [], 0
    width = 0.0
    nl_most = max(_sides(pins)[2] for _, _, pins in dut)
    for master, w, pins in dut:
        keep = only is None or master in only
        for ci, c in enumerate(contexts()):
            r = ci + MARGIN_ROWS
            tag = f"{'o' if master.startswith('gtl_') else 'k'}{ci}"
            left, right, nl, nr = _sides(pins)
            conn = {}
            sinks = []
            for side, lst, n in (("sl", left, nl), ("sr", right, nr)):
                for j in range(n):
                    sinks.append((f"{tag}_{side}{j}", lst[j * len(SINK_PINS):(j + 1) * len(SINK_PINS)]))
            row = []

            def put(name, m, width_, role, flip, x_):
                row.append({"name": name, "master": m, "role": role, "row": r, "x": round(x_, 3),
                            "y": round(r * ROW, 3), "w": width_, "orient": ORIENT[(r % 2, flip)], **c})
            x = MARGIN_SITES * SITE + (nl_most - nl) * sink_w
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
            if not keep:
                continue
            for name, lst in sinks:
                for (role, p), sp in zip(lst, SINK_PINS):
                    net = f"n{nets}"
                    nets += 1
                    conn.setdefault(f"{tag}_{role}", []).append(f".{p}({net})")
                    conn.setdefault(name, []).append(f".{sp}({net})")
            insts += row
            lines += [f"  {i['master']} {i['name']} ({', '.join(conn[i['name']])});" for i in row if i["name"] in conn]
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


class ReportError(Exception):
    """A DRC report missing, or holding text the marker pattern does not read."""


_MARKER = re.compile(r"violation type: ([^\n]*)\n[ \t]*srcs: ([^\n]*)\n[ \t]*bbox = \(([-\d.]+), ([-\d.]+)\) - "
                     r"\(([-\d.]+), ([-\d.]+)\) on Layer (\S+)[ \t]*(?:\n|$)")


def parse_drc(path: Path) -> list[dict]:
    """Markers of an OpenROAD detailed-route DRC report: type, nets/instances, bbox, layer.  A
    missing report, or one with any text the marker pattern does not read, is a ReportError."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path.name} missing")
    text = path.read_text()
    out, rest, pos = [], [], 0
    for m in _MARKER.finditer(text):
        rest.append(text[pos:m.start()])
        pos = m.end()
        out.append({"type": m.group(1).strip(), "srcs": m.group(2).split(), "bbox": [float(m.group(i)) for i in range(3, 7)],
                    "layer": m.group(7)})
    rest.append(text[pos:])
    junk = [ln.strip() for ln in "\n".join(rest).splitlines() if ln.strip()]
    if junk:
        raise ReportError(f"{path.name}: {len(junk)} line(s) the marker pattern does not read "
                          f"(first: {junk[0][:80]!r}; {len(out)} marker(s) read)")
    return out


_ITER = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [^\n]*iteration\.|"
                   r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", re.M)


def iteration_counts(text: str) -> list[tuple[int | None, int]]:
    """(iteration, violations after it) for each detailed-route iteration the log reports, in order:
    "[INFO DRT-0195] Start 1st optimization iteration." ... "[INFO DRT-0199]   Number of violations
    = N." (an iteration None: a count the log gives before any iteration starts)."""
    out, cur = [], None
    for m in _ITER.finditer(text):
        if m.group(1) is not None:
            cur = int(m.group(1))
        else:
            out.append((cur, int(m.group(2))))
    return out


def drc_evidence(text: str, work: Path) -> tuple[list | None, list | None, list[str]]:
    """(markers after the router's iteration 1, final markers, problems) of one job, each report
    checked against the log's count.  -drc_report_iter_step 1 writes drc.rpt-1.rpt after iteration 1
    (not after iteration 0, whose count only the log gives) and drc.rpt at the end; when the log
    shows the router finished after iteration 0 (no "Start 1st"), the final report stands for
    iteration 1's.  Any other report missing, unparsed, or with another number of markers than the
    log's count is a problem (and its markers None)."""
    probs = []
    counts = iteration_counts(text)
    if not counts:
        return None, None, ["the log gives no detailed-route violation count ([INFO DRT-0199])"]
    if counts[0][0] is None:
        probs.append("the log gives a violation count before any detailed-route iteration starts")
    final = first = None
    try:
        final = parse_drc(work / "drc.rpt")
        if len(final) != counts[-1][1]:
            probs.append(f"drc.rpt: {len(final)} marker(s), the log's last count (iteration {counts[-1][0]}) "
                         f"is {counts[-1][1]}")
            final = None
    except ReportError as e:
        probs.append(f"final DRC report: {e}")
    after = {i: n for i, n in counts}
    if 1 in after:
        try:
            first = parse_drc(work / "drc.rpt-1.rpt")
            if len(first) != after[1]:
                probs.append(f"drc.rpt-1.rpt: {len(first)} marker(s), the log's count after iteration 1 is {after[1]}")
                first = None
        except ReportError as e:
            probs.append(f"iteration 1's DRC report: {e}")
    elif [i for i, _ in counts] == [0]:
        # the router finished after iteration 0 (no "Start 1st"): no report of iteration 1 is
        # written, and the final report (checked against iteration 0's count above) stands for it
        first = final
        if (work / "drc.rpt-1.rpt").exists():      # not seen; if written, it can only be iteration 0's
            try:
                n = len(parse_drc(work / "drc.rpt-1.rpt"))
                if n != counts[0][1]:
                    probs.append(f"drc.rpt-1.rpt: {n} marker(s), the log's only count (iteration 0) is {counts[0][1]}")
            except ReportError as e:
                probs.append(f"iteration 1's DRC report: {e}")
    else:
        probs.append("the log shows no iteration 1 ([INFO DRT-0195] Start 1st ...), nor a router finished "
                     f"after iteration 0 (iterations: {[i for i, _ in counts]})")
    return first, final, probs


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
    """The two OpenROAD jobs of a cell's router check, on one die: 'ours' places our cell, 'kit' the
    kit's comparable cell, each in the same 28 rows with its DUT at the same (x, y) in each context
    (design()).  Each: (verilog, cfg, instances)."""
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
    # violations after iteration 1) is found before it counts (the kit's violations left after
    # routing are recorded, never judged)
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
    the violations after the router's iteration 1 and after routing that touch its instances;
    'problems' (fatal) when the job gives none or its evidence is not whole (drc_evidence)."""
    m = re.search(r"^GTL-RC (.*)$", text, re.M)
    if rc != 0 or not m:
        tail = " | ".join(text.strip().splitlines()[-3:])[:300]
        return {"problems": [f"openroad did not finish (rc={rc}): {tail}"]}
    res = json.loads(m.group(1))
    probs = []
    if not pins:
        probs.append(f"no signal pin of {master} in its LEF")
    errors = re.findall(r"^\[ERROR (\S+)\] (.*)$", text, re.M)
    if errors:
        probs.append(f"{len(errors)} OpenROAD error(s): " + "; ".join(f"{c} {t}" for c, t in errors[:3])[:300])
    if res.get("routed_nets", 0) < res.get("nets", 1) - 2:      # all but the VDD/VSS special nets
        probs.append(f"only {res.get('routed_nets')} of {res.get('nets')} nets routed")
    if not res.get("aps"):
        probs.append("no access point data")
    first, final, dprobs = drc_evidence(text, work)
    probs += dprobs
    mine = {i["name"] for i in insts if i["master"] == master}
    left = []
    for mk in final or []:
        o = owners(mk, insts)
        if any(x in mine for x in o):
            ctx = next(i for i in insts if i["name"] in mine and i["name"] in o)
            left.append(f"{mk['type']} on {mk['layer']} at ({mk['bbox'][0]:.3f}, {mk['bbox'][1]:.3f}) "
                        f"[offset {ctx['offset']}, {'flipped' if ctx['flip'] else 'R0'}, neighbours "
                        f"{'flipped' if ctx['nflip'] else 'R0'}]")
    return {"problems": probs, "aps": {p: (res.get("aps") or {}).get(f"{master}/{p}") for p in pins},
            "patterns": (res.get("patterns") or {}).get(master), "n": len(mine),
            "iter1": None if first is None else sum(any(x in mine for x in owners(mk, insts)) for mk in first),
            "left": None if final is None else left}


REFERENCE = ROOT / "reports" / "route_kit.json"
ABOUT = ("the kit side of each row cell's router check (gtl/routecheck.py): the comparable kit cell alone on the "
         "cell's die, in the same 28 rows with its DUT at the same (x, y) as ours in each context; its job print "
         "and evidence (access points per pin over its pin-access patterns, violations after the router's "
         "iteration 1 and left after routing at its instances); written by `make route-kit-ref`")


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


def per_context(side: dict, pin: str | None):
    """A master pin's access points per pin-access pattern (context): Fraction(n, k), n its access
    points over the master's k patterns; None without data."""
    from fractions import Fraction
    n, k = (side.get("aps") or {}).get(pin), side.get("patterns")
    return Fraction(n, k) if isinstance(n, int) and isinstance(k, int) and k > 0 else None


def judge(cell, ref, kit_pins, opins, kpins, ours: dict, kit: dict | None, kit_why: str, seconds: float) -> dict:
    """The verdict's evidence from our side's and the kit's (side_result; kit None: kit_why says
    why): 'figures' (gtl.notmet.Figure: one per signal pin of ours, its access points per context
    against the kit's comparable pin, exactly; `left`, the violations left after routing at our
    instances) and 'fatal' (what is no figure: a run that did not finish, errors, reports missing or
    unparsed, no access point data, no signal pin, the kit side missing) for gtl.notmet.verdict;
    'ok' the verdict without NOT_MET.md; 'problems' the fatal ones and the failing figures' text."""
    from .notmet import Figure
    fatal = list(ours.get("problems") or [])
    figures = []
    if not opins:
        fatal.append(f"no signal pin of {cell.name} in its LEF")
    table = {}
    if "aps" in ours and ours.get("left") is not None:
        left = ours["left"]
        figures.append(Figure("left", len(left), not left,
                              f"{len(left)} violation(s) left after routing at our instances"
                              + (": " + "; ".join(left[:3]) if left else "")))
    if kit is None:           # nothing to compare ours with
        fatal.append(f"kit side: {kit_why}")
    else:
        fatal += [f"kit side: {p}" for p in kit.get("problems") or []]
    if kit is not None and "aps" in ours and "aps" in kit:
        kper = {p: per_context(kit, p) for p in kpins}
        known = [(v, p) for p, v in kper.items() if v is not None]
        fewest = min(known)[1] if known else None       # the kit cell's least-accessible pin
        for p in opins:
            mine = per_context(ours, p)
            kp = p if p in kpins else kit_pins.get(p)
            kp, how = (kp, "") if kp in kper else (fewest, " (its fewest)")
            theirs = kper.get(kp)
            table[p] = {"ours": None if mine is None else float(mine), "ours_n": (ours.get("aps") or {}).get(p),
                        "kit_pin": f"{kp}{how}", "kit": None if theirs is None else float(theirs),
                        "kit_n": (kit.get("aps") or {}).get(kp), "patterns": ours.get("patterns"),
                        "kit_patterns": kit.get("patterns")}
            if mine is None or theirs is None:
                fatal.append(f"pin {p}: no access point data" + (" (kit side)" if mine is not None else ""))
                continue
            ok = mine >= theirs           # exact: Fractions, no rounding
            figures.append(Figure(p, float(mine), ok,
                                  f"{float(mine):.2f} access points per context ({table[p]['ours_n']}/{ours.get('patterns')}"
                                  f" = {float(mine):.6f}) {'>=' if ok else '<'} the kit's {ref} {kp}{how} "
                                  f"{float(theirs):.2f} ({table[p]['kit_n']}/{kit.get('patterns')} = {float(theirs):.6f})"))
    n_o = ours.get("n") or 0
    n_k = (kit or {}).get("n") or 0
    f_o, f_k = ours.get("iter1"), (kit or {}).get("iter1")
    if kit is None or "aps" not in ours:
        it1 = "no router evidence to compare"
    elif not n_o or not n_k:
        fatal.append(f"no instance counted (ours {n_o}, kit {n_k})")
        it1 = "no instances"
    elif f_o is None or f_k is None:
        it1 = "violations after the router's iteration 1: not read"
    else:
        it1 = ("violations after the router's iteration 1 per instance: ours "
               f"{f_o / n_o:.2f} ({f_o}/{n_o}), {ref} {f_k / n_k:.2f} ({f_k}/{n_k})")
    problems = fatal + [f"{f.item}: {f.text}" for f in figures if not f.ok]
    return {"ok": not fatal and all(f.ok for f in figures), "fatal": fatal, "figures": figures,
            "problems": problems, "iter1_ours": f_o, "iter1_kit": f_k, "n_ours": n_o, "n_kit": n_k,
            "left": None if ours.get("left") is None else len(ours["left"]), "aps": table, "kit": ref,
            "summary": it1, "seconds": seconds}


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
              f"patterns, {r['kit'].get('iter1')} violation(s) after iteration 1 at its instances", flush=True)
    if bad:
        print("routecheck kit-ref: not written, the kit side has problems: " + " | ".join(bad), file=sys.stderr)
        return 1
    cells = {k: v for k, v in sorted(cells.items()) if k in C.all_cells()}
    text = json.dumps({"about": ABOUT, "cells": cells}, indent=1, sort_keys=True) + "\n"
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
        out += [f"build/results/route/{n}.json: {lef} gtl/routecheck.py gtl/notmet.py NOT_MET.md $(wildcard reports/route_kit.json) $(STAMP)/venv",
                f"\t@$(PY) -m gtl.routecheck route {n} $(OK_IF_RECORDED)",
                f"build/results/pins/{n}.json: {lef} gtl/routecheck.py gtl/notmet.py NOT_MET.md $(STAMP)/venv",
                f"\t@$(PY) -m gtl.routecheck pins {n} $(OK_IF_RECORDED)",
                f"build/results/access/{n}.json: {lef} gtl/pinaccess.py gtl/routecheck.py gtl/notmet.py NOT_MET.md $(STAMP)/venv",
                f"\t@$(PY) -m gtl.pinaccess {n} $(OK_IF_RECORDED)"]
    return "\n".join(out) + "\n"


def _r2(v) -> str:
    return "-" if v is None else f"{v:.2f}"


def info(what: str, r: dict) -> str:
    """What a result prints besides its verdict (rounded for print; the verdict compares exactly)."""
    if what == "pins":
        return r.get("summary", "")
    aps = ", ".join(f"{p} {_r2(v['ours'])} vs {_r2(v['kit'])}" for p, v in (r.get("aps") or {}).items())
    return (r.get("summary", "") + (f"; access points per context (ours vs kit {r.get('kit')}): {aps}" if aps else "")
            + ("" if r.get("left") is None else f"; {r['left']} violation(s) left after routing at ours"))


def main(argv=None) -> int:
    from dataclasses import asdict

    from . import cells as C
    from .check import exit_code, record
    from .notmet import NotMetError, listed, verdict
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
    subject = a.subject or a.cell
    try:
        table = listed(a.not_met, a.what)
        if a.what == "pins":
            t0 = time.time()
            r = dict(check_pins(C.get(a.cell), a.lef), seconds=time.time() - t0)
        else:
            r = run(a.cell, a.lef, a.out, a.subject)
    except (EnvError, ValueError, NotMetError) as e:
        print(f"routecheck: error: {e}", file=sys.stderr)
        return 2
    ok, verdict_text, lines = verdict(subject, r["figures"], r["fatal"], table, a.not_met)
    summ = info(a.what, r) + (f"; {verdict_text}" if verdict_text else "")
    detail = dict(r, figures=[asdict(f) for f in r["figures"]], verdict=lines)
    if a.no_record:
        print(("PASS " if ok else "FAIL ") + summ)
    else:
        record(a.what, subject, ok, summ[:900], None, r.get("seconds", 0), detail=detail)
    return exit_code(ok)


if __name__ == "__main__":
    sys.exit(main())
