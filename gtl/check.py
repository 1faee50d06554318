"""Run one check on one cell and record its verdict in build/results/<check>/<cell>.json.

    python -m gtl.check <check> <cell> [corner]
    python -m gtl.check drc-all | abut-all     every cell's drc / abut from ONE kit DRC run (make test)
checks: gds drc lvs pex sim abut xor; sim takes a corner name from corners.yaml (the CI set is
tt27 ss125) and records as sim_<corner> (sim_tt27, sim_ss125).
The verdict file is written atomically.  Exit codes, the same for every check of the project:
  0  the check ran and passed (recorded);
  3  the check ran and recorded a failure (EXIT_RECORDED): the Make recipes accept this code
     (`$(OK_IF_RECORDED)`), so make goes on and `python -m gtl.checktable` fails the run;
  2  bad input (unknown cell, missing tool, a kit that is not ihp-sg13g2): nothing recorded;
  anything else (1: an uncaught Python exception) is a crash, and make stops there.
"""
from __future__ import annotations

import json
import os
import sys
import time
import traceback
from pathlib import Path

from . import cells as C
from . import corners as K
from .env import BUILD, ROOT, EnvError, kit_path, kit_python, pdk_root

RESULTS = BUILD / "results"
EXIT_RECORDED = 3          # "ran, and recorded a failure": the only non-zero code a recipe accepts


KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
ABUT_KIT = "sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_xor2_1"


def exit_code(ok: bool) -> int:
    """The exit code of a check that recorded its verdict(s): 0 when all passed, else EXIT_RECORDED."""
    return 0 if ok else EXIT_RECORDED


def repo_relative(text: str) -> str:
    """Name files relative to the repository (build/... for the build folder): a record or report
    must not quote the paths of the machine that made it."""
    for base, rep in ((str(BUILD), "build/"), (str(ROOT), "")):
        text = text.replace(base + "/", rep)
    return text


def record(check: str, cell: str, ok: bool, summary: str, report=None, seconds=0.0, **extra) -> dict:
    summary = repo_relative(str(summary))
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
    from .pex import device_count, extract
    import re
    out = extract(cell.gds, cell.name, cell.cdl, cell.build / f"{cell.name}.pex.spice")
    t = out.read_text()
    nr, nc = len(re.findall(r"^R\d", t, re.M)), len(re.findall(r"^C\d", t, re.M))
    got, want = device_count(out, cell.name), device_count(cell.cdl, cell.name)
    extra = {"R": nr, "C": nc, "devices": got, "schematic": want}
    if not want:
        return False, f"the schematic {cell.cdl.name} has no device: nothing to compare", out, extra
    if got != want:
        return False, f"extracted devices {got} differ from the schematic's {want} (fingers)", out, extra
    if nr + nc == 0:
        return False, "no parasitic R or C extracted", out, extra
    return True, (f"Magic RC: {nr} R, {nc} C; {sum(got.values())} device fingers = schematic "
                  f"({', '.join(f'{k} x{v}' for k, v in sorted(got.items()))})"), out, extra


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


def many_drc(cells: list, mode: str, work: Path) -> tuple[dict, Path]:
    """Every cell in ONE layout and one kit DRC run -- mode --bare: the cells alone; --many: each
    cell's abutment array (klayout/abut.py; stacked 25 um apart, beyond the deck's farthest reach).
    Returns ({cell: {rule: [count, first place]}}, report); a violation goes to the cell whose y
    range holds it, one outside every range to every cell."""
    import json as _json
    import subprocess
    from .drc import read_lyrdb, run_drc
    work.mkdir(parents=True, exist_ok=True)
    top = "abut_cells" if mode == "--many" else "cells_alone"
    out = work / f"{top}.gds"
    spec = ",".join(f"{c.gds}:{c.name}" for c in cells)
    args = [spec, str(kit_path(KIT_GDS)), str(out), ABUT_KIT] if mode == "--many" else [spec, str(out)]
    p = subprocess.run([kit_python(), str(Path(__file__).parent.parent / "klayout" / "abut.py"), mode, *args],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"test layout not built: {(p.stderr or p.stdout).strip()[-300:]}")
    ranges = _json.loads(p.stdout.strip().splitlines()[-1])["ranges"]
    r = run_drc(out, top, work / "drc")
    return attribute(read_lyrdb(r["report"]), ranges, [c.name for c in cells]), r["report"]


def attribute(markers: list, ranges: dict, names: list) -> dict:
    """{cell: {rule: [count, first place]}} from DRC markers [(rule, geometry text)]: each goes to
    the cell whose y range (+-1 um) holds its first point; one outside every range to every cell."""
    import re
    per = {n: {} for n in names}
    for rule, g in markers:
        m = re.search(r"\(([-0-9.]+),([-0-9.]+)", g)
        yv = float(m.group(2)) if m else None
        owner = next((n for n, (y0, y1) in ranges.items() if yv is not None and y0 - 1 <= yv <= y1 + 1), None)
        for n in ([owner] if owner else list(per)):
            got = per[n].setdefault(rule, [0, g])
            got[0] += 1
    return per


def many_main(check: str) -> int:
    """drc-all / abut-all: the check of every cell from one DRC run (records drc/<cell>, abut/<cell>)."""
    mode = {"drc": "--bare", "abut": "--many"}[check]
    t0 = time.time()
    cells = list(C.all_cells().values())
    for c in cells:
        if not c.gds.is_file():
            print(f"check {check}-all: error: {c.name}: layout {c.gds} missing (make cells)", file=sys.stderr)
            return 2
    try:
        per, rep = many_drc(cells, mode, BUILD / "cells" / f"_{check}_all")
    except RuntimeError as e:
        for c in cells:
            record(check, c.name, False, str(e)[:300], None, (time.time() - t0) / len(cells))
        return EXIT_RECORDED
    dt = (time.time() - t0) / len(cells)
    ok_text = (f"0 errors: self, flipped, mirrored rows, with {ABUT_KIT} (kit run_drc.py --no_density, every cell's "
               f"array in one run)" if check == "abut" else
               f"0 errors (kit run_drc.py --no_density; all {len(cells)} cells in one run, 25 um apart)")
    for c in cells:
        rules = per[c.name]
        if rules:
            errs = sum(v[0] for v in rules.values())
            record(check, c.name, False, f"{errs} errors: " + ", ".join(f"{k} x{v[0]} at {v[1]}" for k, v in sorted(rules.items())),
                   rep, dt, detail={"errors": errs, "rules": {k: v[0] for k, v in rules.items()}})
        else:
            record(check, c.name, True, ok_text, rep, dt, detail={"errors": 0})
    return exit_code(not any(per.values()))


def main(argv=None):
    argv = list(argv if argv is not None else sys.argv[1:])
    if argv in (["drc-all"], ["abut-all"]):
        try:
            pdk_root()
        except EnvError as e:
            print(f"check {argv[0]}: error: {e}", file=sys.stderr)
            return 2
        return many_main(argv[0][:-4])
    if len(argv) < 2 or argv[0] not in CHECKS:
        print(__doc__, file=sys.stderr)
        return 2
    check, name = argv[0], argv[1]
    try:
        cell = C.get(name)
    except C.SpecError as e:
        print(f"check {check}: error: {e}", file=sys.stderr)
        return 2
    if check == "sim":
        try:
            if len(argv) < 3:
                raise K.CornerError(f"sim needs a corner name ({', '.join(K.corner_set('ci'))} are the CI set)")
            K.corner(argv[2])
        except K.CornerError as e:
            print(f"check sim {name}: error: {e}", file=sys.stderr)
            return 2
    try:
        pdk_root()                 # the kit first: a kit that is not ihp-sg13g2 records nothing
    except EnvError as e:
        print(f"check {check} {name}: error: {e}", file=sys.stderr)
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
    # a failed gds recipe does not accept EXIT_RECORDED: nothing downstream runs without the layout
    return exit_code(ok)


if __name__ == "__main__":
    sys.exit(main())
