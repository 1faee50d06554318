"""Kit LVS: the kit's run_lvs.py (--run_mode=deep) against a layout-independent schematic, plus the port
order of every schematic header that one of our descriptions covers.

    python -m gtl.lvs <gds> <cdl> <topcell> <run_dir>

A pass needs its evidence, every item of:
  * the log's 'Status | PASS' line (run_lvs.py exits 0 even when the netlists differ);
  * the .lvsdb cross-reference (klayout/lvsdb_read.py under $PYTHON_EXE): the top circuit present,
    with at least one device and one pin compared; every circuit pair 'Match'; no unmatched net or
    device; no device pair whose parameters differ (status MatchWithWarning); every pin of the top
    circuit on the net of its own name;
  * the port order: KLayout pairs the top circuit's pins by name, so a schematic whose `.subckt` line
    lists two ports in another order still matches, while a netlister that instantiates the cell
    connects by position.  Each `.subckt` line of the schematic for a cell, block or macro that we
    describe (cells/*/cells.yaml: the pins in their order, then VDD VSS; blocks/blocks.yaml: the pins
    in their order; the macro gtl_tx6: gtl/macro.py ports() from macro/gtl_tx6.yaml and demo/demo.yaml)
    must list exactly those ports in that order.  The Verilog models, the LEF and the Liberty
    follow the same descriptions (tests/test_tooling.py).

Device-size tolerance.  The kit deck sets no compare tolerance for MOS (custom_reader.lvs makes a
bare DeviceClassMOS4Transistor), npn13G2 or rppd (custom_devices.lvs sets one only for inductors,
5 %, and diodes, 1 %), so KLayout's default applies to their primary parameters (MOS W, L; npn13G2
we, le, Nx; rppd w, l): EqualDeviceParameters with default_relative_tolerance = 1e-6 of the mean of
the two values and no absolute part (KLayout src/db/db/dbDeviceClass.cc).  REL_TOL below states it;
the damaged copies of tests/cases/lvs_faults.yaml measure it on every cell and block (just past:
1.2e-6 fails; just inside: 0.8e-6 passes, each side).

Threads: run_lvs.py has no thread option and its deck (sg13g2.lvs and rule_decks/*.lvs) never
calls `threads`, so KLayout's deep-mode shape store runs its default of one thread.  Both facts
are pinned by tests/test_tooling.py (test_kit_lvs_one_thread): a kit update that adds a thread
count, or a KLayout whose default changes, fails it.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

from .env import ROOT, kit_path, kit_python

REL_TOL = 1e-6          # KLayout's default relative compare tolerance (the kit deck sets none: see above)
SUPPLIES = ("VDD", "VSS")


class LvsError(RuntimeError):
    pass


def subckt_headers(text: str) -> dict[str, list[list[str]]]:
    """name (as written) -> the port lists of every `.subckt name ...` line (continuations joined)."""
    out: dict[str, list[list[str]]] = {}
    for m in re.finditer(r"^\.subckt[ \t]+(\S+)([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I):
        ports = [p for p in m.group(2).replace("\n+", " ").split() if "=" not in p]
        out.setdefault(m.group(1), []).append(ports)
    return out


def described_ports() -> dict[str, tuple[list[str], str]]:
    """Every cell, block and macro we describe -> (its port order, the description file)."""
    from . import blocks as BL
    from . import cells as C
    out = {}
    for n, c in C.all_cells().items():
        out[n.upper()] = (list(c.pins) + list(SUPPLIES), str((c.dir / "cells.yaml").relative_to(ROOT)))
    for n, b in BL.all_blocks().items():
        out[n.upper()] = (list(b.pins), str(BL.SPEC.relative_to(ROOT)))
    # the six-tap macro (issue 46): its ports as gtl/macro.py ports() gives them from its description
    from . import macro as M
    m = M.load()
    out[m.name.upper()] = ([p for p, _, _ in M.ports(m)], f"{M.SPEC.relative_to(ROOT)} (gtl/macro.py ports())")
    return out


def port_order_problems(cdl: Path, top: str, described: dict | None = None) -> list[str]:
    """The schematic's `.subckt` lines against the descriptions: [] when each described one lists its
    ports in the described order (and the top cell has a `.subckt` line at all)."""
    described = described_ports() if described is None else described
    heads = subckt_headers(Path(cdl).read_text())
    probs = []
    if not any(n.upper() == top.upper() for n in heads):
        probs.append(f"port order: {Path(cdl).name} has no .subckt {top}")
    for name, lists in sorted(heads.items()):
        d = described.get(name.upper())
        if d is None:
            continue
        want, src = d
        if len(lists) > 1:
            probs.append(f"port order: .subckt {name} defined {len(lists)} times")
        for got in lists:
            if got != want:
                probs.append(f"port order: .subckt {name} {' '.join(got)} differs from {src} ({' '.join(want)})")
    return probs


def xref_problems(xref: dict, top: str) -> list[str]:
    """What the cross-reference shows against a match; [] only with the evidence of one."""
    probs = []
    circuits = xref.get("circuits") or {}
    topk = next((k for k in circuits if k.upper() == top.upper()), None)
    if topk is None:
        probs.append(f"no circuit {top} in the cross-reference")
    else:
        cnt = (xref.get("counts") or {}).get(topk) or {}
        if not sum((c or {}).get("devices", 0) for c in (xref.get("counts") or {}).values()):
            probs.append(f"{top}: no device compared")
        if not cnt.get("pins"):
            probs.append(f"{top}: no pin compared")
    bad = {k: v for k, v in circuits.items() if v != "Match"}
    if bad:
        probs.append("circuit(s) not matched: " + ", ".join(f"{k}={v}" for k, v in bad.items()))
    if xref.get("unmatched_nets"):
        u = xref["unmatched_nets"]
        probs.append(f"{len(u)} unmatched net(s): " + "; ".join(f"{a} / {b}" for a, b in u[:4]))
    if xref.get("unmatched_devices"):
        u = xref["unmatched_devices"]
        probs.append(f"{len(u)} unmatched device(s): " + "; ".join(f"{a} / {b}" for a, b in u[:4]))
    for d in (xref.get("device_mismatch") or [])[:4]:
        par = ", ".join(f"{k} {a:.9g} (layout) vs {b:.9g} (schematic)" for k, (a, b) in sorted(d["params"].items()))
        probs.append(f"device parameters: {d['circuit']} {d['schematic']} ({d['class']}) {d['status']}"
                     + (f": {par}" if par else ""))
    if len(xref.get("device_mismatch") or []) > 4:
        probs.append(f"(+{len(xref['device_mismatch']) - 4} more device mismatches)")
    if xref.get("pin_mismatch"):
        probs.append("pin names: " + "; ".join(xref["pin_mismatch"][:4]))
    return probs


def extracted(run_dir: Path, gds: Path) -> Path:
    """The layout netlist a run of run_lvs() on `gds` extracted (the kit deck writes
    <layout file stem>_extracted.cir into its run folder)."""
    return Path(run_dir) / f"{Path(gds).stem}_extracted.cir"


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, layout_netlist: Path | None = None) -> dict:
    """The kit's LVS of `gds` against `cdl`.  With `layout_netlist` (the netlist an earlier run
    extracted from the same layout: extracted()), the kit's netlist-vs-netlist flow instead
    (run_lvs.py --layout_netlist: the deck's own alignment, netlist options and compare on the
    read netlist, its extraction skipped); the evidence asked of a match is the same."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    inputs = [(cdl, "schematic"), (Path(layout_netlist).resolve(), "extracted layout netlist") if layout_netlist
              else (gds, "layout")]
    for f, what in inputs:
        if not f.is_file():
            raise FileNotFoundError(f"LVS {top}: {what} {f} missing")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lvsdb"):
        old.unlink()
    reasons = port_order_problems(cdl, top)
    script = kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")
    src = f"--layout_netlist={inputs[1][0]}" if layout_netlist else f"--layout={gds}"
    cmd = [kit_python(), str(script), src, f"--netlist={cdl}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    log = run_dir / "lvs.log"
    log.write_text(" ".join(cmd) + "\n" + text)
    status = "PASS" if re.search(r"\|\s*Status\s*\|\s*PASS", text) else "FAIL"
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if status != "PASS":
        m = re.findall(r"ERROR\s*:\s*(.*)", text)
        reasons.append("kit LVS status FAIL" + (f": {m[0].strip()}" if m else ""))
    xref = None
    if dbs:
        q = subprocess.run([kit_python(), str(ROOT / "klayout" / "lvsdb_read.py"), str(dbs[0]), top],
                           capture_output=True, text=True)
        try:
            xref = json.loads(q.stdout.strip().splitlines()[-1]) if q.returncode == 0 else None
        except (IndexError, json.JSONDecodeError):
            xref = None
        if xref is None:
            reasons.append(f"could not read {dbs[0].name}: {(q.stderr or q.stdout).strip()[-200:]}")
        else:
            reasons += xref_problems(xref, top)
    else:
        reasons.append("no .lvsdb written")
    ok = not reasons
    return {"ok": ok, "reasons": reasons, "log": log, "lvsdb": dbs[0] if dbs else None, "xref": xref}


def main(argv=None):
    argv = argv or sys.argv[1:]
    if len(argv) != 4:
        print(__doc__)
        return 2
    r = run_lvs(Path(argv[0]), Path(argv[1]), argv[2], Path(argv[3]))
    if r["ok"]:
        print(f"LVS {argv[2]}: match ({r['lvsdb']})")
        return 0
    print(f"LVS {argv[2]}: MISMATCH - " + " | ".join(r["reasons"]) + f"  (log {r['log']})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
