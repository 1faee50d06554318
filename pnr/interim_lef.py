"""INTERIM LEF abstract from a cell GDS (run by $PYTHON_EXE, which has klayout.db).

Used only while a cell has no committed LEF (cells/<family>/<cell>.lef, issue 4); writes into
build/ and is never committed.  SIZE from prBoundary (189/4), pins from Metal1.pin (8/2) shapes
named by the Metal1.text (8/25) label they hold, OBS from all other Metal1 and any Metal2.

    $PYTHON_EXE pnr/interim_lef.py CELL.gds CELL OUT.lef
"""
import sys

import klayout.db as db

BOUNDARY, M1, M1PIN, M1TXT, M2 = (189, 4), (8, 0), (8, 2), (8, 25), (10, 0)
POWER = {"VDD": "POWER", "VSS": "GROUND"}


def main(gds, name, out):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(name)
    if top is None:
        raise SystemExit(f"interim_lef: cell {name} not in {gds}")
    dbu = ly.dbu

    def region(lp):
        li = ly.find_layer(*lp)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged()

    bnd = region(BOUNDARY)
    if bnd.is_empty():
        raise SystemExit(f"interim_lef: {name} has no prBoundary")
    bb = bnd.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise SystemExit(f"interim_lef: {name} prBoundary does not start at the origin")
    pins = region(M1PIN)
    labels = {}
    li = ly.find_layer(*M1TXT)
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
            it.next()
    pin_polys = {}
    for poly in pins.each():
        hit = [n for n, pts in labels.items() if any(poly.inside(p) for p in pts)]
        if len(hit) != 1:
            raise SystemExit(f"interim_lef: {name}: a Metal1 pin shape at {poly.bbox()} holds labels {hit}")
        pin_polys.setdefault(hit[0], []).append(poly)
    obs = region(M1) - pins

    def rects(polys):
        out = []
        for p in polys:
            for r in db.Region(p).decompose_trapezoids_to_region().each():
                b = r.bbox()
                out.append(f"RECT {b.left * dbu:.3f} {b.bottom * dbu:.3f} {b.right * dbu:.3f} {b.top * dbu:.3f} ;")
        return out

    w, h = bb.width() * dbu, bb.height() * dbu
    L = [f"# INTERIM abstract of {name} written by pnr/interim_lef.py from the GDS (not committed)",
         "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;",
         f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {w:.3f} BY {h:.3f} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for pn in sorted(pin_polys, key=lambda n: (n in POWER, n)):
        L.append(f"  PIN {pn}")
        if pn in POWER:
            L += [f"    DIRECTION INOUT ;", f"    USE {POWER[pn]} ;", "    SHAPE ABUTMENT ;"]
        else:
            L += ["    DIRECTION INPUT ;" if pn not in sys.argv[4:] else "    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
        L += ["    PORT", "      LAYER Metal1 ;"] + [f"        {r}" for r in rects(pin_polys[pn])] + ["    END", f"  END {pn}"]
    o = rects(obs.each())
    m2 = rects(region(M2).each())
    if o or m2:
        L.append("  OBS")
        if o:
            L += ["    LAYER Metal1 ;"] + [f"      {r}" for r in o]
        if m2:
            L += ["    LAYER Metal2 ;"] + [f"      {r}" for r in m2]
        L.append("  END")
    L += [f"END {name}", "", "END LIBRARY", ""]
    with open(out + ".tmp", "w") as f:
        f.write("\n".join(L))
    import os
    os.replace(out + ".tmp", out)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3])
