"""Sign-off of the routed issue-5 block (after `python -m pnr.flow`).

    python -m pnr.signoff drc|lvs|sta|cover|all [--corner tt25|ss125] [damage options]

  drc    kit run_drc.py --no_density (full rule set, --mp=1) on the merged GDS: zero errors
  lvs    kit run_lvs.py --run_mode=deep on the merged GDS against the flow's netlist written with
         fillers (openroad write_cdl -include_fillers) expanded with our layout-independent CDL
         (cells/*/<cell>.cdl) and the kit's CDL
  sta    OpenSTA at corners.yaml's set signoff, tt25 (ORFS typ, 1.20 V 25 C) and ss125 (slow,
         1.08 V 125 C): our Liberty + the kit Liberty, the routed netlist, the final SDC and the
         routed SPEF; setup and hold slack >= 0, no max slew/cap violation, no black-boxed cell,
         every driven net annotated; writes the SDF the gate-level simulation uses
  cover  every gtl_ row cell of cells/*/cells.yaml is placed in the routed block, every instance
         of ours in the generated netlist survives with its master, no kit stand-in, no interim view

Each records check pnr_<what>[_<corner>] (pnr_sta_tt25, pnr_sta_ss125), subject txrow
(build/results/...).  Exit 0 when the check ran (pass or fail recorded), 2 on bad input (missing
flow output, missing tool).
The functions take explicit inputs so that tests (tests/test_pnr.py) run them on damaged copies.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from gtl import corners as K
from gtl.check import exit_code, record
from gtl.env import EnvError, require_tool

from . import block as B
from . import views as V
from .flow import results_dir

SIGNOFF = V.PNR / "signoff"
TOP = "txrow"
FILL_PREFIX = ("sg13g2_fill_", "sg13g2_decap_")


def need(path: Path, what: str) -> Path:
    if not Path(path).is_file():
        raise EnvError(f"{what} {path} missing (run `make pnr-flow` / python -m pnr.flow first)")
    return Path(path)


def manifest() -> dict:
    return json.loads(need(V.SRC / "views.json", "view manifest").read_text())


# ---------------------------------------------------------------------------------------------
def run_drc(gds: Path, run_dir: Path, top: str = TOP) -> dict:
    from gtl.drc import run_drc as kit_drc
    r = kit_drc(need(gds, "merged GDS"), top, run_dir)
    return r


def write_cdl(odb: Path, out: Path, cdls: list[str]) -> Path:
    """The LVS schematic: the routed netlist with fillers (decaps hold devices) + cell CDLs."""
    require_tool("openroad")
    out.parent.mkdir(parents=True, exist_ok=True)
    kit = str(V.kit_cdl())
    top = out.with_name(out.stem + "_top.cdl")
    tcl = out.with_name("write_cdl.tcl")
    tcl.write_text(f"read_db {need(odb, 'final ODB')}\n"
                   f"write_cdl -include_fillers -masters {{{kit} {' '.join(cdls)}}} {top}\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    if p.returncode or not top.is_file():
        raise EnvError(f"write_cdl failed: {(p.stderr or p.stdout).strip()[-400:]}")
    parts = [top.read_text(), Path(kit).read_text()] + [Path(c).read_text() for c in cdls]
    out.write_text("\n".join(parts))
    return out


def run_lvs(gds: Path, cdl: Path, run_dir: Path, top: str = TOP, layout_netlist: Path | None = None) -> dict:
    """The kit's LVS of the merged GDS; with layout_netlist (the netlist the good run extracted from
    the same GDS), its netlist-vs-netlist flow (gtl.lvs.run_lvs)."""
    from gtl.lvs import run_lvs as kit_lvs
    if layout_netlist is not None:
        need(layout_netlist, "extracted layout netlist of the good LVS run")
    return kit_lvs(need(gds, "merged GDS"), need(cdl, "LVS schematic"), top, run_dir, layout_netlist=layout_netlist)


# ---------------------------------------------------------------------------------------------
# corners.yaml's set signoff (tt25, ss125) -> the ORFS / Liberty corner name (typ, slow)
STA_CORNER = {n: K.corner(n).orfs for n in K.corner_set("signoff")}


def sta_script(corner: str, libs: list[str], netlist: Path, sdc: Path, spef: Path, sdf: Path | None,
               data_check_pins: list[str] = (), top: str = TOP) -> str:
    L = [f"read_liberty {l}" for l in libs]
    L += [f"read_verilog {netlist}", f"link_design {top}", f"read_sdc {sdc}", f"read_spef {spef}",
          "set_propagated_clock [all_clocks]",
          # the evidence that something is timed: the clocks, and check_setup's list of unclocked
          # register pins and unconstrained endpoints (empty on a fully constrained block)
          'puts "GTL-STA clocks [llength [all_clocks]]"',
          'puts "GTL-STA check_setup_begin"',
          "check_setup -verbose -no_clock -unconstrained_endpoints",
          'puts "GTL-STA check_setup_end"',
          'puts "GTL-STA setup_wns [sta::format_time [sta::worst_slack_cmd max] 4]"',
          'puts "GTL-STA hold_wns [sta::format_time [sta::worst_slack_cmd min] 4]"',
          'puts "GTL-STA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"',
          'puts "GTL-STA hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"',
          "report_checks -path_delay max -sort_by_slack -group_path_count 1 -format full_clock_expanded -fields {slew cap} -digits 3",
          "report_checks -path_delay min -sort_by_slack -group_path_count 1 -format full_clock_expanded -digits 3",
          "report_check_types -max_slew -max_capacitance -violators",
          'puts "GTL-STA check_types_end"',
          "report_parasitic_annotation -report_unannotated",
          # output pins on no net (unused Q/Q_N, CTS dummy loads) need no parasitics
          'foreach p [get_pins -hierarchical *] { if {[get_property $p direction] != "output"} continue; '
          'set n [get_nets -quiet -of_objects $p]; set loads 0; '
          'if {$n != "" && $n != "NULL"} { set loads [expr {[llength [get_pins -quiet -of_objects $n -filter "direction == input"]] '
          '+ [llength [get_ports -quiet -of_objects $n -filter "direction == output"]]}] }; '
          'if {$loads == 0} { puts "GTL-STA floating [get_full_name $p]" } }',
          # leaf instances at every level (a hierarchical netlist's module instances hold no arcs of
          # their own); one whose master has no Liberty cell (a black box) has no timing arcs
          'set leaves {}',
          'foreach c [get_cells -hierarchical *] { if {![get_property $c is_hierarchical]} { lappend leaves $c } }',
          'puts "GTL-STA cells [llength $leaves]"',
          'set bb {}',
          'foreach c $leaves { if {[llength [get_lib_cells -quiet */[get_property $c ref_name]]] == 0} { lappend bb [get_full_name $c] } }',
          'puts "GTL-STA no_liberty [llength $bb] [lrange $bb 0 5]"']
    if data_check_pins:   # the serialiser's D0 windows must be timed (setup and hold data checks)
        L += ['puts "GTL-STA datachecks_begin"',
              f"report_checks -to [get_pins {{{' '.join(data_check_pins)}}}] -path_delay min_max -format end "
              "-group_path_count 100",
              'puts "GTL-STA datachecks_end"']
    if sdf:
        L.append(f"write_sdf -digits 4 -include_typ {sdf}")
    return "\n".join(L) + "\n"


def run_sta(corner: str, libs: list[str], netlist: Path, sdc: Path, spef: Path, run_dir: Path,
            sdf: Path | None = None, data_check_pins: list[str] = (), top: str = TOP) -> dict:
    require_tool("sta")
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"sta_{corner}.tcl"
    tcl.write_text(sta_script(corner, libs, need(netlist, "routed netlist"), need(sdc, "SDC"), need(spef, "SPEF"), sdf,
                               data_check_pins, top))
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    text = p.stdout + p.stderr
    log = run_dir / f"sta_{corner}.log"
    log.write_text(text)
    r = judge_sta(text, p.returncode, data_check_pins)
    return dict(r, log=log, sdf=sdf)


def judge_sta(text: str, returncode: int, data_check_pins: list[str] = ()) -> dict:
    """The verdict from an sta run of sta_script(): ok only with its evidence -- at least one clock,
    every endpoint constrained (check_setup), finite setup and hold slacks >= 0, and the rest of
    the script's sections (Liberty for every instance, parasitics, slew/cap limits, data checks)."""
    val = dict(re.findall(r"^GTL-STA (\w+) (\S+)", text, re.M))
    problems = []
    if returncode:
        problems.append(f"sta exited {returncode}")
    for pat, what in ((r"Warning 198|black box", "black-boxed cell (module not found in any Liberty)"),
                      (r"^Error", "sta error"),
                      (r"^Warning", "sta warning")):
        hits = re.findall(rf"^.*(?:{pat}).*$", text, re.M)
        if hits:
            problems.append(f"{what}: {hits[0].strip()[:200]}" + (f" (+{len(hits) - 1})" if len(hits) > 1 else ""))
    m = re.search(r"GTL-STA no_liberty (\d+)", text)
    if not m:
        problems.append("sta did not finish the script")
    elif int(m.group(1)):
        problems.append(f"{m.group(1)} instance(s) without a Liberty cell: {text[m.end():].splitlines()[0].strip()}")
    try:
        clocks = int(val["clocks"])
    except (KeyError, ValueError):
        clocks = None
        problems.append("no clock count reported")
    if clocks == 0:
        problems.append("no clock defined: nothing is timed")
    if "GTL-STA check_setup_begin" in text and "GTL-STA check_setup_end" in text:
        cs = [ln.strip() for ln in text.split("GTL-STA check_setup_begin")[1].split("GTL-STA check_setup_end")[0]
              .splitlines() if ln.strip()]
        if cs:
            problems.append(f"check_setup (unclocked or unconstrained): {' | '.join(cs[:4])[:240]}"
                            + (f" (+{len(cs) - 4} lines)" if len(cs) > 4 else ""))
    else:
        problems.append("no check_setup report")
    try:
        setup, hold = float(val["setup_wns"]), float(val["hold_wns"])
    except (KeyError, ValueError):
        setup = hold = float("nan")
        problems.append("no slack reported")
    for name, v in (("setup", setup), ("hold", hold)):
        if math.isinf(v):
            problems.append(f"{name} slack {v}: no path is constrained")
        elif not v >= 0:
            problems.append(f"{name} slack {v} ns < 0")
    ct = text.split("GTL-STA check_types_end")[0]
    viol = re.findall(r"^\s*(max slew|max capacitance)", ct, re.M | re.I)
    if re.search(r"VIOLATED", ct.split("Slack")[-1] if "Slack" in ct else "") or viol:
        problems.append("max slew/capacitance violations (see log)")
    un = re.search(r"Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", text)
    if un and int(un.group(1)):
        names = un.group(2).split()
        # the annotation report escapes brackets in instance names (a\[1\]/Q), get_full_name does
        # not (a[1]/Q): compared without the escapes
        floating = {n.replace("\\", "") for n in re.findall(r"^GTL-STA floating (\S+)", text, re.M)}
        real = [n for n in names if n.replace("\\", "") not in floating]
        if real:
            problems.append(f"{len(real)} driver(s) with loads but without parasitics: {real[:4]}")
    elif not un:
        problems.append("no parasitic annotation report")
    if data_check_pins:
        sec = text.split("GTL-STA datachecks_begin")[-1].split("GTL-STA datachecks_end")[0]
        for pin in data_check_pins:
            n = len(re.findall(rf"^{re.escape(pin)} ", sec, re.M))
            if n < 2:
                problems.append(f"serialiser data check at {pin} not timed (setup and hold expected, {n} found)")
    return dict(ok=not problems, setup=setup, hold=hold, clocks=clocks, problems=problems,
                setup_tns=val.get("setup_tns"), hold_tns=val.get("hold_tns"))


def corner_libs(man: dict, corner: str) -> list[str]:
    c = STA_CORNER[corner]
    return [str(V.kit_lib(c))] + list(man["lib_files"][c])


# ---------------------------------------------------------------------------------------------
def def_components(def_path: Path) -> list[tuple[str, str]]:
    text = need(def_path, "final DEF").read_text()
    sec = text.split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", sec, re.M)


def cover(def_path: Path, netlist_src: Path, man: dict) -> dict:
    comps = def_components(def_path)
    placed = {}
    for name, master in comps:
        placed[name.replace("\\", "")] = master
    reg, notes = V.registry()
    want = sorted(reg)
    used = sorted({m for m in placed.values() if m.startswith("gtl_")})
    missing = [c for c in want if c not in used]
    # instances of ours in the generated netlist
    src = need(netlist_src, "generated netlist").read_text()
    ours = re.findall(r"^\s*(gtl_\w+)\s+(\w+)\s*\(", src, re.M)
    lost, renamed = [], []
    for m, i in ours:
        if placed.get(i) == m:
            continue
        # ORFS may re-create an instance under <name>_<n> (CTS repair_clock_inverters clones an
        # inverter it takes for a clock inverter): kept if exactly one such copy with our master
        alias = [n for n, mm in placed.items() if mm == m and re.fullmatch(rf"{re.escape(i)}_\d+", n)]
        if i not in placed and len(alias) == 1:
            renamed.append(f"{i}->{alias[0]}")
        else:
            lost.append(f"{i} ({m})")
    problems = []
    if missing:
        problems.append(f"row cells not in the block: {', '.join(missing)}")
    if lost:
        problems.append(f"instances of ours lost or changed by the flow: {', '.join(lost[:5])}")
    if man.get("standin_roles"):
        problems.append("kit stand-ins used for role(s): " + ", ".join(
            f"{r} ({'; '.join(man['roles'][r]['reason'])})" for r in man["standin_roles"]))
    if man.get("interim"):
        problems.append(f"interim LEF/Liberty (build/pnr/interim) for: {', '.join(man['interim'])}")
    n_ours = sum(1 for m in placed.values() if m.startswith("gtl_"))
    return dict(ok=not problems, problems=problems, used=used, missing=missing, n_ours=n_ours,
                n_kit=len(placed) - n_ours, notes=notes, renamed=renamed)


# ---------------------------------------------------------------------------------------------
def flow_failed(top: str = TOP) -> str | None:
    """Why the sign-off cannot run: the flow's own verdict failed, or its outputs are missing."""
    from gtl.check import RESULTS
    f = RESULTS / "pnr_flow" / f"{top}.json"
    if f.is_file():
        r = json.loads(f.read_text())
        if not r["ok"]:
            return f"not run: pnr_flow failed ({r['summary'][:200]})"
    if not (results_dir(top) / "6_final.gds").is_file():
        return "not run: no routed block (run python -m pnr.flow)"
    return None


def not_run_names(what: str, corner: str | None) -> list[str]:
    return {"drc": ["pnr_drc"], "lvs": ["pnr_lvs"], "cover": ["pnr_cover"],
            "sta": [f"pnr_sta_{c}" for c in ([corner] if corner else list(STA_CORNER))]}[what]


def do(what: str, corner: str | None = None) -> bool:
    R = results_dir()
    why = flow_failed()
    if why:
        for n in not_run_names(what, corner):
            record(n, TOP, False, why, V.PNR / "flow.log", 0.0)
        return False
    man = manifest()
    t0 = time.time()
    if what == "drc":
        r = run_drc(R / "6_final.gds", SIGNOFF / "drc")
        rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
        ok = r["errors"] == 0
        all_ok = ok
        record("pnr_drc", TOP, ok, "0 errors (kit run_drc.py --no_density, merged GDS)" if ok
               else f"{r['errors']} errors: {rules}"[:500], r["report"], time.time() - t0, errors=r["errors"])
    elif what == "lvs":
        cdl = write_cdl(R / "6_final.odb", SIGNOFF / "lvs" / f"{TOP}.cdl", man["cdl_files"])
        r = run_lvs(R / "6_final.gds", cdl, SIGNOFF / "lvs")
        all_ok = r["ok"]
        record("pnr_lvs", TOP, r["ok"], "match (kit LVS deep; write_cdl -include_fillers + our CDL + kit CDL)"
               if r["ok"] else "; ".join(r["reasons"])[:500], r["lvsdb"] if r["ok"] else r["log"], time.time() - t0)
    elif what == "sta":
        corners = [corner] if corner else list(STA_CORNER)
        all_ok = True
        for c in corners:
            t1 = time.time()
            b = B.load()
            st = set(man["standin_roles"])
            d0 = [m["D0"] for m in B.sermux_pins(b, st)]
            r = run_sta(c, corner_libs(man, c), R / "6_final.v", R / "6_final.sdc", R / "6_final.spef",
                        SIGNOFF / "sta", SIGNOFF / "sta" / f"{TOP}_{c}.sdf", d0)
            summ = (f"clk {b.period} ns: setup WNS {r['setup']:+.3f} ns, hold WNS {r['hold']:+.3f} ns"
                    + ("" if r["ok"] else "; " + "; ".join(r["problems"])))
            all_ok &= r["ok"]
            record(f"pnr_sta_{c}", TOP, r["ok"], summ[:500], r["log"], time.time() - t1,
                   setup=r["setup"], hold=r["hold"], period=b.period)
    elif what == "cover":
        r = cover(R / "6_final.def", V.SRC / f"{TOP}.v", man)
        summ = (f"all {len(r['used'])} row cells placed ({r['n_ours']} instances of ours, {r['n_kit']} kit incl. fill)"
                if r["ok"] else "; ".join(r["problems"]))
        if r["renamed"]:
            summ += f"; renamed by the flow: {', '.join(r['renamed'])}"
        all_ok = r["ok"]
        record("pnr_cover", TOP, r["ok"], summ[:600], R / "6_final.def", time.time() - t0,
               used=r["used"], missing=r["missing"], n_ours=r["n_ours"], n_kit=r["n_kit"])
    else:
        raise EnvError(f"unknown sign-off step {what}")
    return all_ok


def main(argv=None):
    V.private_tmp("signoff")
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["drc", "lvs", "sta", "cover", "all"])
    ap.add_argument("--corner", choices=list(STA_CORNER), help="one of corners.yaml's set signoff (default: all)")
    a = ap.parse_args(argv)
    ok = True
    try:
        for w in (["cover", "sta", "lvs", "drc"] if a.what == "all" else [a.what]):
            ok &= do(w, a.corner)
    except (EnvError, B.BlockError, FileNotFoundError) as e:
        print(f"pnr signoff {a.what}: error: {e}", file=sys.stderr)
        return 2
    return exit_code(ok)


if __name__ == "__main__":
    sys.exit(main())
