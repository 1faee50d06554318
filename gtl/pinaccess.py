"""Pin access on the Metal2 track grid (issue 18): how many Via1 access points each signal pin of a
row cell offers a router, counted from the cell's LEF, at the worst placement of the cell against the
tracks.

    python -m gtl.pinaccess <cell> [--lef FILE]          check one of our cells (record 'access')
    python -m gtl.pinaccess --macro NAME --lef FILE      count any macro (a kit cell), no verdict

An access point is a Metal2 track (a vertical line) on which a Via1 can land on the pin: for some
height y, the via's cut centre (x, y) lies on the pin's Metal1, and the via's Metal1 pad (Via1_XX
0.29 x 0.21 or Via1_YY 0.21 x 0.29, the ORFS platform's sg13g2_tech.lef) keeps the Metal1 space
(M1.b, 0.18 um) from every Metal1 shape of another net in the cell (obstructions, other pins, the
rails) and EDGE_PAD from the cell's left and right edges; and the Metal2 track leaves the via up or
down to the cell's edge without coming within the Metal2 space (M2.b, 0.21 um) of another net's
Metal2.  Two points on one track count once (the router reaches a track, not a height).

Grids: the Metal2 tracks of the ORFS ihp-sg13g2 platform (make_tracks.tcl: x pitch 0.42 um, the
grid the router uses) and the tech LEF's Metal2 PITCH (0.48 um).  Where a cell's pins fall against
the tracks depends on where it is placed, so the count of a pin is the least over every track phase
on the manufacturing grid (0.005 um) and over both grids: no placement, flip or core origin gives
fewer.  A pin passes with MIN_POINTS or more.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from pathlib import Path

from .env import ROOT, EnvError

MIN_POINTS = 2          # the limit: every signal pin offers at least two access points
GRID = 0.005            # manufacturing grid (sg13g2_tech.lef MANUFACTURINGGRID)
M1_SPACE = 0.18         # M1.b
M2_SPACE = 0.21         # M2.b
M2_HALF = 0.10          # Metal2 wire 0.20 wide (sg13g2_tech.lef WIDTH)
# Via1 Metal1 pads (half width, half height): Via1_XX / Via1_YY of sg13g2_tech.lef
PADS = ((0.145, 0.105), (0.105, 0.145))
# the pad keeps 0.18 um from the Metal1 of a neighbour whose pin comes 0.105 um from its edge
# (sg13g2_and2_1 A, the nearest of any kit cell): 0.18 - 0.105
EDGE_PAD = 0.075
from .routecheck import SITE, lef_macro     # CoreSite width; a LEF macro's pins and obstructions


def parse_pitches(make_tracks: str, tech_lef: str) -> list[tuple[str, float, float]]:
    """[(source, pitch, offset)] of the Metal2 tracks: make_tracks.tcl's (the router's) and the tech
    LEF's LAYER Metal2 PITCH (offset 0)."""
    m = re.search(r"^\s*make_tracks\s+Metal2\b(.*)$", make_tracks, re.M)
    pitch = re.search(r"-x_pitch\s+([\d.]+)", m.group(1)) if m else None
    off = re.search(r"-x_offset\s+([\d.]+)", m.group(1)) if m else None
    if not pitch:
        raise EnvError("make_tracks.tcl: no `make_tracks Metal2 ... -x_pitch`")
    t = re.search(r"^LAYER Metal2\s*$(.*?)^END Metal2", tech_lef, re.M | re.S)
    p = re.search(r"^\s*PITCH\s+([\d.]+)", t.group(1), re.M) if t else None
    if not p:
        raise EnvError("sg13g2_tech.lef: no PITCH in LAYER Metal2")
    out = [("make_tracks", float(pitch.group(1)), float(off.group(1)) if off else 0.0),
           ("tech_lef", float(p.group(1)), 0.0)]
    for src, pv, _ in out:
        if not pv > 0:
            raise EnvError(f"{src}: Metal2 pitch {pv}")
    return out


def track_pitches() -> list[tuple[str, float, float]]:
    """The Metal2 track grids of the ORFS ihp-sg13g2 platform files."""
    from .routecheck import flow_file
    return parse_pitches(flow_file("make_tracks.tcl").read_text(), flow_file("lef/sg13g2_tech.lef").read_text())


def _dist(a, b) -> float:
    """Euclidean distance between two rectangles (x1, y1, x2, y2); 0 if they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def _i(v: float) -> int:
    return int(round(v / GRID))


def legal_x(mac: dict, pin: str) -> list[tuple[int, int]]:
    """The x positions (in GRID units, merged into intervals) at which a Via1 can land on `pin`."""
    rects = [r[1:] for r in mac["pins"][pin] if r[0] == "Metal1"]
    m2pin = [r[1:] for r in mac["pins"][pin] if r[0] == "Metal2"]
    other1 = [r[1:] for r in mac["obs"] if r[0] == "Metal1"]
    other2 = [r[1:] for r in mac["obs"] if r[0] in ("Metal2", "Via1")]
    for p, rs in list(mac["pins"].items()) + list(mac["supply"].items()):
        if p == pin:
            continue
        other1 += [r[1:] for r in rs if r[0] == "Metal1"]
        other2 += [r[1:] for r in rs if r[0] == "Metal2"]
    w = mac["w"]
    top = mac["h"]
    ok = set()

    def exits(x, y):
        lane = (x - M2_HALF - M2_SPACE + 1e-6, None, x + M2_HALF + M2_SPACE - 1e-6, None)
        up = (lane[0], y, lane[2], top)
        down = (lane[0], 0.0, lane[2], y)
        def free(seg):
            return not any(r[0] < seg[2] and r[2] > seg[0] and r[1] < seg[3] and r[3] > seg[1] for r in other2)
        return free(up) or free(down)

    for r in rects:
        for xi in range(_i(r[0]), _i(r[2]) + 1):
            if xi in ok:
                continue
            x = xi * GRID
            for yi in range(_i(r[1]), _i(r[3]) + 1):
                y = yi * GRID
                hit = False
                for hw, hh in PADS:
                    pad = (x - hw, y - hh, x + hw, y + hh)
                    if pad[0] < EDGE_PAD - 1e-6 or pad[2] > w - EDGE_PAD + 1e-6:
                        continue
                    if any(_dist(pad, o) < M1_SPACE - 1e-6 for o in other1):
                        continue
                    if other2 and not exits(x, y):
                        continue
                    hit = True
                    break
                if hit:
                    ok.add(xi)
                    break
    for r in m2pin:                      # a Metal2 pin: the track only needs to lie on it
        ok.update(range(_i(r[0] + M2_HALF), _i(r[2] - M2_HALF) + 1))
    xs = sorted(ok)
    iv = []
    for xi in xs:
        if iv and xi == iv[-1][1] + 1:
            iv[-1][1] = xi
        else:
            iv.append([xi, xi])
    return [tuple(v) for v in iv]


def tracks_hit(iv: list[tuple[int, int]], pitch: float, phase: int) -> int:
    """Distinct tracks x = phase + k * pitch (GRID units) inside the legal intervals."""
    p = _i(pitch)
    n = set()
    for a, b in iv:
        k0 = math.ceil((a - phase) / p)
        k = k0
        while phase + k * p <= b:
            n.add(k)
            k += 1
    return len(n)


def phases(pitch: float, offset: float = 0.0, site: float = SITE) -> list[int]:
    """Where the tracks fall in a cell's own coordinates (GRID units, modulo the pitch) for every
    placement on the site grid: a cell at x0 = k * site sees tracks at offset + n * pitch - x0."""
    p, s, o = _i(pitch), _i(site), _i(offset)
    return sorted({(o - k * s) % p for k in range(p)})


def count(mac: dict, pin: str, pitches) -> dict:
    """The least access points of a pin over every placement on the site grid, unflipped and flipped
    (MY: x -> w - x), on each grid, and where it occurs."""
    iv = legal_x(mac, pin)
    w = _i(mac["w"])
    mirrored = sorted((w - b, w - a) for a, b in iv)
    worst = None
    per = {}
    for src, pitch, offset in pitches:
        vals = [(tracks_hit(g, pitch, ph), ph, o) for ph in phases(pitch, offset)
                for o, g in (("R0", iv), ("MY", mirrored))]
        lo = min(vals)
        per[src] = {"pitch": pitch, "least": lo[0], "most": max(vals)[0], "phase_um": round(lo[1] * GRID, 3),
                    "orient": lo[2]}
        if worst is None or lo[0] < worst[0]:
            worst = (lo[0], src, lo[1], lo[2])
    span = round(sum(b - a + 1 for a, b in iv) * GRID, 3) if iv else 0.0
    return {"least": worst[0] if worst else 0, "grid": worst[1] if worst else None,
            "phase_um": round(worst[2] * GRID, 3) if worst else None, "orient": worst[3] if worst else None,
            "grids": per, "legal_x_um": span,
            "intervals": [[round(a * GRID, 3), round(b * GRID, 3)] for a, b in iv]}


def check(lef_text: str, name: str, pitches=None) -> dict:
    pitches = pitches or track_pitches()
    mac = lef_macro(lef_text, name)
    if not mac["pins"]:
        raise EnvError(f"MACRO {name}: no signal pin")
    pins = {p: count(mac, p, pitches) for p in mac["pins"]}
    probs = [f"pin {p}: {v['least']} access point(s) at track phase {v['phase_um']} um of the {v['grid']} grid "
             f"(< {MIN_POINTS})" for p, v in pins.items() if not v["least"] >= MIN_POINTS]
    summ = ("access points per pin, least over every track phase (0.42 / 0.48 um grids): "
            + ", ".join(f"{p} {v['least']}" for p, v in pins.items()) + f" (>= {MIN_POINTS})")
    return {"ok": not probs, "problems": probs, "pins": pins, "summary": summ}


def main(argv=None) -> int:
    from .check import exit_code, record
    from .notmet import Figure, NotMetError, listed, verdict
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--lef")
    ap.add_argument("--macro", help="count any macro of --lef (a kit cell): print, no verdict")
    ap.add_argument("--subject")
    ap.add_argument("--not-met", default=str(ROOT / "NOT_MET.md"))
    ap.add_argument("--no-record", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        if a.macro:
            if not a.lef:
                raise EnvError("--macro needs --lef")
            r = check(Path(a.lef).read_text(), a.macro)
            for p, v in r["pins"].items():
                grids = ", ".join(f"{k} {g['least']}..{g['most']}" for k, g in v["grids"].items())
                print(f"{a.macro} {p}: {v['least']} ({grids}; legal x {v['legal_x_um']} um)")
            return 0
        if not a.cell:
            raise EnvError("name a cell, or --macro NAME --lef FILE")
        from . import cells as C
        cell = C.get(a.cell)
        lef = Path(a.lef or cell.lef)
        if not lef.is_file():
            raise EnvError(f"{lef}: no LEF")
        table = listed(a.not_met, "access")
        r = check(lef.read_text(), cell.name)
    except (EnvError, ValueError, OSError, NotMetError) as e:
        print(f"pinaccess: error: {e}", file=sys.stderr)
        return 2
    subject = a.subject or a.cell
    # each pin a figure (its least count, the row's bound `>= V`); a listed miss is that pin at no
    # fewer points than its row says
    figs = [Figure(p, v["least"], v["least"] >= MIN_POINTS,
                   f"{v['least']} access point(s) at track phase {v['phase_um']} um of the {v['grid']} grid (>= {MIN_POINTS})")
            for p, v in r["pins"].items()]
    ok, why, _ = verdict(subject, figs, [], table, a.not_met)
    summ = (why + "; " if why else "") + r["summary"]
    if a.no_record:
        print(("PASS " if ok else "FAIL ") + summ)
    else:
        record("access", subject, ok, summ[:900], None, time.time() - t0, detail=r)
    return exit_code(ok)


if __name__ == "__main__":
    sys.exit(main())
