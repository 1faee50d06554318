"""Abutment test layout for one tap block (run with $PYTHON_EXE: klayout.db).

    block_abut.py <block.gds> <block> <kit.gds> <kit cells,comma> <our gds:cell,comma> <out.gds>
    block_abut.py --many <gds:block,gds:block,...> <kit.gds> <kit cells> <ours> <out.gds>
    block_abut.py --bare <gds:block,...> <out.gds>      the blocks alone, 25 um apart (one DRC run)
With --many every block gets its own array, the arrays stacked 25 um apart in one layout (one kit
DRC run for all); a JSON line gives each block's y range.

The block sits at the origin on an even row line (VSS at its bottom and top, as blocks.yaml
requires).  Every one of its rows gets row cells abutting it on the left and on the right, in that
row's orientation (even rows R0, odd rows flipped about x, sharing VDD), mixing the kit's cells and
ours; a flipped row below the block shares its bottom VSS line and a row above shares its top one,
both running past the block on either side.  The kit DRC is then run on the whole.
"""
import os
import sys

import klayout.db as kdb

import json

BARE = sys.argv[1] == "--bare"
if BARE:                                          # the blocks alone, 25 um apart (no row cells)
    sys.argv = [sys.argv[0], "--many", sys.argv[2], "", "", "", sys.argv[3]]
if sys.argv[1] == "--many":
    specs = [s.rsplit(":", 1) for s in sys.argv[2].split(",")]
    kitgds, kitnames, ours, out = sys.argv[3:7]
    topname = "blocks_alone" if BARE else "abut_blocks"
else:
    bgds, bname, kitgds, kitnames, ours, out = sys.argv[1:7]
    specs = [(bgds, bname)]
    topname = f"abut_{bname}"
H = 3.78
ly = kdb.Layout()
ly.dbu = 0.001
top = ly.create_cell(topname)


def load(path, cell):
    src = kdb.Layout()
    src.read(path)
    c = src.cell(cell)
    if c is None:
        sys.exit(f"block_abut: cell {cell} not in {path}")
    if ly.cell(cell) is not None:
        return ly.cell(cell)
    dst = ly.create_cell(cell)
    dst.copy_tree(c)
    return dst


def width(c):
    b = kdb.Region(c.begin_shapes_rec(ly.layer(189, 4))).bbox()
    return b.width() * ly.dbu, b.height() * ly.dbu


def array(bgds, bname, yoff):
    blk = load(bgds, bname)
    bw, bh = width(blk)
    rows = int(round(bh / H))
    if BARE:
        top.insert(kdb.DCellInstArray(blk.cell_index(), kdb.DTrans(0, yoff)))
        return rows
    cells = [load(kitgds, k) for k in kitnames.split(",")] + [load(*o.split(":")) for o in ours.split(",")]
    # alternate kit and our cells
    mix = []
    for i in range(max(len(cells), 4)):
        mix.append(cells[(i * 2) % len(cells)] if i % 2 == 0 else cells[(i * 2 + 1) % len(cells)])


    def place(c, x, row):
        y0 = row * H + yoff
        t = kdb.DTrans(kdb.DTrans.R0, x, y0) if row % 2 == 0 else kdb.DTrans(kdb.DTrans.M0, x, y0 + H)
        top.insert(kdb.DCellInstArray(c.cell_index(), t))


    top.insert(kdb.DCellInstArray(blk.cell_index(), kdb.DTrans(0, yoff)))
    seq = [mix[i % len(mix)] for i in range(3)]
    for r in range(rows):
        x = 0.0
        for k, c in enumerate(seq):                  # leftwards from the block's left edge
            w, _ = width(c)
            x -= w
            place(c, x, r)
        x = bw
        for c in reversed(seq):                      # rightwards from its right edge
            w, _ = width(c)
            place(c, x, r)
            x += w
    # rows below (flipped, sharing y = 0) and above (sharing y = rows*H), past both ends
    left = -sum(width(c)[0] for c in seq)
    right = bw - left
    for r in (-1, rows):
        x, i = left, 0
        while x < right - 1e-6:
            c = cells[i % len(cells)]
            place(c, x, r)
            x += width(c)[0]
            i += 1
    return rows


cells = None
ranges = {}
y = 0.0
for g, n in specs:
    rows = array(g, n, y + H)                     # the row below the block starts at y
    ranges[n] = [round(y, 3), round(y + (rows + 2) * H, 3)]
    # 25 um: beyond the farthest reach of the kit deck's rules with --no_density (LU.a / LU.b: a tie
    # 20 um away), so no shape of one block's array stands in for another's (it was 12 um)
    y += (rows + 2) * H + 25.0
tmp = out + ".tmp.gds"
ly.write(tmp)
os.replace(tmp, out)
print(json.dumps({"out": out, "ranges": ranges}))
