"""KLayout XOR of Activ, GatPoly and Metal1 of our cells against every kit cell (run with $PYTHON_EXE).

    xor_kit.py <kit.gds> <our1.gds:cell1> [<our2.gds:cell2> ...]

For each of our cells and each kit cell, under each of the eight orientations, both cells are
moved so that their prBoundary (189/4) lower-left corners sit at the origin and the three layers
are XOR-ed.  A cell 'equals' a kit cell when all three XORs are empty.  Prints one JSON line per
cell: {"cell", "equal_to": [...], "nearest": kit cell, "nearest_diff_um2": area of the XOR}.
"""
import json
import sys

import klayout.db as kdb

LAYERS = [(1, 0), (5, 0), (8, 0)]
BND = (189, 4)


def load(path):
    ly = kdb.Layout()
    ly.read(path)
    return ly


def regions(ly, cell):
    out = []
    for ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out.append(r.merged())
    li = ly.find_layer(*BND)
    b = kdb.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else cell.bbox()
    return out, b


def normalise(regs, box, trans):
    tb = box.transformed(trans)
    shift = kdb.Trans(-tb.left, -tb.bottom)
    return [r.transformed(shift * trans) for r in regs], tb.width(), tb.height()


kit = load(sys.argv[1])
kit_cells = []
for c in kit.each_cell():
    if c.name.startswith("sg13g2_"):
        regs, box = regions(kit, c)
        if box.empty():
            continue
        n, w, h = normalise(regs, box, kdb.Trans())
        kit_cells.append((c.name, n, w, h))

ORIENTS = [kdb.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]
for arg in sys.argv[2:]:
    path, name = arg.rsplit(":", 1)
    ly = load(path)
    cell = ly.cell(name)
    regs, box = regions(ly, cell)
    equal, best = [], (None, float("inf"))
    for o in ORIENTS:
        mine, w, h = normalise(regs, box, o)
        for kname, kr, kw, kh in kit_cells:
            diff = 0
            for a, b in zip(mine, kr):
                diff += (a ^ b).area()
            if diff == 0:
                equal.append(f"{kname}@{o}")
            if diff < best[1]:
                best = (kname, diff)
    print(json.dumps({"cell": name, "equal_to": equal, "nearest": best[0],
                      "nearest_diff_um2": round(best[1] * 1e-6, 4), "kit_cells": len(kit_cells)}))
