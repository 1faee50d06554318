"""Checks on our Liberty files.

    python -m gtl.liberty_check struct FILE [--corner tt25] structural check (exit 1 on a problem)
    python -m gtl.liberty_check sta FILE [FILE ...]          OpenSTA reads it, links every cell

OpenSTA (`sta`) is a weak Liberty checker (notes/probe_pnr.md §2): many defects are only
warnings with exit code 0, and one segfaults.  So the sta check fails on any line with
'Warning' or 'Error', a non-zero exit or a signal, and it links a netlist that instantiates
every cell (a missing cell is a silent black box otherwise).  The structural check covers what sta
accepts silently: required library attributes and units, operating conditions equal to the corner
(its vdd and temp in corners.yaml), every table's shape against its indices, finite numbers,
positive delays and transitions that do not fall with load, pins and directions equal to cells.yaml (clock pins marked), functions over
known names only, an ff/latch group exactly when a function uses IQ/IQN, related pins that exist,
known timing types, areas equal to cells.yaml, and the same pins as the cell's LEF and CDL.
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import charspec as S
from .liberty_read import LibertyError, parse_file

REQ_LIB = {
    "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA",
    "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm",
    "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
    "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library": "1",
}
TIMING_TYPES = {"combinational", "rising_edge", "falling_edge", "clear", "preset", "setup_rising", "setup_falling",
                "hold_rising", "hold_falling", "recovery_rising", "recovery_falling", "removal_rising",
                "removal_falling", "min_pulse_width"}
SENSES = {"positive_unate", "negative_unate", "non_unate"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _num(v, where, probs):
    try:
        x = float(v)
    except (TypeError, ValueError):
        probs.append(f"{where}: '{v}' is not a number")
        return None
    if not math.isfinite(x):
        probs.append(f"{where}: '{v}' is not finite")
        return None
    return x


def struct(path: Path, corner: str | None = None, cells: dict | None = None, check_views=True) -> list[str]:
    """Problems found in the Liberty file (empty list = clean).  `cells`: name -> gtl.cells.Cell."""
    from . import cells as C
    probs: list[str] = []
    try:
        lib = parse_file(path)
    except (LibertyError, OSError) as e:
        return [str(e)]
    for k, v in REQ_LIB.items():
        if lib.attr(k) != v:
            probs.append(f"library: {k} is '{lib.attr(k)}', expected '{v}'")
    cl = lib.cattr("capacitive_load_unit")
    if not cl or [x.strip() for x in cl] != ["1", "pf"]:
        probs.append(f"library: capacitive_load_unit {cl}, expected (1,pf)")
    oc_name = lib.attr("default_operating_conditions")
    oc = lib.group("operating_conditions", oc_name) if oc_name else None
    if oc is None:
        probs.append("library: no operating_conditions group named by default_operating_conditions")
    if corner:
        from .corners import corner as named_corner
        cor = named_corner(corner)          # corners.yaml; CornerError names the known ones
        for grp, keys in ((lib, ("nom_voltage", "nom_temperature")), (oc, ("voltage", "temperature"))):
            if grp is None:
                continue
            for k, want in zip(keys, (cor.vdd, cor.temp)):
                got = _num(grp.attr(k), f"library {k}", probs)
                if got is not None and abs(got - want) > 1e-9:
                    probs.append(f"library: {k} = {got}, the corner is {want}")
    templates = {g.name: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}
    cells = cells if cells is not None else C.all_cells()
    seen = set()
    for c in lib.all("cell"):
        name = c.name
        seen.add(name)
        where = f"cell {name}"
        spec = cells.get(name)
        if spec is None:
            probs.append(f"{where}: not described in cells/*/cells.yaml")
            continue
        area = _num(c.attr("area"), f"{where} area", probs)
        if area is not None and abs(area - spec.area) > 1e-4:
            probs.append(f"{where}: area {area} differs from cells.yaml {spec.area}")
        pins = {p.name: p for p in c.all("pin")}
        if set(pins) != set(spec.pins):
            probs.append(f"{where}: pins {sorted(pins)} differ from cells.yaml {sorted(spec.pins)}")
        state = c.all("ff") + c.all("latch")
        uses_state = False
        for pn, p in pins.items():
            pw = f"{where} pin {pn}"
            d = p.attr("direction")
            want = spec.pins.get(pn)
            if d is None:
                probs.append(f"{pw}: no direction")
            elif want is not None and d != ("input" if want == "clock" else want):
                probs.append(f"{pw}: direction {d}, cells.yaml says {want}")
            if want == "clock" and p.attr("clock") != "true":
                probs.append(f"{pw}: a clock pin without 'clock : true'")
            if d == "output":
                f = p.attr("function")
                if not f:
                    probs.append(f"{pw}: output without function")
                else:
                    try:
                        vs = set(S.Expr(f).vars)
                    except S.CharSpecError as e:
                        probs.append(f"{pw}: function '{f}': {e}")
                        vs = set()
                    known = {q for q, dd in spec.pins.items() if dd != "output"} | {"IQ", "IQN"}
                    if vs - known:
                        probs.append(f"{pw}: function '{f}' uses unknown {sorted(vs - known)}")
                    uses_state |= bool(vs & {"IQ", "IQN"})
            else:
                for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    x = _num(p.attr(a), f"{pw} {a}", probs)
                    if x is not None and not (0 < x < 1):
                        probs.append(f"{pw}: {a} {x} pF is implausible")
            for t in p.all("timing"):
                rp = t.attr("related_pin")
                tt = t.attr("timing_type") or "combinational"
                tw = f"{pw} timing (related {rp}, {tt})"
                if rp not in pins:
                    probs.append(f"{tw}: related pin does not exist")
                if tt not in TIMING_TYPES:
                    probs.append(f"{tw}: unknown timing_type")
                if d == "output" and t.attr("timing_sense") not in SENSES:
                    probs.append(f"{tw}: timing_sense '{t.attr('timing_sense')}'")
                tables = {g.kind: g for g in t.groups}
                if d == "output":
                    have = [k for k in DELAY_TABLES if k in tables]
                    if not have:
                        probs.append(f"{tw}: no delay table")
                for kind, g in tables.items():
                    _table(g, f"{tw} {kind}", templates, probs, positive=kind in DELAY_TABLES,
                           load_monotonic=kind in DELAY_TABLES)
            for ip in p.all("internal_power"):
                rp = ip.attr("related_pin")
                if rp is not None and rp not in pins:
                    probs.append(f"{pw} internal_power: related pin {rp} does not exist")
                w = ip.attr("when") or ""
                bad = set(re.findall(r"[A-Za-z_]\w*", w)) - set(pins) - ({"IQ", "IQN"} if state else set())
                if bad:
                    probs.append(f"{pw} internal_power when '{w}' uses unknown {sorted(bad)}")
                for g in ip.groups:
                    _table(g, f"{pw} internal_power {g.kind}", templates, probs)
        if uses_state and not state:
            probs.append(f"{where}: functions use IQ/IQN but there is no ff/latch group")
        if state and not uses_state:
            probs.append(f"{where}: ff/latch group but no function uses its state")
        for st in state:
            for k in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset"):
                v = st.attr(k)
                if v is None:
                    continue
                try:
                    bad = set(S.Expr(v).vars) - set(pins) - {"IQ", "IQN"}
                except S.CharSpecError as e:
                    probs.append(f"{where} {st.kind} {k}: {e}")
                    continue
                if bad:
                    probs.append(f"{where} {st.kind} {k} '{v}' uses unknown {sorted(bad)}")
        for lk in c.all("leakage_power"):
            _num(lk.attr("value"), f"{where} leakage_power", probs)
            w = lk.attr("when") or ""
            bad = set(re.findall(r"[A-Za-z_]\w*", w)) - set(pins) - ({"IQ", "IQN"} if state else set())
            if bad:
                probs.append(f"{where} leakage when '{w}' uses unknown {sorted(bad)}")
        _num(c.attr("cell_leakage_power"), f"{where} cell_leakage_power", probs)
        if check_views:
            probs += _views(spec, set(pins))
    missing = sorted(set(cells) - seen)
    if missing:
        probs.append(f"library lacks cell(s) {missing}")
    return probs


def _views(spec, pins: set) -> list[str]:
    """The Liberty pins against the cell's committed LEF and its layout-independent CDL."""
    from .lef import parse as parse_lef
    out = []
    want = pins | {"VDD", "VSS"}
    if spec.lef.is_file():
        m = parse_lef(spec.lef.read_text()).get(spec.name)
        if m is None or set(m["pins"]) != want:
            out.append(f"cell {spec.name}: LEF pins {sorted(m['pins']) if m else None} differ from Liberty {sorted(want)}")
    else:
        out.append(f"cell {spec.name}: no LEF {spec.lef}")
    if spec.cdl.is_file():
        mm = re.search(rf"^\.SUBCKT\s+{re.escape(spec.name)}\s+([^\n]*)", spec.cdl.read_text(), re.M | re.I)
        ports = set(mm.group(1).split()) if mm else set()
        if ports != want:
            out.append(f"cell {spec.name}: CDL ports {sorted(ports)} differ from Liberty {sorted(want)}")
    return out


def _table(g, where, templates, probs, positive=False, load_monotonic=False):
    t = templates.get(g.name)
    if g.name != "scalar" and t is None:
        probs.append(f"{where}: template '{g.name}' not defined")
    i1 = g.floats("index_1") or (t.floats("index_1") if t else [])
    i2 = g.floats("index_2") or (t.floats("index_2") if t else [])
    try:
        vals = g.table()
    except ValueError as e:
        probs.append(f"{where}: values not numeric ({e})")
        return
    rows, cols = (len(i1), len(i2)) if i2 else (1, len(i1))
    if g.name != "scalar" and (len(vals) != rows or any(len(r) != cols for r in vals)):
        probs.append(f"{where}: values are {len(vals)}x{len(vals[0]) if vals else 0}, indices {rows}x{cols}")
        return
    for r in vals:
        for v in r:
            if not math.isfinite(v):
                probs.append(f"{where}: non-finite value")
                return
            if positive and v <= 0:
                probs.append(f"{where}: non-positive value {v}")
                return
    if load_monotonic and i2:
        for k, r in enumerate(vals):
            for a, b in zip(r, r[1:]):
                if b < a:
                    probs.append(f"{where}: row {k} falls with load ({a} -> {b})")
                    return


STA_NETLIST_PORT = re.compile(r"\W")


def sta(libs: list[Path], cells: dict | None = None) -> tuple[bool, str]:
    """OpenSTA reads each Liberty and links a netlist that uses every cell once."""
    from . import cells as C
    from .env import require_tool
    require_tool("sta")
    cells = cells if cells is not None else C.all_cells()
    v = ["module gtl_all (" + ", ".join(f"{n}_{p}" for n, c in cells.items() for p in c.pins) + ");"]
    for n, c in cells.items():
        for p, d in c.pins.items():
            v.append(f"  {'output' if d == 'output' else 'input'} {n}_{p};")
    for n, c in cells.items():
        v.append(f"  {n} u_{n} (" + ", ".join(f".{p}({n}_{p})" for p in c.pins) + ");")
    v.append("endmodule")
    logs, ok = [], True
    with tempfile.TemporaryDirectory(prefix="gtl_sta_") as td:
        (Path(td) / "all.v").write_text("\n".join(v) + "\n")
        for lib in libs:
            tcl = Path(td) / "read.tcl"
            tcl.write_text(f"read_liberty {Path(lib).resolve()}\nread_verilog {td}/all.v\nlink_design gtl_all\n"
                           "report_checks -unconstrained -digits 3\nexit\n")
            p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                               cwd=td)
            log = p.stdout + p.stderr
            bad = [l for l in log.splitlines() if re.search(r"warning|error|black box", l, re.I)]
            this = p.returncode == 0 and not bad
            if p.returncode < 0:
                bad.append(f"sta killed by signal {-p.returncode}")
            ok &= this
            logs.append(f"== {lib}: rc={p.returncode} {'ok' if this else 'FAIL'}\n" + ("\n".join(bad) if bad else ""))
    return ok, "\n".join(logs)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["struct", "sta"])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--corner", help="a name of corners.yaml's set liberty (tt25, ss125, ffm40)")
    a = ap.parse_args(argv)
    if a.cmd == "sta":
        ok, log = sta([Path(f) for f in a.files])
        print(log)
        return 0 if ok else 1
    bad = 0
    for f in a.files:
        probs = struct(Path(f), a.corner)
        for p in probs:
            print(f"{f}: {p}")
        bad += len(probs)
        if not probs:
            print(f"{f}: clean")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
