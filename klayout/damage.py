"""Make a damaged copy of a built layout (run with $PYTHON_EXE, which has klayout.db).

    damage.py <in.gds> <cell> <out.gds> <op> [args...]
ops (coordinates in um, layer as LAYER/DATATYPE):
    add    L/D x1 y1 x2 y2      draw an extra box (e.g. a Metal1 tongue that cuts a spacing)
    cut    L/D x1 y1 x2 y2      remove everything of the layer inside the box (e.g. a contact)
    move_pin L/D x1 y1 dx dy    move the pin shapes of that layer touching point (x1,y1) by (dx,dy)
Damaged copies are built fresh from a good cell by this script and never stored.
"""
import os
import sys

import klayout.db as kdb

src, cell, out, op, *a = sys.argv[1:]
ly = kdb.Layout()
ly.read(src)
top = ly.cell(cell)
if top is None:
    sys.exit(f"damage: cell {cell} not in {src}")
top.flatten(True)
ln, dt = (int(x) for x in a[0].split("/"))
li = ly.layer(ln, dt)
nums = [float(x) for x in a[1:]]
dbu = ly.dbu
if op == "add":
    top.shapes(li).insert(kdb.DBox(*nums))
elif op == "cut":
    box = kdb.Region(kdb.DBox(*nums).to_itype(dbu))
    r = kdb.Region(top.shapes(li))
    if (r & box).is_empty():
        sys.exit(f"damage: nothing on {ln}/{dt} inside {nums}")
    top.shapes(li).clear()
    top.shapes(li).insert(r - box)
elif op == "move_pin":
    x, y, dx, dy = nums
    p = kdb.DPoint(x, y)
    moved = 0
    for s in list(top.shapes(li).each()):
        if s.is_box() and s.dbox.enlarged(0.001, 0.001).contains(p):
            s.dbox = s.dbox.moved(dx, dy)
            moved += 1
    if not moved:
        sys.exit(f"damage: no pin box on {ln}/{dt} at {x},{y}")
else:
    sys.exit(f"damage: unknown op {op}")
tmp = out + ".tmp.gds"
ly.write(tmp)
os.replace(tmp, out)
