"""Build an abutment test layout for one of our row cells (run with $PYTHON_EXE: klayout.db).

    abut.py <our.gds> <cell> <kit.gds> <out.gds> [kit cells, comma-separated]

Three rows, as a placer makes them: the middle row R0, the row above flipped about x (MX, sharing
VDD), the row below flipped (MX, sharing VSS).  Each row is
    kit_a | cell | cell | cell(MY, flipped left-right) | kit_b | cell | kit_c | cell(MY) | kit_a
so the cell abuts itself, its mirror image and kit cells on both sides.
"""
import os
import sys

import klayout.db as kdb

ours, name, kitgds, out = sys.argv[1:5]
kit_names = (sys.argv[5] if len(sys.argv) > 5 else "sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_xor2_1").split(",")
H = 3.78

ly = kdb.Layout()
ly.dbu = 0.001
top = ly.create_cell(f"abut_{name}")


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


me = load(ours, name)
kits = [load(kitgds, k) for k in kit_names]
row = [(kits[0], False), (me, False), (me, False), (me, True), (kits[1 % len(kits)], False),
       (me, False), (kits[2 % len(kits)], False), (me, True), (kits[0], False)]
for r, (y0, mirror_x) in enumerate([(0.0, False), (2 * H, True), (0.0, True)]):
    x = 0.0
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
tmp = out + ".tmp.gds"
ly.write(tmp)
os.replace(tmp, out)
print(f"abut: {out} ({len(row)} cells per row, 3 rows)")
