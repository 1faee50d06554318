"""Planted faults of issue 3 that must fail.  Each is a case file in tests/cases/ (proof_*.yaml);
the damaged copy is made fresh under build/damage/<case>/ by a script, never stored.

Case keys: case, cell, check, and
    check: prbs7      swap: [PIN_A, PIN_B]   swap two inputs in a copy of the cell's Verilog model;
                                             the PRBS7 chain built with the copy must mismatch
    check: lvs_swap   swap: [PIN_A, PIN_B]   the same swap in a copy of the layout-independent CDL;
                                             kit LVS against it must fail (compared with the layout
                                             netlist the cell's own LVS run extracted: the kit's
                                             --layout_netlist flow)
    check: lvs_cut                           remove the Metal1 polygon of an inner net from a copy of
                                             the built GDS (proofs/cut_inner_m1.py); kit LVS against
                                             the good CDL must fail
A swap exchanges the two pin names on every line of the body (device / primitive / specify
lines), not in the port header, so the copy has the same ports with select and data crossed.
A verdict counts only when the good copy passes the same check (PRBS7 with the good model;
the cell's own LVS record): otherwise the case records a failure saying so.
Every case records check 'damage', subject = case name, ok = caught.

    python -m proofs.faults [CASE ...]
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import yaml

from gtl import cells as C
from gtl.check import RESULTS, record
from gtl.env import BUILD, ROOT, kit_python, klayout_env

CASES = ROOT / "tests" / "cases"
CHECKS = ("prbs7", "lvs_swap", "lvs_cut")


class CaseError(RuntimeError):
    pass


def load(path: Path) -> dict:
    try:
        d = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise CaseError(f"{path.name}: malformed YAML: {e}") from None
    if not isinstance(d, dict) or not {"case", "cell", "check"} <= set(d):
        raise CaseError(f"{path.name}: a case needs 'case', 'cell' and 'check'")
    if d["check"] not in CHECKS:
        raise CaseError(f"{path.name}: check '{d['check']}' is not one of {CHECKS}")
    if d["check"] in ("prbs7", "lvs_swap"):
        sw = d.get("swap")
        if not (isinstance(sw, list) and len(sw) == 2 and all(isinstance(x, str) for x in sw)):
            raise CaseError(f"{path.name}: 'swap' must name two pins")
    return d


def cases() -> list[Path]:
    out = []
    for p in sorted(CASES.glob("*.yaml")):
        try:
            d = yaml.safe_load(p.read_text())
        except yaml.YAMLError:
            d = None
        if isinstance(d, dict) and d.get("check") in CHECKS:
            out.append(p)
    return out


def swap_pins(text: str, a: str, b: str, kind: str) -> tuple[str, int]:
    """Exchange whole-word pin names a and b on the body lines of a Verilog model or a CDL."""
    if kind == "v":
        header = re.compile(r"^\s*(module|input|output|inout|//|`)")
    else:
        header = re.compile(r"^\s*(\.subckt|\.SUBCKT|\*|\.ends|\.ENDS)")
    pat = re.compile(rf"\b({re.escape(a)}|{re.escape(b)})\b")
    out, n = [], 0
    in_header = False
    for line in text.splitlines(keepends=True):
        if kind == "v" and re.match(r"^\s*module\b", line):
            in_header = ";" not in line
            out.append(line)
            continue
        if in_header:                        # multi-line module port list
            in_header = ";" not in line
            out.append(line)
            continue
        if header.match(line) or (kind == "cdl" and line.startswith("+") and out and
                                  out[-1].lower().startswith(".subckt")):
            out.append(line)
            continue
        new, k = pat.subn(lambda m: b if m.group(1) == a else a, line)
        n += k
        out.append(new)
    return "".join(out), n


def baseline(check: str, cell: str) -> tuple[bool, str]:
    f = RESULTS / check / f"{cell}.json"
    if not f.is_file():
        return False, f"no {check} record for the good {cell} ({f})"
    r = json.loads(f.read_text())
    return bool(r["ok"]), f"good {cell} {check}: {'pass' if r['ok'] else 'FAIL'}"


def run_case(case: dict) -> tuple[bool, str, Path | None]:
    cell = C.get(case["cell"])
    work = BUILD / "damage" / case["case"]
    work.mkdir(parents=True, exist_ok=True)
    chk = case["check"]
    if chk == "prbs7":
        from proofs import prbs7
        a, b = case["swap"]
        text, n = swap_pins(cell.verilog.read_text(), a, b, "v")
        if n == 0:
            raise CaseError(f"{cell.name}: pins {a}/{b} not found in the body of {cell.verilog.name}")
        bad_v = work / cell.verilog.name
        bad_v.write_text(text)
        good = prbs7.run(list(range(1, 128)), workdir=work / "good")
        if any(good["seeds"].values()):
            return False, "the good chain already mismatches: verdict meaningless", good["log"]
        r = prbs7.run(list(range(1, 128)), {cell.name: bad_v}, workdir=work)
        bad = {s: m for s, m in r["seeds"].items() if m}
        if bad:
            s0 = next(iter(bad))
            return True, (f"caught by prbs7: {len(bad)}/127 seeds mismatch ({n} pin uses swapped; seed {s0:#04x}: "
                          f"{bad[s0][0]})"), r["log"]
        return False, f"NOT caught: the chain with {a}<->{b} swapped in {bad_v.name} still matches", r["log"]
    from gtl.lvs import run_lvs
    ok_base, why = baseline("lvs", cell.name)
    if not cell.gds.is_file():
        raise CaseError(f"{cell.name}: built layout {cell.gds} missing (make cells)")
    if chk == "lvs_swap":
        a, b = case["swap"]
        text, n = swap_pins(cell.cdl.read_text(), a, b, "cdl")
        if n == 0:
            raise CaseError(f"{cell.name}: pins {a}/{b} not found in the body of {cell.cdl.name}")
        cdl = work / cell.cdl.name
        cdl.write_text(text)
        gds, what = cell.gds, f"{a}<->{b} swapped on {n} device terminals of the CDL"
        # a schematic-only damage: compared with the layout netlist the cell's own LVS run extracted
        from gtl.lvs import extracted
        net = extracted(cell.build / "lvs", cell.gds)
        if not net.is_file():
            raise CaseError(f"{cell.name}: the good LVS run's extracted netlist {net} missing (make lvs)")
    else:
        net = None                       # the layout is damaged: a full LVS run
        gds = work / f"{cell.name}.gds"
        with tempfile.TemporaryDirectory(prefix="gtl_cut_") as td:     # private TMPDIR for klayout
            p = subprocess.run([kit_python(), str(ROOT / "proofs" / "cut_inner_m1.py"), str(cell.gds), cell.name,
                                str(gds)], capture_output=True, text=True, env=klayout_env(td))
        if p.returncode:
            raise CaseError(f"cut script failed: {(p.stderr or p.stdout).strip()[-300:]}")
        info = json.loads(p.stdout.strip().splitlines()[-1])
        cdl, what = cell.cdl, (f"Metal1 polygon {info['removed_box_um']} um removed ({info['contacts']} contacts, "
                               f"{info['device_shapes_joined']} device shapes of an unlabelled net; {info['inner_nets']} inner nets)")
    r = run_lvs(gds, cdl, cell.name, work / "lvs", layout_netlist=net)
    if not ok_base:
        return False, f"{what}; verdict meaningless: {why}", r["log"]
    if r["ok"]:
        return False, f"NOT caught: kit LVS matches with {what}", r["log"]
    return True, f"caught by kit LVS ({'; '.join(r['reasons'])[:160]}): {what}", r["log"]


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    paths = cases()
    if argv:
        paths = [p for p in paths if p.stem in argv or load(p)["case"] in argv]
        if not paths:
            print(f"faults: error: no case named {argv} in {CASES}", file=sys.stderr)
            return 2
    failed = 0
    for i, p in enumerate(paths, 1):
        t0 = time.time()
        try:
            case = load(p)
            print(f"[faults] {i}/{len(paths)} {case['case']} ({case['check']} on {case['cell']})", flush=True)
            caught, detail, rep = run_case(case)
        except Exception as e:  # noqa: BLE001 - recorded as a failed case naming the step
            caught, detail, rep, case = False, f"case could not run: {type(e).__name__}: {e}", p, \
                {"case": p.stem, "cell": "?"}
        record("damage", case["case"], caught, f"{case['cell']}: {detail}", rep or p, time.time() - t0)
        failed += not caught
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
