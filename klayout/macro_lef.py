"""Read a macro's layout for its LEF abstract (run with $PYTHON_EXE: klayout.db; gtl/macrolef.py).

    macro_lef.py <macro.gds> <cell> <layers.json> <tile_um>
layers.json: [[LEF name, GDS layer, [metal datatypes], pin datatype, label datatype], ...], bottom up.
Prints one JSON line:
  size, origin      the prBoundary (189/4, at any depth)
  pins              {label: [[layer, x1, y1, x2, y2], ...]}: the TOP cell's own pin shapes (pin
                    datatype), each named by the label (label datatype, top cell) that lies on it
  unnamed           pin shapes no label lies on; orphans: labels on no pin shape; clashes: one pin
                    shape with two labels
  obs               {layer: rects}: everything drawn on the layer (every metal datatype, at any
                    depth), coarsened to whole tiles of tile_um on a grid from the boundary's corner,
                    clipped to the boundary, merged, less every top-level pin shape of the layer
                    with a halo of the layer's spacing (0.21 um; TopMetal1 1.64, TopMetal2 2.0)
  uncovered         {layer: um2} of metal outside that layer's OBS and outside the pins' halos
                    (0 by construction; the check)
Exit 2 (a message) when the cell or its boundary is missing.
"""
import json
import sys

import klayout.db as kdb

gds, cell, layers_json, tile_um = sys.argv[1:5]
LAYERS = json.loads(layers_json)
ly = kdb.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    sys.stderr.write(f"macro_lef: cell {cell} not in {gds}\n")
    sys.exit(2)
dbu = ly.dbu
bli = ly.find_layer(189, 4)
bnd = kdb.Region(top.begin_shapes_rec(bli)).bbox() if bli is not None else kdb.Box()
if bnd.empty():
    sys.stderr.write(f"macro_lef: {cell} has no prBoundary (189/4)\n")
    sys.exit(2)
T = int(round(float(tile_um) / dbu))
# the kit's least spacing per routing layer (um): the halo kept free of obstruction around a pin
HALO = {"TopMetal1": 1.64, "TopMetal2": 2.0}


def um(v):
    return round(v * dbu, 3)


def rects(region):
    out = []
    for poly in region.merged().each():
        for tp in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = tp.bbox()
            out.append([um(b.left), um(b.bottom), um(b.right), um(b.top)])
    return sorted(out)


def tiles(region):
    """The tiles (T x T, from the boundary's lower left corner) any part of the region lies in."""
    x0, y0 = bnd.left, bnd.bottom
    marked = set()
    for poly in region.merged().each():
        for tp in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = tp.bbox()
            for i in range((b.left - x0) // T, -(-(b.right - x0) // T)):
                for j in range((b.bottom - y0) // T, -(-(b.top - y0) // T)):
                    marked.add((i, j))
    r = kdb.Region()
    for i, j in marked:
        r.insert(kdb.Box(x0 + i * T, y0 + j * T, x0 + (i + 1) * T, y0 + (j + 1) * T))
    return (r & kdb.Region(bnd)).merged()


pins, obs, uncovered, unnamed, orphans, clashes = {}, {}, {}, [], [], []
for lname, gl, metal_dts, pin_dt, txt_dt in LAYERS:
    pin_li = ly.find_layer(gl, pin_dt)
    txt_li = ly.find_layer(gl, txt_dt)
    pin_r = kdb.Region(top.shapes(pin_li)) if pin_li is not None else kdb.Region()
    labels = []
    if txt_li is not None:
        for s in top.shapes(txt_li).each():
            if s.is_text():
                labels.append((s.text_string, s.text.trans.disp.to_p()))
    used = set()
    for poly in pin_r.merged().each():
        hit = [k for k, (n, p) in enumerate(labels) if poly.inside(p)]
        names = sorted({labels[k][0] for k in hit})
        used.update(hit)
        if not names:
            unnamed.append([lname, um(poly.bbox().left), um(poly.bbox().bottom)])
            continue
        if len(names) > 1:
            clashes.append([lname, names])
            continue
        for r in rects(kdb.Region(poly)):
            pins.setdefault(names[0], []).append([lname] + r)
    orphans += [[n, lname] for k, (n, p) in enumerate(labels) if k not in used]
    metal = kdb.Region()
    for dt in metal_dts:
        li = ly.find_layer(gl, dt)
        if li is not None:
            metal += kdb.Region(top.begin_shapes_rec(li))
    metal.merge()
    if metal.is_empty():
        continue
    # the pins stay reachable: each pin shape and a halo of the layer's spacing around it are cut
    # out of the layer's obstruction (a router sees the pin, not an obstruction over it); metal
    # within a halo is the pin's own wire where it leaves the pin
    halo = pin_r.merged().sized(int(round(HALO.get(lname, 0.21) / dbu)))
    o = tiles(metal) - halo
    obs[lname] = rects(o)
    uncovered[lname] = round((metal - o - halo).area() * dbu * dbu, 6)
print(json.dumps({"size": [um(bnd.width()), um(bnd.height())], "origin": [um(bnd.left), um(bnd.bottom)],
                  "pins": pins, "obs": obs, "uncovered": uncovered, "unnamed": unnamed,
                  "orphans": orphans, "clashes": clashes, "tile": float(tile_um)}))
