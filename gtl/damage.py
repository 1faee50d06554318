"""Damaged copies: each case in tests/cases/*.yaml damages a good cell (layout, schematic, model,
LEF or Liberty) and names the check that must catch it.  The damaged copy is built fresh into
build/damage/<case>/ by a script (klayout/damage.py for layouts) and never stored.

    python -m gtl.damage [CASE ...]     run the cases (all by default); records check 'damage'
Case keys: case, cell, check (drc | lvs | sim | abut | xor), and one of
    layout: [op, L/D, numbers...]      (ops of klayout/damage.py)
    schematic: FILE.cdl                (in tests/cases/)
    verilog: FILE.v                    (in tests/cases/; the model-vs-extracted check must fail)
    kit_cell: NAME, orient: r0|r90|m0|m45   (xor: a kit cell must be recognised as equal)
optional: expect (a DRC rule that must be among those reported).
Exit code 1 if any damaged copy passes its check (a check that cannot fail).
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

import yaml

from . import cells as C
from .check import exit_code, record
from .corners import corner_set
from .env import BUILD, ROOT, kit_python

CASES = ROOT / "tests" / "cases"

# Builds build/damage/<case>/kitprobe.gds: a cell 'kitprobe' holding one instance of a kit cell in
# a given orientation (read from the kit GDS at run time, never stored), to prove the XOR check
# recognises a kit cell under any orientation.
_XOR_PROBE = """
import sys, klayout.db as kdb
src, name, orient, out = sys.argv[1:5]
ly = kdb.Layout(); ly.read(src)
top = ly.create_cell('kitprobe')
t = {'r0': kdb.Trans.R0, 'r90': kdb.Trans.R90, 'm0': kdb.Trans.M0, 'm45': kdb.Trans.M45}[orient]
top.insert(kdb.CellInstArray(ly.cell(name).cell_index(), kdb.Trans(t, 5000, 7000)))
bnd = kdb.Region(ly.cell(name).begin_shapes_rec(ly.layer(189, 4))).transformed(kdb.Trans(t, 5000, 7000))
top.shapes(ly.layer(189, 4)).insert(bnd)
top.flatten(True)
keep = ly.cell_by_name('kitprobe')
for c in list(ly.each_cell()):
    if c.cell_index() != keep:
        c.prune_cell() if False else None
ly2 = kdb.Layout(); ly2.dbu = ly.dbu
c2 = ly2.create_cell('kitprobe'); c2.copy_tree(top)
ly2.write(out)
"""
HANDLERS = {}


def handler(name):
    def deco(f):
        HANDLERS[name] = f
        return f
    return deco


def load_case(path: Path) -> dict:
    d = yaml.safe_load(path.read_text())
    if not isinstance(d, dict) or "case" not in d or "check" not in d:
        raise C.SpecError(f"{path}: a case needs 'case' and 'check'")
    return d


def damaged_layout(case: dict, cell: C.Cell, work: Path) -> Path:
    if not cell.gds.is_file():
        raise FileNotFoundError(f"{cell.name}: good layout {cell.gds} not built (make cells)")
    out = work / f"{cell.name}.gds"
    op, layer, *nums = case["layout"]
    p = subprocess.run([kit_python(), str(ROOT / "klayout" / "damage.py"), str(cell.gds), cell.name, str(out),
                        op, layer, *[str(n) for n in nums]], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"damage script failed: {(p.stderr or p.stdout).strip()[-300:]}")
    return out


def schematic_netlist(cell: C.Cell, edits: list, out: Path) -> Path:
    """The cell's layout-independent CDL as an ngspice netlist (the kit's MOS models are subcircuits:
    M -> XM) after `edits`: each [device, 'delete'] or [device, pin_index, new_net]."""
    lines = cell.cdl.read_text().splitlines()
    done = set()
    for dev, *op in edits:
        hit = [i for i, l in enumerate(lines) if l.split()[:1] == [dev]]
        if len(hit) != 1:
            raise C.SpecError(f"{cell.name}: schematic edit names device {dev}, found {len(hit)} times in {cell.cdl}")
        i = hit[0]
        if op == ["delete"]:
            lines[i] = f"* {dev} deleted by the damaged copy"
        else:
            k, net = op
            t = lines[i].split()
            t[1 + int(k)] = net
            lines[i] = " ".join(t)
        done.add(dev)
    text = "\n".join("X" + l if l[:1] in "Mm" else l for l in lines) + "\n"
    out.write_text(text)
    return out


def many_case(case: dict, cell: C.Cell, work: Path, chk: str) -> tuple[bool, str]:
    """drc / abut as make test runs them (gtl/check.py many_drc: every cell in one layout, one kit
    DRC run): the damaged cell beside a good one; the damage must be found (with the case's rule,
    if it names one) AND given to the damaged cell, not to its good neighbour."""
    from types import SimpleNamespace
    from .check import many_drc
    gds = damaged_layout(case, cell, work)
    other = next(c for n, c in C.all_cells().items() if n != cell.name)
    if not other.gds.is_file():
        raise FileNotFoundError(f"{other.name}: good layout {other.gds} not built (make cells)")
    per, _ = many_drc([SimpleNamespace(name=cell.name, gds=gds), other], "--bare" if chk == "drc" else "--many",
                      work / chk)
    rules = sorted(per[cell.name])
    caught = bool(rules) and (not case.get("expect") or case["expect"] in rules) and not per[other.name]
    return caught, (f"{chk}: {sum(v[0] for v in per[cell.name].values())} errors {rules} at the damaged cell; "
                    f"good neighbour {other.name} {sorted(per[other.name])}")


def run_case(case: dict) -> tuple[bool, str]:
    cell = C.get(case["cell"])
    work = BUILD / "damage" / case["case"]
    work.mkdir(parents=True, exist_ok=True)
    chk = case["check"]
    if chk in ("drc", "abut"):
        return many_case(case, cell, work, chk)
    if chk == "lvs":
        from .lvs import run_lvs
        from .lvs import extracted
        gds = damaged_layout(case, cell, work) if "layout" in case else cell.gds
        cdl = CASES / case["schematic"] if "schematic" in case else cell.cdl
        # a schematic-only damage is compared with the layout netlist the cell's own LVS run
        # extracted (the kit's --layout_netlist flow); a damaged layout is extracted afresh
        net = None if "layout" in case else extracted(cell.build / "lvs", cell.gds)
        if net is not None and not net.is_file():
            raise FileNotFoundError(f"{cell.name}: the good LVS run's extracted netlist {net} missing (make lvs)")
        r = run_lvs(gds, cdl, cell.name, work / "lvs", layout_netlist=net)
        return (not r["ok"]), "lvs: " + ("match (NOT caught)" if r["ok"] else "; ".join(r["reasons"])[:200])
    if chk == "sim":
        from .logicsim import check
        net = cell.build / f"{cell.name}.pex.spice"
        verilog = CASES / case["verilog"] if "verilog" in case else None
        if "schematic_edits" in case:
            net = schematic_netlist(cell, case["schematic_edits"], work / f"{cell.name}.sch.spice")
        if "layout" in case:
            from .pex import extract
            gds = damaged_layout(case, cell, work)
            net = extract(gds, cell.name, cell.cdl, work / f"{cell.name}.pex.spice")
        res = [check(cell, corner, net, verilog) for corner in corner_set("ci")]   # corners.yaml: tt27 ss125
        bad = [r for r in res if not r["ok"]]
        return bool(bad), "sim: " + ("; ".join(b["mismatches"][0] if b["mismatches"] else "no samples" for b in bad)
                                     if bad else "model == extracted (NOT caught)")
    if chk == "xor":
        import json as _j
        from .check import KIT_GDS
        from .env import kit_path
        out = work / "kitprobe.gds"
        p = subprocess.run([kit_python(), "-c", _XOR_PROBE, str(kit_path(KIT_GDS)), case["kit_cell"],
                            case.get("orient", "r0"), str(out)], capture_output=True, text=True)
        if p.returncode:
            raise RuntimeError(p.stderr.strip()[-300:])
        q = subprocess.run([kit_python(), str(ROOT / "klayout" / "xor_kit.py"), str(kit_path(KIT_GDS)),
                            f"{out}:kitprobe"], capture_output=True, text=True)
        r = _j.loads(q.stdout.strip().splitlines()[-1])
        return bool(r["equal_to"]), f"xor: equal to {r['equal_to'][:2]}"
    if chk in HANDLERS:
        return HANDLERS[chk](case, cell, work)
    raise C.SpecError(f"case {case['case']}: unknown check '{chk}'")


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    paths = sorted(CASES.glob("*.yaml"))
    if argv:
        paths = [p for p in paths if p.stem in argv or load_case(p)["case"] in argv]
    failed = 0
    for i, p in enumerate(paths, 1):
        case = load_case(p)
        if case["check"] not in ("drc", "lvs", "sim", "abut", "xor") and case["check"] not in HANDLERS:
            continue   # handled by another area's runner
        t0 = time.time()
        try:
            caught, detail = run_case(case)
        except Exception as e:  # noqa: BLE001
            caught, detail = False, f"case could not run: {type(e).__name__}: {e}"
        record("damage", case["case"], caught, f"{case['cell']}: {'caught by ' if caught else 'NOT caught: '}{detail}",
               p, time.time() - t0)
        failed += not caught
    return exit_code(not failed)


if __name__ == "__main__":
    sys.exit(main())
