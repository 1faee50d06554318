"""The cell registry: reads every cells/<family>/cells.yaml (the one description of each cell).

A family file names the generator, the function, the pins and the kit cell it is compared with;
each cell entry gives its drive, width in sites and the generator parameters.  Beside the yaml
lie, per cell: <cell>.cdl (layout-independent schematic), <cell>.v (Verilog model), <cell>.lef
(generated, committed).  Generated layout and check results go to build/cells/<cell>/.

    python -m gtl.cells            list the cells and where each view lives
    python -m gtl.cells NAME       show one cell
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .env import BUILD, ROOT

CELLS_DIR = ROOT / "cells"
PIN_DIRS = {"input", "output", "inout", "clock"}


class SpecError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    family: str
    dir: Path
    generator: Path
    sites: int
    params: dict
    pins: dict            # name -> direction (signal pins only, in Verilog/CDL port order)
    function: str
    kit_ref: str | None
    drive: int | None = None
    kind: str = "comb"    # comb | seq
    vectors: list = field(default_factory=list)   # for the PEX-vs-model check (optional)
    spec: dict = field(default_factory=dict)

    @property
    def width(self) -> float:
        return round(self.sites * 0.48, 3)

    @property
    def area(self) -> float:
        return round(self.width * 3.78, 4)

    @property
    def cdl(self) -> Path:
        return self.dir / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.dir / f"{self.name}.v"

    @property
    def lef(self) -> Path:
        return self.dir / f"{self.name}.lef"

    @property
    def build(self) -> Path:
        return BUILD / "cells" / self.name

    @property
    def gds(self) -> Path:
        return self.build / f"{self.name}.gds"

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d in ("input", "clock")]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]


def _fmt(v, drive):
    return v.format(drive=drive) if isinstance(v, str) and drive is not None else v


def _load_family(path: Path) -> list[Cell]:
    try:
        fam = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: malformed YAML: {e}") from None
    if not isinstance(fam, dict):
        raise SpecError(f"{path}: expected a mapping")
    for key in ("family", "generator", "cells"):
        if key not in fam:
            raise SpecError(f"{path}: missing '{key}'")
    gen = path.parent / fam["generator"]
    if not gen.is_file():
        raise SpecError(f"{path}: generator {gen.name} not found")
    out = []
    for name, c in (fam["cells"] or {}).items():
        if not name.startswith("gtl_"):
            raise SpecError(f"{path}: cell '{name}' must start with gtl_")
        if not isinstance(c, dict):
            raise SpecError(f"{path}: cell '{name}': expected a mapping")
        merged = {k: v for k, v in fam.items() if k != "cells"}
        merged.update(c)
        pins = merged.get("pins")
        if not isinstance(pins, dict) or not pins:
            raise SpecError(f"{path}: cell '{name}': no pins")
        for p, d in pins.items():
            if d not in PIN_DIRS:
                raise SpecError(f"{path}: cell '{name}': pin {p} has unknown direction '{d}'")
        sites = merged.get("sites")
        if not isinstance(sites, int) or sites <= 0:
            raise SpecError(f"{path}: cell '{name}': 'sites' must be a positive integer")
        drive = merged.get("drive")
        params = dict(merged.get("params") or {})
        params["sites"] = sites
        out.append(Cell(
            name=name, family=fam["family"], dir=path.parent, generator=gen, sites=sites,
            params=params, pins=dict(pins), function=str(merged.get("function", "")),
            kit_ref=_fmt(merged.get("kit_ref"), drive), drive=drive,
            kind=merged.get("kind", "comb"), vectors=merged.get("vectors", []), spec=merged))
    return out


def all_cells() -> dict[str, Cell]:
    cells: dict[str, Cell] = {}
    for y in sorted(CELLS_DIR.glob("*/cells.yaml")):
        for c in _load_family(y):
            if c.name in cells:
                raise SpecError(f"cell {c.name} described twice ({cells[c.name].dir} and {c.dir})")
            cells[c.name] = c
    return cells


def get(name: str) -> Cell:
    cells = all_cells()
    if name not in cells:
        raise SpecError(f"unknown cell '{name}'; known: {', '.join(sorted(cells))}")
    return cells[name]


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    try:
        cells = [get(argv[0])] if argv else list(all_cells().values())
    except SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if argv and argv[0] == "--names":
        return 0
    for c in cells:
        rel = lambda p: p.relative_to(ROOT) if str(p).startswith(str(ROOT)) else p  # noqa: E731
        print(f"{c.name:16s} {c.width:5.2f} um  generator {rel(c.generator)}  schematic {rel(c.cdl)}  "
              f"model {rel(c.verilog)}  lef {rel(c.lef)}  gds {rel(c.gds)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
