"""Abutment and DRC test layouts of our row cells (run with $PYTHON_EXE: klayout.db).

    abut.py <our.gds> <cell> <kit.gds> <out.gds> [kit cells, comma-separated]     one cell's array
    abut.py --many <gds:cell,...> <kit.gds> <out.gds> [kit cells]   every cell's array, one layout
    abut.py --bare <gds:cell,...> <out.gds>                         the cells alone, one layout

An array is three rows, as a placer makes them: the middle row R0, the row above flipped about x
(MX, sharing VDD), the row below flipped (MX, sharing VSS).  Each row is
    kit_a | cell | cell | cell(MY, flipped left-right) | kit_b | cell | kit_c | cell(MY) | kit_a
so the cell abuts itself, its mirror image and kit cells on both sides.
With --many / --bare the arrays (or the cells) are stacked GAP apart in y, more than the farthest
reach of any rule of the kit deck run with --no_density (LU.a / LU.b: a tie 20 um away), so that no
shape of one stands in for another's; a JSON line gives each cell's y range (um).
"""
import json
import os
import sys

import klayout.db as kdb

H = 3.78
GAP = 25.0
ly = kdb.Layout()
ly.dbu = 0.001


def load(path, cell):
    src = kdb.Layout()
    src.read(path)
    c = src.cell(cell)
    if c is None:
        sys.exit(f"abut: cell {cell} not in {path}")
    dst = ly.create_cell(cell)
    dst.copy_tree(c)
    return dst


def width(c):
    b = kdb.Region(c.begin_shapes_rec(ly.layer(189, 4))).bbox()
    return b.width() * ly.dbu


def array(top, me, kits, ybase):
    """One cell's three abutted rows, their middle row's VSS line at ybase; returns (y0, y1)."""
    row = [(kits[0], False), (me, False), (me, False), (me, True), (kits[1 % len(kits)], False),
           (me, False), (kits[2 % len(kits)], False), (me, True), (kits[0], False)]
    for y0, mirror_x in [(0.0, False), (2 * H, True), (0.0, True)]:
        x = 0.0
        y0 += ybase
        for c, flip in row:
            w = width(c)
            # flip left-right: mirror about the y axis, then shift by the width
            if flip and not mirror_x:
                t = kdb.DTrans(kdb.DTrans.M90, x + w, y0)
            elif flip and mirror_x:
                t = kdb.DTrans(kdb.DTrans.R180, x + w, y0)
            elif mirror_x:
                t = kdb.DTrans(kdb.DTrans.M0, x, y0)
            else:
                t = kdb.DTrans(kdb.DTrans.R0, x, y0)
            top.insert(kdb.DCellInstArray(c.cell_index(), t))
            x += w
    return ybase - H, ybase + 2 * H


def write(out):
    tmp = out + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, out)


KIT = "sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_xor2_1"
if sys.argv[1] in ("--many", "--bare"):
    specs = [s.rsplit(":", 1) for s in sys.argv[2].split(",")]
    many = sys.argv[1] == "--many"
    if many:
        kitgds, out = sys.argv[3:5]
        kit_names = (sys.argv[5] if len(sys.argv) > 5 else KIT).split(",")
    else:
        out = sys.argv[3]
    top = ly.create_cell("abut_cells" if many else "cells_alone")
    kits = [load(kitgds, k) for k in kit_names] if many else []
    ranges, y = {}, 0.0
    for gds, name in specs:
        me = load(gds, name)
        if many:
            ranges[name] = array(top, me, kits, y + H)
        else:
            top.insert(kdb.DCellInstArray(me.cell_index(), kdb.DTrans(0.0, y)))
            ranges[name] = (y, y + H)
        y = ranges[name][1] + GAP
    write(out)
    print(json.dumps({"top": top.name, "ranges": ranges}))
else:
    ours, name, kitgds, out = sys.argv[1:5]
    kit_names = (sys.argv[5] if len(sys.argv) > 5 else KIT).split(",")
    top = ly.create_cell(f"abut_{name}")
    me = load(ours, name)
    array(top, me, [load(kitgds, k) for k in kit_names], 0.0)
    write(out)
    print(f"abut: {out} (9 cells per row, 3 rows)")
