"""Make a damaged copy of a built tap block, keeping its hierarchy (run with $PYTHON_EXE: klayout.db).

    block_damage.py <in.gds> <cell> <out.gds> '<JSON list of ops>'
ops (coordinates in um, layers as "L/D"); they act on the block's own top-level shapes and
instances only -- the device cells (PCells, row cells) are never flattened or edited:
    ["add", "L/D", x1, y1, x2, y2]              draw an extra box
    ["cut", "L/D", x1, y1, x2, y2]              remove the layer's shapes inside the box
    ["move_inst", "regex", k, dx, dy]           move the k-th instance (left to right) of a cell matching regex
    ["rotate_inst", "regex", k]                 turn that instance by 90 degrees about its centre
    ["relayer", "L/D", "L/D", x1, y1, x2, y2]   move the shapes and labels of a layer inside the box to another layer
    ["move", "L/D", x1, y1, x2, y2, dx, dy]     shift the layer's shapes and labels lying wholly inside the box by dx, dy
    ["replace_pcell", "regex", k, "PARAM", "value"]   (not supported: PCells are static in a GDS)
Damaged copies are built fresh from a good block by this script (into build/) and never stored.
"""
import json
import os
import re
import sys

import klayout.db as kdb

src, cellname, out, ops = sys.argv[1], sys.argv[2], sys.argv[3], json.loads(sys.argv[4])
ly = kdb.Layout()
ly.read(src)
top = ly.cell(cellname)
if top is None:
    sys.exit(f"block_damage: cell {cellname} not in {src}")
dbu = ly.dbu


def layer(spec):
    ln, dt = (int(x) for x in spec.split("/"))
    return ly.layer(ln, dt)


def ibox(x1, y1, x2, y2):
    return kdb.DBox(x1, y1, x2, y2).to_itype(dbu)


for op in ops:
    kind = op[0]
    if kind == "add":
        top.shapes(layer(op[1])).insert(kdb.DBox(*op[2:6]))
    elif kind == "cut":
        li = layer(op[1])
        box = kdb.Region(ibox(*op[2:6]))
        r = kdb.Region(top.shapes(li))
        if (r & box).is_empty():
            sys.exit(f"block_damage: nothing on {op[1]} inside {op[2:6]}")
        top.shapes(li).clear()
        top.shapes(li).insert(r - box)
    elif kind == "move_inst":
        rx, k, dx, dy = re.compile(op[1]), int(op[2]), float(op[3]), float(op[4])
        insts = sorted([i for i in top.each_inst() if rx.search(i.cell.name)], key=lambda i: i.bbox().left)
        if len(insts) <= k:
            sys.exit(f"block_damage: no instance #{k} of /{op[1]}/ (found {len(insts)})")
        i = insts[k]
        i.transform(kdb.DTrans(dx, dy))
    elif kind == "rotate_inst":
        rx, k = re.compile(op[1]), int(op[2])
        insts = sorted([i for i in top.each_inst() if rx.search(i.cell.name)], key=lambda i: i.bbox().left)
        if len(insts) <= k:
            sys.exit(f"block_damage: no instance #{k} of /{op[1]}/ (found {len(insts)})")
        i = insts[k]
        c = i.dbbox().center()
        i.transform(kdb.DCplxTrans(1.0, 90.0, False, c.x, c.y) * kdb.DCplxTrans(1.0, 0.0, False, -c.x, -c.y))
    elif kind == "relayer":
        a, b = layer(op[1]), layer(op[2])
        box = ibox(*op[3:7])
        moved = 0
        for s in list(top.shapes(a).each()):
            if s.is_text():
                if box.contains(s.text.trans.disp.to_p()):
                    top.shapes(b).insert(s.text)
                    s.delete()
                    moved += 1
            elif s.bbox().inside(box):
                top.shapes(b).insert(s.polygon)
                s.delete()
                moved += 1
        if not moved:
            sys.exit(f"block_damage: nothing on {op[1]} inside {op[3:7]}")
    elif kind == "move":
        li = layer(op[1])
        box = ibox(*op[2:6])
        t = kdb.DTrans(float(op[6]), float(op[7])).to_itype(dbu)
        moved = 0
        for s in list(top.shapes(li).each()):
            if (s.is_text() and box.contains(s.text.trans.disp.to_p())) or (not s.is_text() and s.bbox().inside(box)):
                s.transform(t)
                moved += 1
        if not moved:
            sys.exit(f"block_damage: nothing on {op[1]} inside {op[2:6]}")
    else:
        sys.exit(f"block_damage: unknown op {kind}")
tmp = out + ".tmp.gds"
ly.write(tmp)
os.replace(tmp, out)
print(f"block_damage: {out} ({len(ops)} op(s))")
