"""The summary table printed by `make`: what the library a user receives holds, per cell and block.

Per row cell: width, area and the ratio to its kit cell; the built layout (build/cells/...); the
committed LEF; the Liberty corners whose committed file holds the cell and whether lib/manifest.json
says it comes from today's sources; the datasheet page.  Per block: the built layout and its LEF.
The checks' verdicts are `make test`'s (its check table), not this table's.
"""
from __future__ import annotations

import sys

from . import cells as C
from .kitref import kit_area
from .env import ROOT


def yes(p) -> str:
    return "yes" if p.is_file() else "**missing**"


def main():
    from . import blocks as BL
    from . import views as V
    from .corners import corner_set
    cells = C.all_cells()
    try:
        stale = {c.name for c in V.stale(list(cells.values()))}
        fresh_note = ""
    except Exception as e:  # noqa: BLE001 - the table says why it cannot tell
        stale, fresh_note = set(), f" (manifest not compared: {type(e).__name__}: {e})"
    libs = {}
    for k in corner_set("liberty"):
        try:
            libs[k] = set(V.committed_groups(k))
        except Exception:  # noqa: BLE001
            libs[k] = set()
    print("\n## The library (`make`)\n")
    print("| cell | width (um) | area (um2) | kit cell | area ratio | GDS | LEF | Liberty | datasheet |")
    print("|---|---|---|---|---|---|---|---|---|")
    for n, c in cells.items():
        ka = kit_area(c.kit_ref) if c.kit_ref else None
        ratio = f"{c.area / ka:.2f}" if ka else "-"
        corners = [k for k in libs if n in libs[k]]
        lib = ("/".join(corners) or "**none**") + (" (stale)" if n in stale else "")
        print(f"| {n} | {c.width:.2f} | {c.area:.2f} | {c.kit_ref or '-'} | {ratio} | {yes(c.gds)} | {yes(c.lef)} | "
              f"{lib} | {yes(ROOT / 'reports' / 'datasheet' / f'{n}.md')} |")
    print(f"\nLiberty freshness from lib/manifest.json{fresh_note}.\n")
    print("| block | kind | W x H (um) | GDS | LEF |")
    print("|---|---|---|---|---|")
    for n, b in BL.all_blocks().items():
        print(f"| {n} | {b.kind} | {b.width:.2f} x {b.height:.2f} | {yes(b.gds)} | {yes(b.lef)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
