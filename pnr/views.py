"""Which views the block uses, and the build/pnr/src/ inputs of the flow.

    python -m pnr.views [--standin auto|all|none]

For every role of pnr/block.yaml the cell is ours when it has landed: described in
cells/*/cells.yaml, with its layout-independent CDL, Verilog model and a GDS built from source by
`make cells` (build/cells/<cell>/<cell>.gds).  A role whose cell has not landed is filled by the
kit stand-in (development only; the pnr_cover check fails while any stand-in is used).

Views of our cells:
  LEF      cells/<family>/<cell>.lef (issue 4, committed); else an INTERIM abstract generated from
           the GDS into build/pnr/interim/ (pnr/interim_lef.py)
  Liberty  lib/gtl_stdcell_<liberty>.lib of corners.yaml's set liberty (tt25, ss125, ffm40 =
           ORFS typ, slow, fast) holding the cell (issue 4); else an INTERIM
           estimate written into build/pnr/interim/ from the cell's function / `liberty:` spec in
           cells.yaml (ff / latch groups, R*C delays, constant setup/hold: NOT characterised)
Interim views are never committed; pnr_cover fails while any is used.

Writes build/pnr/src/: txrow.v, txrow.sdc, views.mk (included by pnr/config.mk), views.json.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import yaml

from gtl import cells as C
from gtl import corners as K
from gtl.env import BUILD, ROOT, EnvError, kit_path, kit_python

from . import block as B

PNR = BUILD / "pnr"
SRC = PNR / "src"
INTERIM = PNR / "interim"
# The Liberty corners: corners.yaml's set liberty, keyed by the ORFS platform's corner name.
_LIB_CORNERS = [K.corner(n) for n in K.corner_set("liberty")]
CORNERS = {c.orfs: c.name for c in _LIB_CORNERS}             # typ: tt25, slow: ss125, fast: ffm40
KIT_LIB = {c.orfs: c.kit_liberty for c in _LIB_CORNERS}      # typ: sg13g2_stdcell_typ_1p20V_25C.lib ...
OUR_LIB = {c.orfs: c.liberty for c in _LIB_CORNERS}          # typ: typ_1p20V_25C (lib/gtl_stdcell_<..>.lib)
KIT_SC = "libs.ref/sg13g2_stdcell"


def kit_lib(corner: str) -> Path:
    return kit_path(f"{KIT_SC}/lib/{KIT_LIB[corner]}")


def kit_cdl() -> Path:
    return kit_path(f"{KIT_SC}/cdl/sg13g2_stdcell.cdl")


def kit_verilog() -> list[Path]:
    return [kit_path(f"{KIT_SC}/verilog/sg13g2_stdcell.v"), kit_path(f"{KIT_SC}/verilog/sg13g2_udp.v")]


def registry() -> tuple[dict[str, C.Cell], list[str]]:
    """Every cell whose family file loads; a family still being written is skipped with a note."""
    cells, notes = {}, []
    for y in sorted(C.CELLS_DIR.glob("*/cells.yaml")):
        try:
            for c in C._load_family(y):          # noqa: SLF001 - per family, so one half-written
                cells[c.name] = c                 # family does not hide the others
        except C.SpecError as e:
            notes.append(f"family {y.parent.name} skipped: {e}")
    return cells, notes


def liberty_files() -> dict[str, list[Path]]:
    out = {}
    for corner, suffix in OUR_LIB.items():    # ORFS name -> lib/gtl_stdcell_<corners.yaml liberty>.lib
        p = ROOT / "lib" / f"gtl_stdcell_{suffix}.lib"
        out[corner] = [p] if p.is_file() else []
    return out


def lib_cells(path: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", path.read_text(), re.M))


# ---------------------------------------------------------------------------------------------
# interim Liberty: combinational cells only, an estimate (R_eff * C + intrinsic), NOT characterised
INTERIM_DERATE = {"typ": 1.0, "slow": 1.5, "fast": 0.7}     # estimate scale per ORFS corner
INTERIM_CORNER = {c.orfs: (c.vdd, int(c.temp) if c.temp.is_integer() else c.temp, INTERIM_DERATE[c.orfs])
                  for c in _LIB_CORNERS}                    # (vdd, temp, scale) from corners.yaml
SEQ_EST = (0.30, 4.0, 0.0035)   # flops/latch-mux: clock-to-output, R_eff, input cap
COMB_EST = {  # cell kind -> (intrinsic ns, R_eff kohm at drive 1, input cap pF at drive 1)
    "inv": (0.015, 2.8, 0.0030),
    "xor2": (0.045, 4.5, 0.0045),
}


def _lib_function(f: str) -> tuple[str, str]:
    lhs, rhs = [x.strip() for x in f.split("=", 1)]
    return lhs, rhs.replace("!", "!")


def interim_liberty(corner: str, cells: list[C.Cell], out: Path) -> Path:
    v, t, k = INTERIM_CORNER[corner]
    name = f"gtl_interim_{corner}"
    idx1 = [0.02, 0.2, 1.0]
    idx2 = [0.001, 0.05, 0.3]
    L = [f"/* INTERIM Liberty written by pnr/views.py: R*C estimates, NOT characterised; never commit */",
         f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";', '  voltage_unit : "1V";',
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_derate_from_library : 1;", f"  nom_process : 1;", f"  nom_temperature : {t};",
         f"  nom_voltage : {v};", f"  operating_conditions ({name}) {{ process : 1; temperature : {t}; voltage : {v}; }}",
         f"  default_operating_conditions : {name};",
         "  lu_table_template (est3x3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{", ".join(map(str, idx1))}"); index_2 ("{", ".join(map(str, idx2))}"); }}']

    def table(kind, d0, r, slope):
        rows = []
        for s in idx1:
            rows.append('"' + ", ".join(f"{k * (d0 + slope * s + r * c):.5f}" for c in idx2) + '"')
        return [f"        {kind} (est3x3) {{", "          values (" + ", ".join(rows) + ");", "        }"]

    def arc(rel, sense, d0, r, ttype=None, extra=()):
        A = ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};"]
        if ttype:
            A.append(f"        timing_type : {ttype};")
        A += list(extra)
        A += table("cell_rise", d0, r, 0.15) + table("cell_fall", d0, r * 0.85, 0.15)
        A += table("rise_transition", 0.01, 2 * r, 0.1) + table("fall_transition", 0.01, 1.7 * r, 0.1)
        return A + ["      }"]

    def check(rel, ttype, val):
        return ["      timing () {", f'        related_pin : "{rel}";', f"        timing_type : {ttype};",
                f"        rise_constraint (scalar) {{ values (\"{k * val:.4f}\"); }}",
                f"        fall_constraint (scalar) {{ values (\"{k * val:.4f}\"); }}", "      }"]

    for c in cells:
        drive = c.drive or 1
        lib = c.spec.get("liberty") or {}
        est = COMB_EST.get(c.family, SEQ_EST)
        d0, r, cin = est[0], est[1] / drive, est[2] * drive
        # the description's footprint where it names one (gtl_sdfrbp, gtl_dfrbpq), as gtl/charspec.py
        L += [f"  cell ({c.name}) {{", f"    area : {c.area};",
              f'    cell_footprint : "{lib.get("footprint") or "gtl_" + c.family}";']
        clocks = [p for p, d in c.pins.items() if d == "clock"]
        if "ff" in lib:
            ff = lib["ff"]
            L += ['    ff (IQ, IQN) {', f'      clocked_on : "{ff["clocked_on"]}";', f'      next_state : "{ff["next_state"]}";']
            if "clear" in ff:
                L.append(f'      clear : "{ff["clear"]}";')
            L.append("    }")
        if "latch" in lib:
            la = lib["latch"]
            L += ['    latch (IQ, IQN) {', f'      enable : "{la["enable"]}";', f'      data_in : "{la["data_in"]}";', "    }"]
        funcs = lib.get("functions") or {}
        if not lib:
            lhs, rhs = _lib_function(c.function)
            funcs = {lhs: rhs}
        clear_pin = None
        if "ff" in lib and "clear" in lib["ff"]:
            clear_pin = lib["ff"]["clear"].strip("!() ")
        for p in c.inputs:
            L += [f"    pin ({p}) {{", "      direction : input;", f"      capacitance : {cin:.5f};"]
            if p in clocks:
                L.append("      clock : true;")
            elif "ff" in lib and p != clear_pin:
                ck = lib["ff"]["clocked_on"]
                L += check(ck, "setup_rising", 0.12) + check(ck, "hold_rising", 0.05)
            elif "latch" in lib and p == lib["latch"]["data_in"]:
                ck = clocks[0]   # latch open while the enable is true; it closes at the clock's rise
                L += check(ck, "setup_rising", 0.12) + check(ck, "hold_rising", 0.05)
            elif p == clear_pin:
                ck = lib["ff"]["clocked_on"]
                L += check(ck, "recovery_rising", 0.15) + check(ck, "removal_rising", 0.10)
            L.append("    }")
        for out_pin in c.outputs:
            rhs = funcs.get(out_pin)
            if rhs is None:
                raise EnvError(f"{c.name}: no function for output {out_pin}")
            L += [f"    pin ({out_pin}) {{", "      direction : output;", f'      function : "{rhs}";',
                  "      max_capacitance : 0.3;"]
            if "ff" in lib:
                neg = rhs.strip() == "IQN"
                L += arc(lib["ff"]["clocked_on"], "non_unate", SEQ_EST[0], r, "rising_edge")
                if clear_pin:
                    L += arc(clear_pin, "negative_unate" if neg else "positive_unate", SEQ_EST[0] * 0.8, r,
                             "preset" if neg else "clear")
            elif "latch" in lib:
                for p in c.inputs:
                    if p == lib["latch"]["data_in"]:
                        continue        # D1 reaches Z only through the latch, shown after CLK rises
                    L += arc(p, "non_unate" if p in clocks else "positive_unate", d0, r)
            else:
                sense = "negative_unate" if c.family == "inv" else "non_unate"
                for p in c.inputs:
                    L += arc(p, sense, d0, r)
            L.append("    }")
        L.append("  }")
    L += ["}", ""]
    tmp = out.with_suffix(".tmp")
    tmp.write_text("\n".join(L))
    tmp.replace(out)
    return out


# ---------------------------------------------------------------------------------------------
def resolve(standin_mode: str = "auto", force: set[str] = frozenset()) -> dict:
    """Decide, per role and per cell, what the block uses.  Returns the manifest (views.json)."""
    b = B.load()
    reg, notes = registry()
    libs = liberty_files()
    # development: GTL_PNR_INTERIM_LEF=cell,... uses the interim abstract even where a LEF exists
    force_lef = {x for x in os.environ.get("GTL_PNR_INTERIM_LEF", "").split(",") if x}
    lib_has = {corner: set().union(*[lib_cells(p) for p in files]) if files else set()
               for corner, files in libs.items()}
    roles, cells = {}, {}
    for rn, role in b.roles.items():
        drives = b.inv_drives() if "{drive}" in role.cell else [None]
        names = role.cells(drives)
        st_reason = []
        for n in names:
            c = reg.get(n)
            if c is None:
                st_reason.append(f"{n} not described in cells/*/cells.yaml")
                continue
            missing = [what for what, p in (("CDL", c.cdl), ("Verilog model", c.verilog), ("GDS (make cells)", c.gds))
                       if not p.is_file()]
            if missing:
                st_reason.append(f"{n}: no {', '.join(missing)}")
                continue
            for rp, cp in role.pins.items():
                if cp not in c.pins:
                    raise B.BlockError(f"block.yaml role {rn}: pin {cp} is not a pin of {n} ({list(c.pins)})")
            lib_real = all(n in lib_has[k] for k in CORNERS)
            if not lib_real and not (c.spec.get("liberty") or c.family in COMB_EST):
                st_reason.append(f"{n}: no Liberty in lib/ and no function spec for an interim one")
                continue
            use_lef = c.lef.is_file() and n not in force_lef
            cells[n] = dict(cell=n, family=c.family, lef=str(c.lef) if use_lef else None,
                            lef_interim=not use_lef, lib_interim=not lib_real,
                            cdl=str(c.cdl), verilog=str(c.verilog), gds=str(c.gds))
        if rn in force:
            st_reason.append("stand-in forced (--force-standin / GTL_PNR_STANDIN)")
        use_st = (standin_mode == "all") or (standin_mode == "auto" and bool(st_reason))
        if standin_mode == "none" and st_reason:
            raise B.BlockError(f"role {rn}: our cell cannot be used: {'; '.join(st_reason)}")
        roles[rn] = dict(standin=use_st, reason=st_reason, cells=names)
        if use_st:
            for n in names:
                cells.pop(n, None)
    return dict(block=b.top, roles=roles, cells=cells, notes=notes,
                libs={k: [str(p) for p in v] for k, v in libs.items()})


def prepare(standin_mode: str = "auto", force: set[str] = frozenset()) -> dict:
    b = B.load()
    unknown = set(force) - set(b.roles)
    if unknown:
        raise B.BlockError(f"--force-standin: unknown role(s) {sorted(unknown)}; roles: {sorted(b.roles)}")
    man = resolve(standin_mode, set(force))
    SRC.mkdir(parents=True, exist_ok=True)
    INTERIM.mkdir(parents=True, exist_ok=True)
    reg, _ = registry()
    standin = {r for r, v in man["roles"].items() if v["standin"]}
    # interim LEF
    lefs = []
    for n, v in man["cells"].items():
        if v["lef_interim"]:
            out = INTERIM / f"{n}.lef"
            p = subprocess.run([kit_python(), str(ROOT / "pnr" / "interim_lef.py"), v["gds"], n, str(out),
                                *reg[n].outputs], capture_output=True, text=True)
            if p.returncode:
                raise EnvError(f"interim LEF of {n} failed: {(p.stderr or p.stdout).strip()[-300:]}")
            v["lef"] = str(out)
        lefs.append(v["lef"])
    # Liberty: real files (all, they may hold cells the block does not use) + interim estimates
    libs = {}
    for corner in CORNERS:
        files = list(man["libs"][corner]) if any(not v["lib_interim"] for v in man["cells"].values()) else []
        need = [reg[n] for n, v in man["cells"].items() if v["lib_interim"]]
        if need:
            files.append(str(interim_liberty(corner, need, INTERIM / f"gtl_interim_{corner}.lib")))
        libs[corner] = files
    man["lib_files"] = libs
    man["lef_files"] = lefs
    man["lef_gaps"] = {n: lef_gaps(v["gds"], n, v["lef"]) for n, v in man["cells"].items()}
    man["gds_files"] = [v["gds"] for v in man["cells"].values()]
    man["cdl_files"] = [v["cdl"] for v in man["cells"].values()]
    man["verilog_files"] = [v["verilog"] for v in man["cells"].values()]
    man["standin_roles"] = sorted(standin)
    man["interim"] = sorted(n for n, v in man["cells"].items() if v["lef_interim"] or v["lib_interim"])
    _write(SRC / f"{b.top}.v", B.verilog(b, standin))
    _write(SRC / f"{b.top}.sdc", B.sdc(b, standin))
    mk = ["# generated by pnr/views.py - do not edit",
          f"export ADDITIONAL_LEFS = {' '.join(lefs)}",
          f"export ADDITIONAL_TYP_LIBS = {' '.join(libs['typ'])}",
          f"export ADDITIONAL_SLOW_LIBS = {' '.join(libs['slow'])}",
          f"export ADDITIONAL_FAST_LIBS = {' '.join(libs['fast'])}",
          f"export ADDITIONAL_GDS = {' '.join(man['gds_files'])}", ""]
    _write(SRC / "views.mk", "\n".join(mk))
    _write(SRC / "views.json", json.dumps(man, indent=1))
    return man


def lef_gaps(gds: str, cell: str, lef: str) -> dict:
    """Routing-layer shapes of the layout that the LEF abstract does not show (pnr/lefcheck.py)."""
    p = subprocess.run([kit_python(), str(ROOT / "pnr" / "lefcheck.py"), gds, cell, lef], capture_output=True, text=True)
    if p.returncode:
        raise EnvError(f"LEF coverage check of {cell} failed to run: {(p.stderr or p.stdout).strip()[-300:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])["gaps"]


def private_tmp(tag: str) -> Path:
    """A private TMPDIR for this process and its children (klayout's PCell library races on fixed
    temp names when runs share one), set in os.environ."""
    import atexit
    import shutil
    d = PNR / "tmp" / f"{tag}_{os.getpid()}"
    d.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = str(d)
    atexit.register(shutil.rmtree, d, True)
    return d


def _write(path: Path, text: str):
    if path.is_file() and path.read_text() == text:
        return                       # keep the time stamp: make does not re-run the flow
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--standin", default="auto", choices=["auto", "all", "none"])
    ap.add_argument("--force-standin", default=os.environ.get("GTL_PNR_STANDIN", ""),
                    help="comma list of roles to fill with kit stand-ins (development; pnr_cover fails)")
    a = ap.parse_args(argv)
    try:
        man = prepare(a.standin, {r for r in a.force_standin.split(",") if r})
    except (B.BlockError, EnvError, C.SpecError) as e:
        print(f"pnr views: error: {e}", file=sys.stderr)
        return 2
    for rn, r in man["roles"].items():
        what = "KIT STAND-IN (" + "; ".join(r["reason"]) + ")" if r["standin"] else "ours: " + ", ".join(r["cells"])
        print(f"[pnr views] {rn:7s} {what}")
    if man["interim"]:
        print(f"[pnr views] INTERIM views (build/pnr/interim, not committed) for: {', '.join(man['interim'])}")
    for n in man["notes"]:
        print(f"[pnr views] note: {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
