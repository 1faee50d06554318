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
               data_check_pins: list[str] = (), top: str = TOP, edge_ports: list[str] = ()) -> str:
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
    for p in edge_ports:  # the latest rise and fall edge at each output pin, from its launching clock edge
        for rf in ("rise", "fall"):
            L += [f'puts "GTL-STA edge_begin {p} {rf}"',
                  f"report_checks -path_delay max -{rf}_to [get_ports {{{p}}}] -format full -digits 4",
                  f'puts "GTL-STA edge_end {p} {rf}"']
    if sdf:
        L.append(f"write_sdf -digits 4 -include_typ {sdf}")
    return "\n".join(L) + "\n"


def run_sta(corner: str, libs: list[str], netlist: Path, sdc: Path, spef: Path, run_dir: Path,
            sdf: Path | None = None, data_check_pins: list[str] = (), top: str = TOP,
            edge_ports: list[str] = ()) -> dict:
    require_tool("sta")
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"sta_{corner}.tcl"
    tcl.write_text(sta_script(corner, libs, need(netlist, "routed netlist"), need(sdc, "SDC"), need(spef, "SPEF"), sdf,
                               data_check_pins, top, edge_ports))
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    text = p.stdout + p.stderr
    log = run_dir / f"sta_{corner}.log"
    log.write_text(text)
    r = judge_sta(text, p.returncode, data_check_pins)
    return dict(r, log=log, sdf=sdf, text=text)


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


def period_sdc(b: B.Block, standin: set, period: float, path: Path) -> Path:
    """The block's SDC at `period` (pnr/block.py: sdc), written to `path`."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(B.sdc(b, standin, period))
    return path


def signed_off_period(corner: str, top: str = TOP) -> float:
    """The corner's signed-off bit period: the rate search's (record pnr_rate, pnr/rate.py)."""
    from gtl.check import RESULTS
    f = RESULTS / "pnr_rate" / f"{top}.json"
    if not f.is_file():
        raise EnvError(f"no rate search record {f} (run python -m pnr.rate first)")
    r = json.loads(f.read_text())
    per = (r.get("periods") or {}).get(corner)
    if not per:
        raise EnvError(f"the rate search found no signed-off period at {corner}: {r['summary'][:200]}")
    return float(per)


def edges(text: str, ports: list[str]) -> tuple[dict, list[str]]:
    """{port: {rise: ns, fall: ns}}: each output edge's latest arrival at the pin, measured from the
    clock edge that launches it (sta_script's edge sections); and the problems (a section missing,
    no path, an unparsed report)."""
    out, problems = {}, []
    for p in ports:
        for rf in ("rise", "fall"):
            m = re.search(rf"^GTL-STA edge_begin {re.escape(p)} {rf}\n(.*?)^GTL-STA edge_end {re.escape(p)} {rf}$",
                          text, re.S | re.M)
            if not m:
                problems.append(f"no {rf} edge report for {p}")
                continue
            sec = m.group(1)
            launch = re.search(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+clock \S+ \((?:rise|fall) edge\)", sec, re.M)
            arr = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", sec, re.M)
            if not launch or not arr:
                problems.append(f"{p} {rf}: no path or an unparsed report ({sec.strip()[:80]!r})")
                continue
            out.setdefault(p, {})[rf] = round(float(arr.group(1)) - float(launch.group(2)), 4)
    return out, problems


def skew_groups(taps: int) -> dict:
    """The verdict's terms: each group of six pins whose edges must line up, per edge."""
    return {f"{name} {rf}": ([f"TAP{t}{suf}" for t in range(taps)], rf)
            for name, suf in (("TAPt", ""), ("TAPt_N", "_N")) for rf in ("rise", "fall")}


def skew(arr: dict, taps: int, period: float, frac: float) -> dict:
    """Tap-to-tap skew: per group (TAPt rise, TAPt fall, TAPt_N rise, TAPt_N fall) the spread
    (latest minus earliest) of the six pins' edges; each must stay under frac x period.
    Returns {ok, limit, groups: {group: (spread, latest pin, earliest pin)}, worst, problems}."""
    limit = round(frac * period, 6)
    groups, problems = {}, []
    for g, (pins, rf) in skew_groups(taps).items():
        vals = [(arr[p][rf], p) for p in pins if p in arr and rf in arr[p]]
        if len(vals) != len(pins):
            problems.append(f"{g}: {len(pins) - len(vals)} pin(s) without an edge")
            continue
        hi, lo = max(vals), min(vals)
        spread = round(hi[0] - lo[0], 6)
        groups[g] = (spread, hi[1], lo[1])
        if not spread < limit:
            problems.append(f"{g}: spread {spread * 1e3:.1f} ps ({hi[1]} {hi[0]:.4f} ns latest, {lo[1]} "
                            f"{lo[0]:.4f} ns earliest) >= {limit * 1e3:.1f} ps = {frac:g} x {period} ns")
    worst = max(groups.items(), key=lambda kv: kv[1][0]) if groups else None
    return dict(ok=not problems and bool(groups), limit=limit, groups=groups, worst=worst, problems=problems)


def critical_path(text: str) -> dict | None:
    """The worst setup path of sta_script's max report: start, end, slack, and its data path cells
    [(instance, master, incremental delay ns)] from the startpoint on."""
    sec = text.split("GTL-STA hold_tns")[-1].split("Path Type: min")[0]
    best = None
    for blk in re.split(r"^(?=Startpoint: )", sec, flags=re.M)[1:]:
        m = re.search(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", blk, re.M)
        if not m:
            continue
        sp = re.search(r"^Startpoint: (\S+)", blk, re.M).group(1)
        ep = re.search(r"^Endpoint: (\S+)", blk, re.M).group(1)
        rows = re.findall(r"^[\s\d.\-]*?(-?[\d.]+)\s+(-?[\d.]+)\s+[v^]\s+(\S+)\s+\((\w+)\)",
                          blk.split("data arrival time")[0], re.M)
        start = next((i for i, r in enumerate(rows) if r[2].split("/")[0] == sp.split("/")[0] or r[2] == sp), 0)
        cells = [(r[2], r[3], float(r[0])) for r in rows[start:]]
        if best is None or float(m.group(1)) < best["slack"]:
            best = dict(start=sp, end=ep, slack=float(m.group(1)), cells=cells,
                        group=(re.search(r"^Path Group: (\S+)", blk, re.M) or [None, "?"])[1])
    return best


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
            "sta": [f"{n}_{c}" for c in ([corner] if corner else list(STA_CORNER)) for n in ("pnr_sta", "pnr_skew")]}[what]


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
        b = B.load()
        st = set(man["standin_roles"])
        d0 = [m["D0"] for m in B.sermux_pins(b, st)]
        frac = float(b.spec["limits"]["tap_skew_frac"])
        for c in corners:
            t1 = time.time()
            try:
                period = signed_off_period(c)
            except EnvError as e:
                for n in (f"pnr_sta_{c}", f"pnr_skew_{c}"):
                    record(n, TOP, False, f"not run: {e}", None, 0.0)
                all_ok = False
                continue
            sdc = period_sdc(b, st, period, SIGNOFF / "sta" / f"{TOP}_{c}.sdc")
            r = run_sta(c, corner_libs(man, c), R / "6_final.v", sdc, R / "6_final.spef",
                        SIGNOFF / "sta", SIGNOFF / "sta" / f"{TOP}_{c}.sdf", d0, edge_ports=b.tap_ports())
            cp = critical_path(r["text"])
            lim = ""
            if cp:
                top3 = sorted(cp["cells"], key=lambda x: -x[2])[:2]
                lim = (f"; critical path {cp['start']} -> {cp['end']} (group {cp['group']}, slack {cp['slack']:+.3f} ns), "
                       f"largest delays " + ", ".join(f"{i} ({m}) {d * 1e3:.0f} ps" for i, m, d in top3))
            elif r["ok"]:
                r["problems"].append("no critical path in the max report")
                r["ok"] = False
            summ = (f"clk {period} ns: setup WNS {r['setup']:+.3f} ns, hold WNS {r['hold']:+.3f} ns"
                    + ("" if r["ok"] else "; " + "; ".join(r["problems"])) + lim)
            all_ok &= r["ok"]
            record(f"pnr_sta_{c}", TOP, r["ok"], summ[:700], r["log"], time.time() - t1,
                   setup=r["setup"], hold=r["hold"], period=period, critical=cp)
            arr, eprob = edges(r["text"], b.tap_ports())
            sk = skew(arr, b.taps, period, frac)
            sk["problems"] = eprob + sk["problems"]
            sk["ok"] = sk["ok"] and not eprob
            g = sk["worst"]
            ssum = (f"clk {period} ns: worst tap-to-tap skew {g[1][0] * 1e3:.1f} ps ({g[0]}: {g[1][1]} latest, "
                    f"{g[1][2]} earliest), limit {sk['limit'] * 1e3:.1f} ps = {frac:g} x period; "
                    + ", ".join(f"{k} {v[0] * 1e3:.1f}" for k, v in sk["groups"].items()) + " ps"
                    if g else "no skew measured")
            if sk["problems"]:
                ssum = "; ".join(sk["problems"]) + "; " + ssum
            all_ok &= sk["ok"]
            record(f"pnr_skew_{c}", TOP, sk["ok"], ssum[:700], r["log"], 0.0, period=period, limit=sk["limit"],
                   groups={k: list(v) for k, v in sk["groups"].items()}, edges=arr)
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
