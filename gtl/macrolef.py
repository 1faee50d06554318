"""The LEF abstract of the six-tap macro gtl_tx6 (CLASS BLOCK) from its built layout, and its check.

    python -m gtl.macrolef [--gds FILE] [--lef FILE]   check macro/gtl_tx6.lef, record macro_lef/gtl_tx6
    python -m gtl.macrolef --write                     rewrite macro/gtl_tx6.lef (only when it changed)
    python -m gtl.macrolef --print                     print the abstract

The abstract (lef_text): MACRO gtl_tx6, CLASS BLOCK, FOREIGN, ORIGIN 0 0, SIZE = the layout's
prBoundary (189/4); one PIN per macro port in gtl.macro.ports() order, DIRECTION and USE from there,
its RECTs the TOP cell's own pin shapes (pin datatype) that the port's label (label datatype) lies on
-- shapes of the parts (row part, blocks) are not pins of the macro; OBS per routing layer, Metal1 ..
TopMetal2: everything drawn on the layer at any depth (drawing, pin and fill datatypes; nothing is
taken out, the pins' own metal neither), coarsened to whole TILE x TILE um tiles and merged (a placer
keeps off the macro; routing over it is not planned for).  Layer names and GDS numbers come from the
kit: the routing layers of its tech LEF (sg13g2_tech.lef) and their numbers in its layer map
(sg13g2.map); the layout is read by klayout/macro_lef.py under $PYTHON_EXE.

check (record macro_lef) fails when
  * a port has no pin shape, a pin is not a port, or the pins are not in the ports' order;
  * a pin's DIRECTION / USE differs from gtl.macro.ports();
  * a pin shape is below Metal3, or OUTP / OUTN is not (only) on TopMetal2 (the metal a pad takes);
  * a pin RECT is not on a top-level pin shape of its port, or a pin shape is not in the LEF;
  * the layout has a pin shape without a label, a label on no pin shape, or one shape with two labels;
  * SIZE differs from the layout's boundary, or the boundary does not start at 0 0;
  * a layer name is not a routing layer of the kit's tech LEF, or metal lies outside its layer's OBS;
  * the committed macro/gtl_tx6.lef differs from the regenerated abstract (stale, edited, a pin moved).
Exit 0 when it passed, 3 (gtl.check.EXIT_RECORDED) when it recorded a failure, 2 on bad input
(the layout not built, the kit's files missing; nothing recorded, nothing written).
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
import time
from pathlib import Path

from .blocklef import f3, parse_lef
from .env import ROOT, EnvError, kit_path, kit_python

TILE = 2.0                    # um: the OBS grid
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
LOWEST_PIN = "Metal3"         # every pin on this metal or above
PAD_METAL = "TopMetal2"       # OUTP / OUTN: the metal a pad takes
PAD_PINS = ("OUTP", "OUTN")
READER = ROOT / "klayout" / "macro_lef.py"


class MacroLefInputError(RuntimeError):
    """Bad input: nothing recorded, nothing written (exit 2)."""


def lef_path(m) -> Path:
    from .macro import MACRO_DIR
    return MACRO_DIR / f"{m.name}.lef"


def routing_layers(tech: Path | None = None) -> list[str]:
    """The kit's routing layers, bottom up, as its tech LEF names them."""
    text = Path(tech or kit_path(TECH_LEF)).read_text()
    out = [n for n, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\b", text, re.M | re.S)
           if re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M)]
    if not out:
        raise EnvError(f"{TECH_LEF}: no routing layers found")
    return out


def layer_table(names: list[str], lmap: Path | None = None) -> list[list]:
    """[[LEF name, GDS layer, metal datatypes, pin datatype, label datatype]] from the kit's layer map:
    metal = its NET (drawing), PIN and FILL rows; the label is its NAME <layer>/PIN row."""
    rows = [ln.split() for ln in Path(lmap or kit_path(LAYER_MAP)).read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    out = []
    for n in names:
        mine = [r for r in rows if len(r) == 4 and r[0] == n]
        draw = [r for r in mine if "NET" in r[1].split(",")]
        pin = [r for r in mine if r[1] == "PIN,LEFPIN"]
        fill = [r for r in mine if r[1] == "FILL"]
        label = [r for r in rows if len(r) == 4 and r[0] == "NAME" and r[1] == f"{n}/PIN"]
        if not (draw and pin and label):
            raise EnvError(f"{LAYER_MAP}: no drawing / pin / label datatype for {n}")
        gl = int(draw[0][2])
        if any(int(r[2]) != gl for r in pin + fill + label):
            raise EnvError(f"{LAYER_MAP}: {n} spans GDS layers")
        dts = sorted({int(r[3]) for r in draw + pin + fill})
        out.append([n, gl, dts, int(pin[0][3]), int(label[0][3])])
    return out


def read_layout(m, gds: Path | None = None, tile: float = TILE) -> dict:
    gds = Path(gds or m.gds)
    if not gds.is_file():
        raise MacroLefInputError(f"{m.name}: layout {gds} not built (python -m gtl.macro gds)")
    names = routing_layers()
    p = subprocess.run([kit_python(), str(READER), str(gds), m.name, json.dumps(layer_table(names)), str(tile)],
                       capture_output=True, text=True)
    if p.returncode == 2:
        raise MacroLefInputError(p.stderr.strip()[-300:])
    if p.returncode:
        raise RuntimeError(f"{m.name}: layout not read for LEF: {(p.stderr or p.stdout).strip()[-300:]}")
    d = json.loads(p.stdout.strip().splitlines()[-1])
    d["layers"] = names
    return d


def lef_text(m, d: dict) -> str:
    """The macro's abstract: gtl/blocklef.py's writer over the kit's routing layers up to TopMetal2,
    the pins in gtl.macro.ports() order."""
    from .blocklef import lef_text as block_lef_text
    from .macro import ports
    return block_lef_text(m, d, layers=d["layers"], pins=ports(m), sort=True)


def pin_props(text: str) -> dict[str, tuple[str, str]]:
    """{pin: (DIRECTION, USE)} of a LEF text."""
    out = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        dr = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", body, re.M)
        us = re.search(r"^\s*USE\s+(\S+)\s*;", body, re.M)
        out[name] = (dr.group(1) if dr else None, us.group(1) if us else None)
    return out


def _inside(r, s, eps=1e-6) -> bool:
    return s[0] - eps <= r[0] and s[1] - eps <= r[1] and r[2] <= s[2] + eps and r[3] <= s[3] + eps


def verify(m, text: str, d: dict) -> list[str]:
    """What is wrong with the LEF `text` of macro m against its layout `d` (read_layout)."""
    from .macro import ports
    bad = []
    lef = parse_lef(text)
    want = [p for p, _, _ in ports(m)]
    layers = d["layers"]
    if lef["size"] is None:
        return ["no SIZE"]
    if any(abs(a - b) > 1e-6 for a, b in zip(lef["size"], d["size"])):
        bad.append(f"SIZE {lef['size'][0]:.3f} x {lef['size'][1]:.3f} differs from the prBoundary "
                   f"{d['size'][0]:.3f} x {d['size'][1]:.3f}")
    if any(abs(v) > 1e-6 for v in d["origin"]):
        bad.append(f"the prBoundary starts at {d['origin']}, not 0 0 (ORIGIN 0 0 would misplace it)")
    if not re.search(r"^\s*CLASS\s+BLOCK\s*;", text, re.M):
        bad.append("not CLASS BLOCK")
    empty = [p for p in want if not lef["pins"].get(p)]
    if empty:
        bad.append(f"ports without a pin shape: {empty}")
    extra = [p for p in lef["pins"] if p not in want]
    if extra:
        bad.append(f"pins that are not ports of {m.name}: {extra}")
    if not empty and not extra and list(lef["pins"]) != want:
        bad.append(f"pins in the order {list(lef['pins'])}, the ports' is {want}")
    props = pin_props(text)
    for p, direction, use in ports(m):
        if p in props and props[p] != (direction.upper(), use.upper()):
            bad.append(f"pin {p}: DIRECTION {props[p][0]} USE {props[p][1]}, the port is {direction.upper()} {use.upper()}")
    used = {s[0] for v in lef["pins"].values() for s in v} | set(lef["obs"])
    unknown = sorted(x for x in used if x not in layers)
    if unknown:
        bad.append(f"layers that are not routing layers of the kit's tech LEF: {unknown}")
    lo = layers.index(LOWEST_PIN)
    for p, shapes in lef["pins"].items():
        low = sorted({s[0] for s in shapes if s[0] in layers and layers.index(s[0]) < lo})
        if low:
            bad.append(f"pin {p} on {', '.join(low)} (every pin must be on {LOWEST_PIN} or above)")
    for p in PAD_PINS:
        on = sorted({s[0] for s in lef["pins"].get(p, [])})
        if on and on != [PAD_METAL]:
            bad.append(f"pin {p} on {', '.join(on)}: must be on {PAD_METAL} only (the metal a pad takes)")
    for p, shapes in lef["pins"].items():
        have = [s for s in d["pins"].get(p, [])]
        for s in shapes:
            if not any(h[0] == s[0] and _inside(s[1:], h[1:]) for h in have):
                bad.append(f"pin {p} RECT {' '.join(f3(v) for v in s[1:])} on {s[0]} is not on a top-level {p} pin "
                           f"shape of the layout")
        for h in have:
            if not any(s[0] == h[0] and _inside(h[1:], s[1:]) for s in shapes):
                bad.append(f"the layout's {p} pin shape {' '.join(f3(v) for v in h[1:])} on {h[0]} is not in the LEF")
    for layer, x, y in d.get("unnamed", []):
        bad.append(f"a {layer} pin shape at {x} {y} carries no label")
    for n, layer in d.get("orphans", []):
        bad.append(f"label {n} on {layer} lies on no pin shape")
    for layer, names in d.get("clashes", []):
        bad.append(f"one {layer} pin shape carries labels {names}")
    for layer, a in d.get("uncovered", {}).items():
        if not a <= 0:
            bad.append(f"{a} um2 of {layer} outside its OBS")
    return bad


def check(m, d: dict, committed: str | None, name: str) -> tuple[bool, str]:
    """The verdict on the committed text (None: not committed) against the layout d."""
    new = lef_text(m, d)
    bad = verify(m, new, d)
    if committed is None:
        bad.append(f"{name} not committed (python -m gtl.macrolef --write)")
    elif committed != new:
        old, nl = committed.splitlines(), new.splitlines()
        i = next((k for k in range(max(len(old), len(nl)))
                  if k >= len(old) or k >= len(nl) or old[k] != nl[k]), 0)
        bad.append(f"{name} differs from the regenerated abstract at line {i + 1}: committed "
                   f"'{old[i].strip() if i < len(old) else '<eof>'}' vs '{nl[i].strip() if i < len(nl) else '<eof>'}' "
                   "(python -m gtl.macrolef --write after a layout change)")
        bad += [f"committed: {x}" for x in verify(m, committed, d) if x not in bad]
    if bad:
        return False, "; ".join(bad)
    lef = parse_lef(new)
    on = {}
    for p, shapes in lef["pins"].items():
        for s in shapes:
            on.setdefault(s[0], []).append(p)
    where = "; ".join(f"{ly}: {', '.join(dict.fromkeys(ps))}" for ly, ps in
                      sorted(on.items(), key=lambda kv: d["layers"].index(kv[0])))
    nobs = sum(len(v) for v in lef["obs"].values())
    return True, (f"CLASS BLOCK {lef['size'][0]:.2f} x {lef['size'][1]:.2f} um (= the prBoundary), "
                  f"{len(lef['pins'])} pins ({sum(len(v) for v in lef['pins'].values())} shapes; {where}), "
                  f"OBS {nobs} rects on {len(lef['obs'])} layers ({d['tile']:g} um tiles); "
                  f"equal to the committed {name}")


def check_lef(m, gds: Path | None = None, lef: Path | None = None) -> dict:
    from .check import record
    t0 = time.time()
    lef = Path(lef or lef_path(m))
    d = read_layout(m, gds)
    committed = lef.read_text() if lef.is_file() else None
    ok, summ = check(m, d, committed, str(lef))        # record() names it relative to the repository
    record("macro_lef", m.name, ok, summ[:700], lef, time.time() - t0)
    return {"ok": ok, "summary": summ}


def write(m, gds: Path | None = None, lef: Path | None = None) -> tuple[Path, bool, list[str]]:
    from .reportfresh import write_if_changed
    lef = Path(lef or lef_path(m))
    d = read_layout(m, gds)
    text = lef_text(m, d)
    return lef, write_if_changed(lef, text, normal=lambda t: t), verify(m, text, d)


def main(argv=None, gds: Path | None = None, lef: Path | None = None) -> int:
    from . import blocks as BL
    from .check import exit_code
    from .macro import load
    argv = list(sys.argv[1:] if argv is None else argv)
    if "-h" in argv or "--help" in argv:
        print(__doc__)
        return 0
    try:
        for opt in ("--gds", "--lef"):
            if opt in argv:
                k = argv.index(opt)
                if k + 1 >= len(argv):
                    raise MacroLefInputError(f"{opt} needs a file")
                if opt == "--gds":
                    gds = Path(argv[k + 1])
                else:
                    lef = Path(argv[k + 1])
                del argv[k:k + 2]
        unknown = [a for a in argv if a not in ("--write", "--print")]
        if unknown:
            raise MacroLefInputError(f"unknown argument(s) {unknown}")
        m = load()
        if "--write" in argv:
            path, wrote, bad = write(m, gds, lef)
            print(f"macrolef: {path} {'written' if wrote else 'unchanged'}")
            for b in bad:
                print(f"macrolef: warning: {b}", file=sys.stderr)
            return 0
        if "--print" in argv:
            sys.stdout.write(lef_text(m, read_layout(m, gds)))
            return 0
        return exit_code(check_lef(m, gds, lef)["ok"])
    except (MacroLefInputError, BL.SpecError, EnvError, FileNotFoundError, RuntimeError) as e:
        print(f"gtl.macrolef: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
