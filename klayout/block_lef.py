"""Read a tap block's layout for its LEF abstract (run with $PYTHON_EXE: klayout.db).

    block_lef.py <block.gds> <cell>
Prints one JSON line: the prBoundary size, every pin (top-level shapes on a metal's pin datatype 2,
named by the label, datatype 25, that lies on them) and the obstructions: all metal of each layer
(the whole hierarchy: PCells, row cells, wires) minus that layer's pin shapes, cut into rectangles.
"""
import json
import sys

import klayout.db as kdb

gds, cell = sys.argv[1:3]
ly = kdb.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    sys.exit(f"block_lef: cell {cell} not in {gds}")
dbu = ly.dbu
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126)]
bnd = kdb.Region(top.begin_shapes_rec(ly.layer(189, 4))).bbox()
if bnd.empty():
    sys.exit(f"block_lef: {cell} has no prBoundary")


def um(v):
    return round(v * dbu, 3)


def rects(region):
    out = []
    for poly in region.merged().each():
        for tp in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = tp.bbox()
            out.append([um(b.left), um(b.bottom), um(b.right), um(b.top)])
    return sorted(out)


pins, obs, unnamed = {}, {}, []
for lname, ln in METALS:
    pin_li = ly.find_layer(ln, 2)
    txt_li = ly.find_layer(ln, 25)
    pin_r = kdb.Region(top.shapes(pin_li)) if pin_li is not None else kdb.Region()
    labels = []
    if txt_li is not None:
        for s in top.shapes(txt_li).each():
            if s.is_text():
                labels.append((s.text_string, s.text.trans.disp.to_p()))
    for poly in pin_r.merged().each():
        names = sorted({n for n, p in labels if poly.inside(p) or poly.bbox().contains(p)})
        if not names:
            # a pin shape without its own label takes the label of a touching pin shape of that layer
            unnamed.append([lname, um(poly.bbox().left), um(poly.bbox().bottom)])
            continue
        if len(names) > 1:
            sys.exit(f"block_lef: {cell}: one {lname} pin shape carries labels {names}")
        for r in rects(kdb.Region(poly)):
            pins.setdefault(names[0], []).append([lname] + r)
    met_li = ly.find_layer(ln, 0)
    if met_li is None:
        continue
    metal = kdb.Region(top.begin_shapes_rec(met_li))
    o = rects(metal - pin_r)
    if o:
        obs[lname] = o
print(json.dumps({"size": [um(bnd.width()), um(bnd.height())], "origin": [um(bnd.left), um(bnd.bottom)],
                  "pins": pins, "obs": obs, "unnamed": unnamed}))
