"""Damaged copies of the tap blocks: each case in tests/cases/block_*.yaml damages a good block and
names the check that must catch it.  The damaged copy is built fresh into build/damage/<case>/ by
klayout/block_damage.py (hierarchy kept) and never stored.

    python -m gtl.blockdamage [CASE ...]     run the cases (all by default); records check 'damage'
Case keys:
    case, block, why, check, and
    ops: [[op, ...], ...]       layout damage (ops of klayout/block_damage.py), and/or
    schematic: FILE.cdl         a damaged schematic in tests/cases/ (LVS)
    lef: [pin, dx, dy]          move the committed LEF's first rect of that pin (the LEF check)
    tap: BLOCK                  check ext_load: run BLOCK's (a tap's) extracted checks with the
                                damaged block's extracted netlist as its collector loads
    expect: RULE                (deck, drc, abut) a rule that must be among those reported;
                                (ext, ext_load) a text the failure must contain (e.g. 'check swing')
checks: blk_deck blk_drc blk_lvs blk_abut blk_ext blk_ext_load blk_lef (named apart from the row-cell
cases of gtl/damage.py, which skips them)
A case counts as caught only when the check reports the damage (and the good block passes it).
"""
from __future__ import annotations

import json
import subprocess
import sys
import time
from pathlib import Path

import yaml

from .env import BUILD, ROOT, kit_python

CASES = ROOT / "tests" / "cases"
CHECKS = ("blk_deck", "blk_drc", "blk_lvs", "blk_abut", "blk_ext", "blk_ext_load", "blk_lef")


def cases() -> list[Path]:
    return sorted(CASES.glob("block_*.yaml"))


def load_case(path: Path) -> dict:
    d = yaml.safe_load(path.read_text())
    if not isinstance(d, dict) or not {"case", "block", "check"} <= set(d):
        raise ValueError(f"{path}: a block case needs 'case', 'block' and 'check'")
    if d["check"] not in CHECKS:
        raise ValueError(f"{path}: unknown check '{d['check']}' (known: {CHECKS})")
    return d


def damaged_gds(case: dict, b, work: Path) -> Path:
    if not b.gds.is_file():
        raise FileNotFoundError(f"{b.name}: good layout {b.gds} not built (make blocks)")
    if not case.get("ops"):
        return b.gds
    out = work / f"{b.name}.gds"
    p = subprocess.run([kit_python(), str(ROOT / "klayout" / "block_damage.py"), str(b.gds), b.name, str(out),
                        json.dumps(case["ops"])], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"damage script failed: {(p.stderr or p.stdout).strip()[-300:]}")
    return out


def run_case(case: dict) -> tuple[bool, str]:
    from . import blocks as BL
    b = BL.get(case["block"])
    work = BUILD / "damage" / case["case"]
    work.mkdir(parents=True, exist_ok=True)
    chk = case["check"][4:]          # blk_<check>: names apart from gtl/damage.py's row-cell checks
    gds = damaged_gds(case, b, work)
    if chk == "deck":
        r = BL.run_deck(b, gds, work / "deck")
        rules = sorted(r["rules"])
        caught = r["errors"] > 0 and (not case.get("expect") or case["expect"] in rules)
        return caught, f"project deck: {r['errors']} errors {rules}"
    if chk in ("drc", "abut"):
        # the same path as `make test`: the damaged block beside a good one in one layout, one kit DRC
        # run; the damage must be found AND given to the damaged block, not to its good neighbour
        other = next(n for n in BL.all_blocks() if n != b.name)
        per, _ = BL.many_drc([(b.name, gds), (other, BL.get(other).gds)], "--bare" if chk == "drc" else "--many",
                             work / chk)
        rules = sorted(per[b.name])
        caught = bool(rules) and (not case.get("expect") or case["expect"] in rules) and not per[other]
        return caught, f"kit {chk}: {b.name} {rules}, good neighbour {other} {sorted(per[other])}"
    if chk == "lvs":
        from .lvs import extracted, run_lvs
        cdl = BL.lvs_netlist(b, CASES / case["schematic"] if "schematic" in case else None, work / "lvs.cdl")
        # a schematic-only damage is compared with the layout netlist the block's own LVS run
        # extracted (the kit's --layout_netlist flow); a damaged layout is extracted afresh
        net = extracted(b.build / "lvs", b.gds) if gds == b.gds else None
        if net is not None and not net.is_file():
            raise FileNotFoundError(f"{b.name}: the good LVS run's extracted netlist {net} missing (make blocks)")
        r = run_lvs(gds, cdl, b.name, work / "lvs", layout_netlist=net)
        return (not r["ok"]), "kit lvs: " + ("match (NOT caught)" if r["ok"] else "; ".join(r["reasons"])[:240])
    if chk in ("ext", "ext_load"):
        from .blockbench import check_block, check_tap
        from .blockpex import extract
        net, _ = extract(b, out=work / f"{b.name}.pex.spice", gds=gds)
        if chk == "ext":
            r = check_block(b, pex_path=net)
        else:
            tap = BL.get(case["tap"])
            r = check_tap(tap, load_pex=net)
        caught = (not r["ok"]) and (not case.get("expect") or case["expect"] in r["summary"])
        return caught, "extracted check: " + r["summary"][:300]
    if chk == "lef":
        from .blocklef import check_lef
        pin, dx, dy = case["lef"]
        text = b.lef.read_text().splitlines()
        inpin, done = False, False
        for i, ln in enumerate(text):
            t = ln.split()
            if t[:2] == ["PIN", pin]:
                inpin = True
            elif inpin and t and t[0] == "RECT" and not done:
                x1, y1, x2, y2 = map(float, t[1:5])
                text[i] = ln[:ln.index("RECT")] + f"RECT {x1+dx:.3f} {y1+dy:.3f} {x2+dx:.3f} {y2+dy:.3f} ;"
                done = True
        if not done:
            raise ValueError(f"{case['case']}: pin {pin} has no RECT in {b.lef.name}")
        bad = work / b.lef.name
        bad.write_text("\n".join(text) + "\n")
        r = check_lef(b, lef_path=bad)
        return (not r["ok"]), "lef check: " + r["summary"][:240]
    raise ValueError(f"case {case['case']}: unknown check {chk}")


def run(path: Path) -> dict:
    from .check import record
    case = load_case(path)
    t0 = time.time()
    try:
        caught, detail = run_case(case)
    except Exception as e:  # noqa: BLE001 - a case that cannot run is not a catch
        caught, detail = False, f"case could not run: {type(e).__name__}: {e}"
    return record("damage", case["case"], caught,
                  f"{case['block']}: {'caught by ' if caught else 'NOT caught: '}{detail}", path, time.time() - t0)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    paths = [p for p in cases() if not argv or p.stem in argv]
    bad = [r for r in (run(p) for p in paths) if not r["ok"]]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
