"""The list of figures not met (NOT_MET.md): printed by `make test`, a release refuses while it holds a row.

    python -m gtl.notmet [--file PATH] [--release]
Prints "NOT_MET.md: N figure(s) not met" and the table; exit 0.  With --release: exit 1 when the table
holds any row ("release refused: N figure(s) not met"), 0 when it holds none.  A malformed list (missing
file, no table, a second table, other columns than figure | target | measured | where, a row with an
empty or missing cell, a key a check cannot read, one key in two rows) is an error naming the file and
line: exit 2.  The file is --file, else $GTL_NOT_MET, else NOT_MET.md at the repository root.

A row a check reads names its figures exactly, each as a key in its figure cell:

    <check>: `<subject>/<item> <bound>`[, `<subject>/<item> <bound>` ...]

<check> is one of CHECKS, matched as a whole word (`kit_pins:` is not `pins:`); <subject> is what the
check records (a cell, a gcd variant); <item> the one figure of it (a pin, an arc with its table and
corner, a DRC rule); <bound> the measured value with its side, the worst the listed miss may be:
`<= V` (larger is worse), `>= V` (smaller is worse), `in LO..HI` (a signed value: both ends), or
`= TEXT` (a value that is a name).  A check passes a failure as a listed miss only when the failure is
a listed item and its value is within the bound; a crash, a missing report, another item, or a worse
value fails; a listed item that passes fails as "met now" (remove the row); a listed item the check did
not measure fails.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("figure", "target", "measured", "where")
# the checks that read NOT_MET.md, each the record check name its rows' keys are read by
CHECKS = ("route", "access", "pins", "gcd", "lib_bench", "footprint", "pnr_rate", "farend")


class NotMetError(Exception):
    """A malformed list; the message names the file and line."""


def cells(line):
    """The cells of a markdown table line ('\\|' is a literal bar inside a cell)."""
    body = line.strip()[1:]
    body = body[:-1] if body.endswith("|") and not body.endswith("\\|") else body
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", body)]


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_KEY = re.compile(rf"^(?P<subject>[^/\s]+)/(?P<item>\S+)\s+(?:(?P<op><=|>=)\s*(?P<v>{_NUM})"
                  rf"|in\s+(?P<lo>{_NUM})\.\.(?P<hi>{_NUM})|=\s*(?P<name>\S+))$")


@dataclass(frozen=True)
class Listed:
    """One listed figure: a check's subject and item, and the worst value its miss may take."""
    check: str
    subject: str
    item: str
    op: str              # '<=', '>=', 'in', '='
    value: object        # float, (lo, hi) or str
    line: int
    text: str            # the key as written

    def accepts(self, v) -> bool:
        """The measured value is no worse than the row's."""
        if self.op == "=":
            return str(v) == self.value
        try:
            x = float(v)
        except (TypeError, ValueError):
            return False
        if x != x:       # NaN: no value
            return False
        if self.op == "<=":
            return x <= self.value
        if self.op == ">=":
            return x >= self.value
        lo, hi = self.value
        return lo <= x <= hi


def parse_key(text: str, check: str, line: int, path) -> Listed:
    m = _KEY.match(text.strip())
    if not m:
        raise NotMetError(f"{path}:{line}: {check}: `{text}` is not `<subject>/<item> <= V`, `>= V`, "
                          "`in LO..HI` or `= NAME`")
    if m["op"]:
        op, v = m["op"], float(m["v"])
    elif m["lo"] is not None:
        op, v = "in", (float(m["lo"]), float(m["hi"]))
        if v[0] > v[1]:
            raise NotMetError(f"{path}:{line}: {check}: `{text}`: the range's low end is above its high end")
    else:
        op, v = "=", m["name"]
    return Listed(check, m["subject"], m["item"], op, v, line, text.strip())


def listed(path, check: str) -> dict:
    """{(subject, item): Listed} of every key a row names for `check` (`check: `key``, the tag a
    whole word); a key in two rows, or one a check cannot read, is a NotMetError naming the lines."""
    if check not in CHECKS:
        raise ValueError(f"{check}: not a check that reads NOT_MET.md ({', '.join(CHECKS)})")
    out = {}
    for r in parse(path):
        for m in re.finditer(rf"(?<![\w\-]){re.escape(check)}:\s*((?:`[^`]+`[\s,]*)+)", r["figure"]):
            for k in re.findall(r"`([^`]+)`", m.group(1)):
                L = parse_key(k, check, r["line"], path)
                key = (L.subject, L.item)
                if key in out:
                    raise NotMetError(f"{path}:{r['line']}: {check}: {L.subject}/{L.item} is listed twice "
                                      f"(lines {out[key].line} and {r['line']}): one row per figure")
                out[key] = L
    return out


def subjects(table: dict) -> set:
    return {s for s, _ in table}


@dataclass
class Figure:
    """One judged figure of a check's subject: its item, measured value, verdict and what it says."""
    item: str
    value: object
    ok: bool
    text: str = ""


def verdict(subject: str, figures: list, fatal: list, table: dict, path) -> tuple[bool, str, list]:
    """A subject's verdict from its judged figures and its fatal problems (a crash, a missing or
    unparsed report, nothing measured), against the listed figures of its check (`listed()`):
    (ok, summary, lines).  An item may be judged at several points (figures with one item): it fails
    when any point fails.  Fails on any fatal problem; on a failing point of an item not listed, or
    listed and worse than the row's value; on a listed item whose every point passes ("met now") or
    that was not judged.  A failure that is exactly a listed figure, no worse, passes as a listed
    miss."""
    name = Path(path).name
    mine = {item: L for (s, item), L in table.items() if s == subject}
    bad, misses = [str(p) for p in fatal], []
    by = {}
    for f in figures:
        by.setdefault(f.item, []).append(f)
    for item, fs in by.items():
        L = mine.get(item)
        failing = [f for f in fs if not f.ok]
        if not failing:
            if L is not None:
                bad.append(f"{item} met now ({fs[0].text or fs[0].value}), but {name} line {L.line} still lists it: "
                           "remove the row")
            continue
        if L is None:
            bad += [f"{item}: {f.text or f.value}" for f in failing]
            continue
        worse = [f for f in failing if not L.accepts(f.value)]
        if worse:
            bad += [f"{item}: {f.text or f.value}, worse than {name} line {L.line} lists (`{L.text}`)" for f in worse]
        else:
            misses.append(f"{item}: {failing[0].text or failing[0].value}"
                          + (f" (+{len(failing) - 1} more point(s))" if len(failing) > 1 else "")
                          + f" (listed miss, {name} line {L.line}: `{L.text}`)")
    for item, L in mine.items():
        if item not in by and not fatal:
            bad.append(f"{item}: listed in {name} line {L.line}, not measured")
    if not figures and not fatal:
        bad.append("nothing judged")
    return not bad, "; ".join(bad + misses), bad + misses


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
        for c in CHECKS:              # every key readable, none twice
            listed(a.file, c)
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
