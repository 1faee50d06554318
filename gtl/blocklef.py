"""LEF abstracts of the tap blocks (CLASS BLOCK), generated from the built layout, and their check.

    python -m gtl.blocklef <block> [--write]     print (or write blocks/<block>.lef) the abstract

The abstract: SIZE = the prBoundary (a whole number of 0.48 um sites by a whole number of 3.78 um
rows), no SYMMETRY (the HBT PCells must stay as drawn: the block is placed R0 on an even row line),
every pin from the layout's pin shapes (datatype 2) named by their labels, with the direction and
use of blocks.yaml (VDD/VSS as the kit's cells: USE POWER/GROUND, SHAPE ABUTMENT on the Metal1
rails), and OBS = all metal of each layer except its pin shapes, in rectangles.

check_lef (the blk_lef check) regenerates the abstract and fails when
  * the committed blocks/<block>.lef differs from the regenerated one (a LEF edited apart from its layout, a pin
    moved off its shape, a stale file),
  * the pins differ from blocks.yaml (a pin missing, an extra one),
  * the size is not whole rows x sites,
  * a bias net's pin is below Metal3,
  * a signal pin cannot be reached: no 0.30 x 0.30 um spot of the pin that is free of obstructions
    on the layer above it (where a router drops its via), and no pin edge on the block boundary.
"""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

from .env import ROOT, kit_python

LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
ACCESS = 0.30


def read_layout(b, gds: Path | None = None) -> dict:
    p = subprocess.run([kit_python(), str(ROOT / "klayout" / "block_lef.py"), str(gds or b.gds), b.name],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"{b.name}: layout not read for LEF: {(p.stderr or p.stdout).strip()[-300:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])


def f3(v: float) -> str:
    return f"{v:.3f}"


def lef_text(b, d: dict, layers=None, pins=None, sort: bool = False) -> str:
    """The CLASS BLOCK abstract of `b` (its name; its pins, or `pins` = [(name, direction, use)]) from
    the layout read `d` (size, pins, obs), over `layers` (default the blocks' LAYERS); `sort` orders
    each layer's pin rectangles (the macro's LEF, gtl/macrolef.py)."""
    layers = layers or LAYERS
    pins = pins if pins is not None else [(n, du[0], du[1]) for n, du in b.pins.items()]
    w, h = d["size"]
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {b.name}",
           "  CLASS BLOCK ;",
           f"  FOREIGN {b.name} 0 0 ;",
           "  ORIGIN 0 0 ;",
           f"  SIZE {f3(w)} BY {f3(h)} ;"]
    for name, direction, use in pins:
        shapes = d["pins"].get(name, [])
        out += [f"  PIN {name}", f"    DIRECTION {direction.upper()} ;", f"    USE {use.upper()} ;"]
        if use in ("power", "ground") and any(s[0] == "Metal1" for s in shapes):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer in layers:
            rs = [s[1:] for s in shapes if s[0] == layer]
            rs = sorted(rs) if sort else rs
            if rs:
                out.append(f"      LAYER {layer} ;")
                out += [f"        RECT {' '.join(f3(v) for v in r)} ;" for r in rs]
        out += ["    END", f"  END {name}"]
    out.append("  OBS")
    for layer in layers:
        rs = d["obs"].get(layer, [])
        if rs:
            out.append(f"    LAYER {layer} ;")
            out += [f"      RECT {' '.join(f3(v) for v in r)} ;" for r in rs]
    out += ["  END", f"END {b.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def parse_lef(text: str) -> dict:
    """Pins and OBS of one macro: {'size': (w, h), 'pins': {name: [(layer, x1, y1, x2, y2)]}, 'obs': {...}}."""
    size, pins, obs = None, {}, {}
    cur, layer, in_obs = None, None, False
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            cur, in_obs = t[1], False
            pins[cur] = []
        elif t[0] == "OBS":
            in_obs, cur = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = (layer, *map(float, t[1:5]))
            (obs.setdefault(layer, []).append(r[1:]) if in_obs else pins[cur].append(r))
        elif t[0] == "END" and len(t) > 1 and t[1] == cur:
            cur = None
    return {"size": size, "pins": pins, "obs": obs}


def _overlaps(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def reachable(rect, above_obs, size) -> bool:
    x1, y1, x2, y2 = rect
    w, h = size
    if x1 <= 1e-6 or y1 <= 1e-6 or x2 >= w - 1e-6 or y2 >= h - 1e-6:
        return True
    if x2 - x1 < ACCESS - 1e-6 or y2 - y1 < ACCESS - 1e-6:
        # a narrow pin: the via may hang over its edge, the spot must still be centred on it
        pass
    step = 0.05
    nx = max(1, int(round((x2 - x1) / step)))
    ny = max(1, int(round((y2 - y1) / step)))
    for i in range(nx + 1):
        for j in range(ny + 1):
            cx, cy = x1 + (x2 - x1) * i / nx, y1 + (y2 - y1) * j / ny
            spot = (cx - ACCESS / 2, cy - ACCESS / 2, cx + ACCESS / 2, cy + ACCESS / 2)
            if not any(_overlaps(spot, o) for o in above_obs):
                return True
    return False


def verify(b, lef: dict) -> list[str]:
    bad = []
    w, h = lef["size"]
    if abs(w / 0.48 - round(w / 0.48)) > 1e-6 or abs(h / 3.78 - round(h / 3.78)) > 1e-6:
        bad.append(f"SIZE {w} x {h} is not whole 0.48 um sites x 3.78 um rows")
    if round(w / 0.48) != b.sites or round(h / 3.78) != b.rows:
        bad.append(f"SIZE {w} x {h} differs from blocks.yaml {b.sites} sites x {b.rows} rows")
    want, have = set(b.pins), {p for p, s in lef["pins"].items() if s}
    if want - have:
        bad.append(f"pins without shapes: {sorted(want - have)}")
    if set(lef["pins"]) - want:
        bad.append(f"pins not in blocks.yaml: {sorted(set(lef['pins']) - want)}")
    for bn in b.bias_nets:
        low = [s for s in lef["pins"].get(bn, []) if s[0] in ("Metal1", "Metal2")]
        if low:
            bad.append(f"bias pin {bn} on {low[0][0]} (must be Metal3+)")
    for name, (direction, use) in b.pins.items():
        if use != "signal":
            continue
        ok = False
        for layer, *r in lef["pins"].get(name, []):
            k = LAYERS.index(layer)
            above = lef["obs"].get(LAYERS[k + 1], []) if k + 1 < len(LAYERS) else []
            if reachable(r, above, lef["size"]):
                ok = True
                break
        if not ok:
            bad.append(f"pin {name}: no {ACCESS} um access spot free of obstructions on the layer above")
    return bad


def check_lef(b, gds: Path | None = None, lef_path: Path | None = None) -> dict:
    lef_path = Path(lef_path or b.lef)
    new = lef_text(b, read_layout(b, gds))
    bad = verify(b, parse_lef(new))
    if not lef_path.is_file():
        bad.append(f"{lef_path.name} not committed (python -m gtl.blocklef {b.name} --write)")
    elif lef_path.read_text() != new:
        old = lef_path.read_text().splitlines()
        nl = new.splitlines()
        diff = next((i for i in range(max(len(old), len(nl)))
                     if i >= len(old) or i >= len(nl) or old[i] != nl[i]), None)
        bad.append(f"{lef_path.name} differs from the regenerated abstract at line {diff + 1}: "
                   f"committed '{old[diff].strip() if diff < len(old) else '<eof>'}' vs "
                   f"'{nl[diff].strip() if diff < len(nl) else '<eof>'}'")
    d = parse_lef(new)
    npins = sum(len(v) for v in d["pins"].values())
    nobs = sum(len(v) for v in d["obs"].values())
    summ = (f"CLASS BLOCK {d['size'][0]:.2f} x {d['size'][1]:.2f} um, {len(d['pins'])} pins ({npins} shapes), "
            f"{nobs} OBS rects; equal to the committed {lef_path.name}; every signal pin reachable")
    return {"ok": not bad, "summary": ("FAIL " + "; ".join(bad)) if bad else summ, "text": new}


def write(b) -> Path:
    from .reportfresh import write_if_changed
    write_if_changed(b.lef, lef_text(b, read_layout(b)), normal=lambda t: t)   # only when it changed
    return b.lef


def main(argv=None):
    from .blocks import SpecError, get
    argv = argv if argv is not None else sys.argv[1:]
    if not argv or argv[0].startswith("-"):
        print(__doc__)
        return 2
    try:
        b = get(argv[0])
    except SpecError as e:
        print(f"blocklef: error: {e}", file=sys.stderr)
        return 2
    if "--write" in argv:
        print(f"blocklef: wrote {write(b)}")
    else:
        sys.stdout.write(lef_text(b, read_layout(b)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
