"""A small, strict Liberty reader: groups, simple attributes (name : value ;) and complex
attributes (name (a, b) ;).  Used to read the kit's Liberty (indices, reference tables), to
check ours structurally, and to compare tables.

    python -m gtl.liberty_read FILE [CELL]     dump the cells (or one cell's tables)

Errors (unbalanced braces, a missing ';', a stray token) raise LibertyError with the line number.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int = 0
    attrs: list = field(default_factory=list)      # (name, value, line) simple attributes
    cattrs: list = field(default_factory=list)     # (name, [args], line) complex attributes
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def attr(self, name, default=None):
        for n, v, _ in self.attrs:
            if n == name:
                return v
        return default

    def cattr(self, name):
        for n, v, _ in self.cattrs:
            if n == name:
                return v
        return None

    def floats(self, name) -> list[float]:
        v = self.cattr(name)
        if v is None:
            return []
        return [float(x) for a in v for x in a.split(",") if x.strip()]

    def table(self) -> list[list[float]]:
        v = self.cattr("values")
        if v is None:
            return []
        return [[float(x) for x in row.split(",") if x.strip()] for row in v]

    def group(self, kind, name=None):
        for g in self.groups:
            if g.kind == kind and (name is None or g.name == name):
                return g
        return None

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def walk(self, kind=None):
        for g in self.groups:
            if kind is None or g.kind == kind:
                yield g
            yield from g.walk(kind)


def interp(g, x, y=None):
    """A table group's value at (x, y) (x only for a 1-D table; a scalar table, template `scalar`,
    has one value and no index): bilinear inside the grid, linear extrapolation at the ends
    (gtl/datasheet.py, gtl/libbench/compare.py)."""
    i1 = g.floats("index_1")
    i2 = g.floats("index_2")
    t = g.table()
    if not i1:
        return t[0][0]

    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        f = (v - idx[k]) / (idx[k + 1] - idx[k]) if len(idx) > 1 else 0.0
        return k, f

    if not i2 or y is None:
        row = t[0]
        k, f = seg(i1, x)
        return row[k] + f * (row[k + 1] - row[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    v0 = t[a][b] + fb * (t[a][b + 1] - t[a][b])
    v1 = t[a + 1][b] + fb * (t[a + 1][b + 1] - t[a + 1][b])
    return v0 + fa * (v1 - v0)


_TOKEN = re.compile(r'''
    (?P<ws>[ \t\r]+|\\\n|\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<str>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"]+)
''', re.S | re.X)


def _tokens(text: str):
    line = 1
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read '{text[pos:pos + 20]}'")
        kind = m.lastgroup
        val = m.group(kind)
        if kind not in ("ws", "comment"):
            if kind == "str":
                val = val[1:-1]
            yield kind, val, line
        line += m.group(0).count("\n")
        pos = m.end()


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def expect(v):
        nonlocal i
        if i >= len(toks) or toks[i][1] != v or toks[i][0] == "str":
            got = toks[i][1] if i < len(toks) else "end of file"
            ln = toks[i][2] if i < len(toks) else toks[-1][2]
            raise LibertyError(f"line {ln}: expected '{v}', got '{got}'")
        i += 1

    def body(g: Group):
        nonlocal i
        while True:
            if i >= len(toks):
                raise LibertyError(f"line {g.line}: group {g.kind} ({g.name}) is not closed")
            k, v, ln = toks[i]
            if k == "punct" and v == "}":
                i += 1
                return
            if k not in ("word", "str"):
                raise LibertyError(f"line {ln}: unexpected '{v}'")
            name = v
            i += 1
            if i >= len(toks):
                raise LibertyError(f"line {ln}: '{name}' ends the file")
            k2, v2, _ = toks[i]
            if k2 == "punct" and v2 == ":":
                i += 1
                vals = []
                while i < len(toks) and not (toks[i][0] == "punct" and toks[i][1] in ";}"):
                    if toks[i][0] == "punct" and toks[i][1] in "{(":
                        raise LibertyError(f"line {toks[i][2]}: unexpected '{toks[i][1]}' in {name}")
                    vals.append(toks[i][1])
                    i += 1
                if i >= len(toks) or toks[i][1] != ";":
                    raise LibertyError(f"line {ln}: missing ';' after attribute {name}")
                i += 1
                if len(vals) != 1:
                    raise LibertyError(f"line {ln}: attribute {name} has {len(vals)} values")
                g.attrs.append((name, vals[0], ln))
            elif k2 == "punct" and v2 == "(":
                i += 1
                args = []
                cur = []
                while True:
                    if i >= len(toks):
                        raise LibertyError(f"line {ln}: unclosed '(' after {name}")
                    k3, v3, _ = toks[i]
                    i += 1
                    if k3 == "punct" and v3 == ")":
                        break
                    if k3 == "punct" and v3 == ",":
                        args.append(" ".join(cur))
                        cur = []
                        continue
                    cur.append(v3)
                if cur or args:
                    args.append(" ".join(cur))
                if i < len(toks) and toks[i][1] == "{" and toks[i][0] == "punct":
                    i += 1
                    sub = Group(name, args, ln)
                    body(sub)
                    g.groups.append(sub)
                elif i < len(toks) and toks[i][1] == ";" and toks[i][0] == "punct":
                    i += 1
                    g.cattrs.append((name, args, ln))
                else:
                    raise LibertyError(f"line {ln}: missing ';' after {name} (...)")
            else:
                raise LibertyError(f"line {ln}: expected ':' or '(' after '{name}'")

    root = Group("root", [], 0)
    # the file holds one library group
    if not toks:
        raise LibertyError("empty file")
    k, v, ln = toks[0]
    if v != "library":
        raise LibertyError(f"line {ln}: file does not start with 'library'")
    i = 0
    # parse a top-level statement sequence until the end
    while i < len(toks):
        k, v, ln = toks[i]
        name = v
        i += 1
        expect("(")
        args = []
        cur = []
        while i < len(toks) and toks[i][1] != ")":
            if toks[i][1] == ",":
                args.append(" ".join(cur))
                cur = []
            else:
                cur.append(toks[i][1])
            i += 1
        args.append(" ".join(cur))
        expect(")")
        expect("{")
        g = Group(name, args, ln)
        body(g)
        root.groups.append(g)
    libs = root.all("library")
    if len(libs) != 1:
        raise LibertyError("expected exactly one library group")
    return libs[0]


def parse_file(path) -> Group:
    path = Path(path)
    try:
        return parse(path.read_text())
    except LibertyError as e:
        raise LibertyError(f"{path}: {e}") from None


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    lib = parse_file(argv[0])
    for c in lib.all("cell"):
        if len(argv) > 1 and c.name != argv[1]:
            continue
        print(c.name, c.attr("area"))
        if len(argv) > 1:
            for pin in c.all("pin"):
                for t in pin.all("timing"):
                    for tab in t.groups:
                        print(f"  {pin.name} <- {t.attr('related_pin')} {t.attr('timing_type')} {tab.kind}: "
                              f"{tab.table()[:1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
