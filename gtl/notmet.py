"""The list of figures not met (NOT_MET.md): printed by `make test`, a release refuses while it holds a row.

    python -m gtl.notmet [--file PATH] [--release]
Prints "NOT_MET.md: N figure(s) not met" and the table; exit 0.  With --release: exit 1 when the table
holds any row ("release refused: N figure(s) not met"), 0 when it holds none.  A malformed list (missing
file, no table, a second table, other columns than figure | target | measured | where, a row with an
empty or missing cell) is an error naming the file and line: exit 2.  The file is --file, else
$GTL_NOT_MET, else NOT_MET.md at the repository root.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("figure", "target", "measured", "where")


class NotMetError(Exception):
    """A malformed list; the message names the file and line."""


def cells(line):
    """The cells of a markdown table line ('\\|' is a literal bar inside a cell)."""
    body = line.strip()[1:]
    body = body[:-1] if body.endswith("|") and not body.endswith("\\|") else body
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", body)]


def keys(path, tag: str) -> dict:
    """{key: line} of every key a row's figure names as `tag: `key``, e.g. route: `gtl_dfrbp_1`."""
    out = {}
    for r in parse(path):
        for m in re.finditer(rf"{re.escape(tag)}:\s*((?:`[^`]+`[\s,]*)+)", r["figure"]):
            for k in re.findall(r"`([^`]+)`", m.group(1)):
                out[k] = r["line"]
    return out


def listed_verdict(ok: bool, summary: str, key: str, listed: dict, path) -> tuple[bool, str]:
    """A check's verdict against the list: a failure NOT_MET.md names passes as a listed miss (the
    list holds it, so no release), a pass the list still names fails (meet it: remove the row)."""
    line = listed.get(key)
    if line is None:
        return ok, summary
    if ok:
        return False, f"met now, but {Path(path).name} line {line} still lists it: remove the row ({summary})"
    return True, f"listed miss ({Path(path).name} line {line}): {summary}"


def parse(path):
    """The rows of the one table in `path`, each a dict of COLUMNS; NotMetError names file and line."""
    path = Path(path)
    if not path.is_file():
        raise NotMetError(f"{path}: no such file (the list of figures not met)")
    lines = path.read_text().splitlines()
    tables = [i for i, l in enumerate(lines) if l.lstrip().startswith("|")
              and (i == 0 or not lines[i - 1].lstrip().startswith("|"))]
    if not tables:
        raise NotMetError(f"{path}: no table (expected one with columns {' | '.join(COLUMNS)})")
    if len(tables) > 1:
        raise NotMetError(f"{path}:{tables[1] + 1}: a second table; the list is ONE table")
    h = tables[0]
    if tuple(c.lower() for c in cells(lines[h])) != COLUMNS:
        raise NotMetError(f"{path}:{h + 1}: columns {cells(lines[h])}, expected {list(COLUMNS)}")
    if h + 1 >= len(lines) or not re.fullmatch(r"\|?(\s*:?-+:?\s*\|){3}\s*:?-+:?\s*\|?", lines[h + 1].strip()):
        raise NotMetError(f"{path}:{h + 2}: expected the separator line |---|---|---|---|")
    rows = []
    for i in range(h + 2, len(lines)):
        if not lines[i].lstrip().startswith("|"):
            break
        c = cells(lines[i])
        if len(c) != len(COLUMNS):
            raise NotMetError(f"{path}:{i + 1}: {len(c)} cells, expected {len(COLUMNS)} ({' | '.join(COLUMNS)})")
        empty = [n for n, v in zip(COLUMNS, c) if not v]
        if empty:
            raise NotMetError(f"{path}:{i + 1}: empty cell(s): {', '.join(empty)}")
        rows.append(dict(zip(COLUMNS, c), line=i + 1))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=os.environ.get("GTL_NOT_MET") or str(ROOT / "NOT_MET.md"))
    ap.add_argument("--release", action="store_true", help="exit 1 while any figure is not met")
    a = ap.parse_args(argv)
    try:
        rows = parse(a.file)
    except NotMetError as e:
        print(f"gtl.notmet: {e}", file=sys.stderr)
        return 2
    print(f"\n{Path(a.file).name}: {len(rows)} figure(s) not met\n")
    for r in ([dict(zip(COLUMNS, COLUMNS)), dict(zip(COLUMNS, ["---"] * 4))] if rows else []) + rows:
        print("| " + " | ".join(r[c].replace("|", "\\|") for c in COLUMNS) + " |")
    if a.release:
        print(f"\nrelease refused: {len(rows)} figure(s) not met ({a.file})" if rows else "release: no figure open")
    return 1 if a.release and rows else 0


if __name__ == "__main__":
    sys.exit(main())
