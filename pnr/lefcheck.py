"""Does a cell's LEF abstract cover its layout?  (run by $PYTHON_EXE, which has klayout.db)

The router only knows what the LEF shows: every routing-layer shape of the GDS (Metal1..Metal5
and the Via1..Via4 cuts) must lie inside the LEF's PIN or OBS rectangles on that layer, else the
router may run a wire over it (a short in LVS, a spacing error in DRC).  Prints one JSON line:
{"cell": ..., "gaps": {layer: [uncovered area um2, first uncovered box]}}.

    $PYTHON_EXE pnr/lefcheck.py CELL.gds CELL CELL.lef
"""
import json
import re
import sys

import klayout.db as db

GDS_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
              "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
# a cut is covered when the metal above and below it is in the abstract
CUT_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
              "Via4": ("Metal4", "Metal5")}


def lef_regions(text, name, dbu):
    m = re.search(rf"^MACRO {re.escape(name)}\b(.*?)^END {re.escape(name)}\b", text, re.S | re.M)
    if not m:
        raise SystemExit(f"lefcheck: MACRO {name} not in the LEF")
    regs = {}
    layer = None
    for line in m.group(1).splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and layer:
            x1, y1, x2, y2 = (float(v) for v in t[1:5])
            regs.setdefault(layer, db.Region()).insert(
                db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        elif t[0] in ("END", "PORT", "OBS"):
            if t[0] == "END":
                layer = None
    return {k: v.merged() for k, v in regs.items()}


def main(gds, name, lef):
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(name)
    if cell is None:
        raise SystemExit(f"lefcheck: cell {name} not in {gds}")
    dbu = ly.dbu
    regs = lef_regions(open(lef).read(), name, dbu)
    gaps = {}
    for layer, (l, d) in GDS_LAYERS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        g = db.Region(cell.begin_shapes_rec(li)).merged()
        if g.is_empty():
            continue
        if layer in CUT_METALS:
            lo, hi = CUT_METALS[layer]
            cover = regs.get(lo, db.Region()) & regs.get(hi, db.Region())
        else:
            cover = regs.get(layer, db.Region())
        left = g - cover
        if not left.is_empty():
            b = left.bbox()
            gaps[layer] = [round(left.area() * dbu * dbu, 4),
                           [round(b.left * dbu, 3), round(b.bottom * dbu, 3), round(b.right * dbu, 3), round(b.top * dbu, 3)]]
    print(json.dumps({"cell": name, "gaps": gaps}))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
