"""Facts about the kit's sg13g2_stdcell cells we compare with, read from the kit's own files."""
from __future__ import annotations

import re
from functools import lru_cache

from .env import kit_path


@lru_cache(maxsize=None)
def _lef_sizes() -> dict[str, tuple[float, float]]:
    text = kit_path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    out = {}
    for m in re.finditer(r"MACRO\s+(\S+)(.*?)END\s+\1", text, re.S):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def kit_area(cell: str) -> float | None:
    """Area of a kit cell; 'a+b' (a cell compared with a pair of kit cells) gives the sum."""
    if "+" in cell:
        parts = [kit_area(c.strip()) for c in cell.split("+")]
        return round(sum(parts), 4) if all(p is not None for p in parts) else None
    s = _lef_sizes().get(cell)
    return round(s[0] * s[1], 4) if s else None


def kit_cells() -> list[str]:
    return sorted(_lef_sizes())
