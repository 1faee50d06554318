"""Run one check on one cell and record its verdict in build/results/<check>/<cell>.json.

    python -m gtl.check <check> <cell> [corner]
checks: gds drc lvs pex sim abut xor
The verdict file is written atomically; the exit code is 0 when the check ran (pass or fail are
in the record, gathered by `python -m gtl.checktable`), 2 on bad input (unknown cell, missing
tool).  With --strict the exit code is 1 when the check fails (make drc CELL=...).
"""
from __future__ import annotations

import json
import os
import sys
import time
import traceback
from pathlib import Path

from . import cells as C
from .env import BUILD, EnvError, kit_path, kit_python

RESULTS = BUILD / "results"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
ABUT_KIT = "sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_xor2_1"


def record(check: str, cell: str, ok: bool, summary: str, report=None, seconds=0.0, **extra) -> dict:
    d = dict(check=check, cell=cell, ok=bool(ok), summary=summary,
             report=str(report) if report else None, seconds=round(seconds, 1), **extra)
    path = RESULTS / check / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(d, indent=1, default=str))
    tmp.replace(path)
    tag = "PASS" if ok else "FAIL"
    print(f"[{check:5s}] {cell:18s} {tag}  {summary}" + (f"  (report {report})" if report and not ok else ""),
          flush=True)
    return d


def do_gds(cell: C.Cell):
    from .build import build
    p = build(cell)
    return True, f"{cell.width:.2f} x 3.78 um", p, {}


def do_drc(cell: C.Cell):
    from .drc import run_drc
    r = run_drc(cell.gds, cell.name, cell.build / "drc")
    if r["errors"] == 0:
        return True, "0 errors (kit run_drc.py --no_density)", r["report"], {"errors": 0}
    rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
    return False, f"{r['errors']} errors: {rules}", r["report"], {"errors": r["errors"], "rules": dict(r["rules"])}


def do_lvs(cell: C.Cell):
    from .lvs import run_lvs
    r = run_lvs(cell.gds, cell.cdl, cell.name, cell.build / "lvs")
    if r["ok"]:
        return True, f"match vs {cell.cdl.name}", r["lvsdb"], {}
    return False, "; ".join(r["reasons"]), r["log"], {}


def do_pex(cell: C.Cell):
    from .pex import extract
    import re
    out = extract(cell.gds, cell.name, cell.cdl, cell.build / f"{cell.name}.pex.spice")
    t = out.read_text()
    nr, nc = len(re.findall(r"^R\d", t, re.M)), len(re.findall(r"^C\d", t, re.M))
    return True, f"Magic RC: {nr} R, {nc} C", out, {"R": nr, "C": nc}


def do_sim(cell: C.Cell, corner: str):
    from .logicsim import check
    net = cell.build / f"{cell.name}.pex.spice"
    if not net.is_file():
        raise EnvError(f"{cell.name}: extracted netlist {net} missing (run the pex step first)")
    r = check(cell, corner, net)
    if r["ok"]:
        return True, (f"{corner}: model == extracted, {r['vectors']} vectors, high >= {r['vmin_high']:.3f} V, "
                      f"low <= {r['vmax_low']:.3f} V"), net, r
    return False, f"{corner}: " + "; ".join(r["mismatches"][:3]), net, r


def do_abut(cell: C.Cell):
    import subprocess
    from .drc import run_drc
    out = cell.build / f"abut_{cell.name}.gds"
    p = subprocess.run([kit_python(), str(Path(__file__).parent.parent / "klayout" / "abut.py"), str(cell.gds),
                        cell.name, str(kit_path(KIT_GDS)), str(out), ABUT_KIT], capture_output=True, text=True)
    if p.returncode:
        return False, f"abutment layout not built: {p.stderr.strip()[-300:]}", None, {}
    r = run_drc(out, f"abut_{cell.name}", cell.build / "abut_drc")
    if r["errors"] == 0:
        return True, f"0 errors: self, flipped, mirrored rows, with {ABUT_KIT}", r["report"], {}
    rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
    return False, f"{r['errors']} errors: {rules}", r["report"], {}


def do_xor(cell: C.Cell):
    import subprocess
    p = subprocess.run([kit_python(), str(Path(__file__).parent.parent / "klayout" / "xor_kit.py"),
                        str(kit_path(KIT_GDS)), f"{cell.gds}:{cell.name}"], capture_output=True, text=True)
    if p.returncode:
        return False, f"XOR did not run: {p.stderr.strip()[-300:]}", None, {}
    r = json.loads(p.stdout.strip().splitlines()[-1])
    if r["equal_to"]:
        return False, f"equal to kit cell(s) {r['equal_to'][:3]} in Activ/GatPoly/Metal1", None, r
    return True, (f"differs from all {r['kit_cells']} kit cells x 8 orientations; nearest {r['nearest']} "
                  f"(XOR {r['nearest_diff_um2']} um2)"), None, r


CHECKS = {"gds": do_gds, "drc": do_drc, "lvs": do_lvs, "pex": do_pex, "sim": do_sim, "abut": do_abut, "xor": do_xor}


def main(argv=None):
    argv = list(argv if argv is not None else sys.argv[1:])
    strict = "--strict" in argv
    argv = [a for a in argv if a != "--strict"]
    if len(argv) < 2 or argv[0] not in CHECKS:
        print(__doc__, file=sys.stderr)
        return 2
    check, name = argv[0], argv[1]
    try:
        cell = C.get(name)
    except C.SpecError as e:
        print(f"check {check}: error: {e}", file=sys.stderr)
        return 2
    key = check if check != "sim" else f"sim_{argv[2]}"
    t0 = time.time()
    try:
        if check == "sim":
            ok, summary, report, extra = do_sim(cell, argv[2])
        else:
            ok, summary, report, extra = CHECKS[check](cell)
    except EnvError as e:
        print(f"check {check} {name}: error: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # noqa: BLE001 - recorded as a failed check naming cell and step
        ok, summary, report, extra = False, f"{type(e).__name__}: {e}".splitlines()[0][:400], None, {}
        traceback.print_exc()
    record(key, name, ok, summary, report, time.time() - t0, **{"detail": extra})
    if check == "gds" and not ok:
        return 1          # nothing downstream can run without the layout
    return 1 if (strict and not ok) else 0


if __name__ == "__main__":
    sys.exit(main())
