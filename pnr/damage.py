"""Damaged copies for the issue-5 sign-off: each tests/cases/pnr_*.yaml damages a copy of a good
input (built fresh by this script into build/pnr/damage/<case>/, never stored) and names the
sign-off check that must catch it.  A catch only counts when the good input passes that check.

    python -m pnr.damage [CASE ...]       run the cases (all pnr_* by default); records check
                                          'damage', subject <case>
Case keys: case, check (pnr_lvs | pnr_sta | pnr_drc | pnr_gls | pnr_cover), and per check:
  pnr_lvs:   cdl_master: [INSTANCE, NEW_MASTER]      an instance of ours given another cell in
             cdl_pins:   [INSTANCE, PIN_A, PIN_B]    the LVS schematic / two of its pins swapped
  pnr_sta:   drop_liberty: gtl                       our Liberty left out (black box must be seen)
             sdc_drop: [REGEX, ...]                  a copy of the sign-off SDC without the commands
             sdc_keep: [REGEX, ...]                  matching (drop) / with only those (keep)
             expect: TEXT                            a problem STA reports must contain TEXT
  pnr_drc:   gds_box: [LAYER, DATATYPE, DX, DY, W, H] a box added at (DX, DY) from the lower left
             corner of an instance of ours (INSTANCE given as 'near')
  pnr_gls:   model: [CELL, FROM, TO]                 our cell's Verilog model with FROM -> TO
             netlist_swap: [INST_A, INST_B, PIN]     the nets on PIN of two instances exchanged
             netlist_pins: [INST, PIN_A, PIN_B]      the nets on two pins of one instance exchanged
  pnr_cover: drop_master: CELL                       every instance of CELL removed from the DEF
  pnr_lef:   lef_drop_obs: [CELL, LAYER]             the OBS rectangles on LAYER left out of a copy
                                                     of the LEF the block uses for CELL
STA and gate-level copies run at tt25 (corners.yaml); their catch counts when the good block
passes pnr_sta_tt25 and pnr_sta_ss125, or pnr_gls_tt25.
Exit 1 if any damaged copy passes (a check that cannot fail), 2 on bad input.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

from gtl import corners as K
from gtl.check import RESULTS, exit_code, record
from gtl.env import ROOT, EnvError, kit_python

from . import block as B
from . import gls as G
from . import signoff as S
from . import views as V
from .flow import results_dir

CASES = ROOT / "tests" / "cases"
WORK = V.PNR / "damage"
CHECKS = {"pnr_lvs", "pnr_sta", "pnr_drc", "pnr_gls", "pnr_cover", "pnr_lef"}
CORNER = "tt25"           # the damaged STA / gate-level copies run at corners.yaml's tt25 (set signoff)


class CaseError(ValueError):
    pass


def cases() -> list[Path]:
    return sorted(CASES.glob("pnr_*.yaml"))


def load(path: Path) -> dict:
    try:
        d = yaml.safe_load(Path(path).read_text())
    except yaml.YAMLError as e:
        raise CaseError(f"{path.name}: {e}") from None
    if not isinstance(d, dict) or "case" not in d or d.get("check") not in CHECKS:
        raise CaseError(f"{path.name}: needs 'case' and 'check' in {sorted(CHECKS)}")
    return d


def good_passes(check: str) -> tuple[bool, str]:
    """The good block's verdict for the check (from build/results)."""
    if check == "pnr_lef":
        return True, ""          # judged per cell: the damaged cell's own good LEF must be clean
    names = {"pnr_sta": [f"pnr_sta_{c}" for c in K.corner_set("signoff")],
             "pnr_gls": [f"pnr_gls_{CORNER}"]}.get(check, [check])
    for n in names:
        f = RESULTS / n / f"{B.load().top}.json"
        if not f.is_file():
            return False, f"good block has no {n} verdict yet"
        r = json.loads(f.read_text())
        if not r["ok"]:
            return False, f"good block fails {n} too: {r['summary'][:120]}"
    return True, ""


# ---------------------------------------------------------------------------------------------
def _cdl_master(text: str, inst: str, new: str) -> str:
    lines = text.splitlines()
    # write_cdl puts long instances on continuation lines ('+'): join, edit, keep joined
    joined, out = [], []
    for l in lines:
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:].strip()
        else:
            joined.append(l)
    hit = 0
    for l in joined:
        toks = l.split()
        if toks and toks[0] == f"X{inst}":
            toks[-1] = new
            l = " ".join(toks)
            hit += 1
        out.append(l)
    if hit != 1:
        raise CaseError(f"instance {inst} not found once in the LVS schematic")
    return "\n".join(out) + "\n"


def _cdl_pins(text: str, inst: str, a: str, b: str, cdl_files: list[str]) -> str:
    """Swap the nets on pins a and b of one instance (positional CDL: find the pin order)."""
    joined = []
    for l in text.splitlines():
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:].strip()
        else:
            joined.append(l)
    out, hit = [], 0
    for l in joined:
        toks = l.split()
        if toks and toks[0] == f"X{inst}":
            master = toks[-1]
            ports = None
            for f in cdl_files:
                m = re.search(rf"^\.SUBCKT\s+{re.escape(master)}\s+(.*)$", Path(f).read_text(), re.M | re.I)
                if m:
                    ports = m.group(1).split()
            if not ports or a not in ports or b not in ports:
                raise CaseError(f"{inst} ({master}): pins {a}/{b} not in its subcircuit")
            ia, ib = 1 + ports.index(a), 1 + ports.index(b)
            toks[ia], toks[ib] = toks[ib], toks[ia]
            l = " ".join(toks)
            hit += 1
        out.append(l)
    if hit != 1:
        raise CaseError(f"instance {inst} not found once in the LVS schematic")
    return "\n".join(out) + "\n"


_GDS_BOX = """
import sys, klayout.db as kdb
src, top, near, out, l, d, dx, dy, w, h = sys.argv[1:11]
ly = kdb.Layout(); ly.read(src)
t = ly.cell(top)
# the merged GDS keeps no instance names: 'near' is the instance origin read from the DEF
x, y = [float(v) for v in near.split(',')]
box = kdb.DBox(x + float(dx), y + float(dy), x + float(dx) + float(w), y + float(dy) + float(h))
t.shapes(ly.layer(int(l), int(d))).insert(box)
ly.write(out)
"""


def _def_origin(def_path: Path, inst: str) -> tuple[float, float]:
    text = def_path.read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    m = re.search(rf"^\s*-\s+{re.escape(inst)}\s+\S+.*?\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, re.M)
    if not m:
        raise CaseError(f"instance {inst} not placed in {def_path.name}")
    return int(m.group(1)) / units, int(m.group(2)) / units


def _netlist_pins(text: str, inst: str, a: str, b: str) -> str:
    m = re.search(rf"(?<![\w.]){re.escape(inst)}\s*\((.*?)\);", text, re.S)
    if not m:
        raise CaseError(f"instance {inst} not in the routed netlist")
    body = m.group(1)
    pa, pb = re.search(rf"\.{a}\(([^)]*)\)", body), re.search(rf"\.{b}\(([^)]*)\)", body)
    if not pa or not pb:
        raise CaseError(f"{inst} lacks pin {a} or {b}")
    new = body.replace(pa.group(0), f".{a}(@@B@@)").replace(pb.group(0), f".{b}({pa.group(1)})")
    new = new.replace("@@B@@", pb.group(1))
    return text.replace(m.group(0), m.group(0).replace(body, new))


def _netlist_swap(text: str, a: str, b: str, pin: str) -> str:
    nets = {}
    for inst in (a, b):
        m = re.search(rf"\b{re.escape(inst)}\s*\((.*?)\);", text, re.S)
        if not m:
            raise CaseError(f"instance {inst} not in the routed netlist")
        pm = re.search(rf"\.{pin}\(([^)]*)\)", m.group(1))
        if not pm:
            raise CaseError(f"{inst} has no pin {pin}")
        nets[inst] = (m, pm)
    (ma, pa), (mb, pb) = nets[a], nets[b]
    na, nb = pa.group(1), pb.group(1)
    body_a = ma.group(1).replace(f".{pin}({na})", f".{pin}({nb})")
    body_b = mb.group(1).replace(f".{pin}({nb})", f".{pin}({na})")
    text = text.replace(ma.group(0), ma.group(0).replace(ma.group(1), body_a))
    return text.replace(mb.group(0), mb.group(0).replace(mb.group(1), body_b))


# ---------------------------------------------------------------------------------------------
def _sdc_edit(text: str, drop: list | None, keep: list | None, name: str) -> str:
    """A copy of an SDC (continuation lines joined) without the commands matching `drop`, or with
    only those matching `keep`; it fails unless at least one command was removed."""
    cmds = [c for c in re.sub(r"\\\n", " ", text).splitlines() if c.strip() and not c.lstrip().startswith("#")]
    if drop:
        out = [c for c in cmds if not any(re.search(x, c) for x in drop)]
    else:
        out = [c for c in cmds if any(re.search(x, c) for x in keep)]
    if len(out) == len(cmds):
        raise CaseError(f"{name}: the SDC edit removed no command")
    return f"# DELIBERATE TEST BUG ({name}): a damaged copy of the routed SDC\n" + "\n".join(out) + "\n"


def run_case(case: dict) -> tuple[bool, str]:
    """Build the damaged copy, run the check on it; returns (caught, detail)."""
    R = results_dir()
    man = S.manifest()
    b = B.load()
    work = WORK / case["case"]
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    chk = case["check"]
    if chk == "pnr_lvs":
        good = S.SIGNOFF / "lvs" / f"{b.top}.cdl"
        if not good.is_file():
            raise EnvError(f"good LVS schematic {good} missing (run pnr.signoff lvs)")
        text = good.read_text()
        if "cdl_master" in case:
            text = _cdl_master(text, *case["cdl_master"])
        elif "cdl_pins" in case:
            text = _cdl_pins(text, *case["cdl_pins"], man["cdl_files"] + [str(V.kit_cdl())])
        else:
            raise CaseError(f"{case['case']}: pnr_lvs needs cdl_master or cdl_pins")
        bad = work / f"{b.top}.cdl"
        bad.write_text(text)
        # a schematic-only damage: compared with the layout netlist the good run extracted from the
        # same GDS (the kit's --layout_netlist flow), its extraction not repeated
        from gtl.lvs import extracted
        r = S.run_lvs(R / "6_final.gds", bad, work / "lvs", layout_netlist=extracted(S.SIGNOFF / "lvs", R / "6_final.gds"))
        return (not r["ok"]), ("LVS: " + "; ".join(r["reasons"]) if not r["ok"] else "LVS still matches")[:300]
    if chk == "pnr_sta":
        libs = S.corner_libs(man, CORNER)
        good = S.SIGNOFF / "sta" / f"{b.top}_{CORNER}.sdc"     # the sign-off SDC at the signed-off period
        sdc = S.need(good, "sign-off SDC (run pnr.signoff sta first)")
        if case.get("drop_liberty") == "gtl":
            libs = [l for l in libs if "gtl" not in Path(l).name]
        elif "sdc_drop" in case or "sdc_keep" in case:
            sdc = work / "damaged.sdc"
            sdc.write_text(_sdc_edit(good.read_text(), case.get("sdc_drop"), case.get("sdc_keep"), case["case"]))
        else:
            raise CaseError(f"{case['case']}: pnr_sta needs drop_liberty: gtl, sdc_drop or sdc_keep")
        r = S.run_sta(CORNER, libs, R / "6_final.v", sdc, R / "6_final.spef", work)
        want = case.get("expect")
        caught = not r["ok"] and (not want or any(want in p for p in r["problems"]))
        return caught, ("STA: " + "; ".join(r["problems"]) if not r["ok"] else "STA still passes")[:300]
    if chk == "pnr_drc":
        l, d, dx, dy, w, h = case["gds_box"]
        x, y = _def_origin(R / "6_final.def", case["near"])
        bad = work / f"{b.top}.gds"
        p = subprocess.run([kit_python(), "-c", _GDS_BOX, str(R / "6_final.gds"), b.top, f"{x},{y}", str(bad),
                            *map(str, (l, d, dx, dy, w, h))], capture_output=True, text=True)
        if p.returncode:
            raise EnvError(f"damaged GDS not written: {p.stderr.strip()[-300:]}")
        r = S.run_drc(bad, work / "drc")
        want = case.get("expect")
        caught = r["errors"] > 0 and (not want or want in r["rules"])
        return caught, f"DRC: {r['errors']} errors ({', '.join(sorted(r['rules']))})"
    if chk == "pnr_gls":
        netlist, models = None, {}
        if "model" in case:
            cell, frm, to = case["model"]
            src = Path(man["cells"][cell]["verilog"]) if cell in man["cells"] else None
            if src is None:
                raise CaseError(f"{cell} is not one of our cells in this block")
            t = src.read_text()
            if frm not in t:
                raise CaseError(f"'{frm}' not in the model of {cell}")
            bad = work / f"{cell}.v"
            bad.write_text(t.replace(frm, to))
            models[cell] = bad
        elif "netlist_swap" in case:
            bad = work / "6_final.v"
            bad.write_text(_netlist_swap((R / "6_final.v").read_text(), *case["netlist_swap"]))
            netlist = bad
        elif "netlist_pins" in case:
            bad = work / "6_final.v"
            bad.write_text(_netlist_pins((R / "6_final.v").read_text(), *case["netlist_pins"]))
            netlist = bad
        else:
            raise CaseError(f"{case['case']}: pnr_gls needs model, netlist_swap or netlist_pins")
        r = G.run(CORNER, netlist=netlist, models=models, workdir=work)
        return (not r["ok"]), (f"GLS: {len(r['problems'])} mismatches, first: {r['problems'][0]}"
                                if not r["ok"] else "GLS still matches")[:300]
    if chk == "pnr_cover":
        cell = case["drop_master"]
        text = (R / "6_final.def").read_text()
        head, rest = text.split("\nCOMPONENTS", 1)
        comp, tail = rest.split("END COMPONENTS", 1)
        entries = comp.split(";")
        kept = [e for e in entries if not re.match(rf"\s*-\s+\S+\s+{re.escape(cell)}\s", e)]
        if len(kept) == len(entries):
            raise CaseError(f"no instance of {cell} in the DEF")
        bad = work / "6_final.def"
        bad.write_text(head + "\nCOMPONENTS" + ";".join(kept) + "END COMPONENTS" + tail)
        r = S.cover(bad, V.SRC / f"{b.top}.v", man)
        caught = cell in r["missing"]
        return caught, f"cover: {'; '.join(r['problems'])}"[:300]
    if chk == "pnr_lef":
        cell, layer = case["lef_drop_obs"]
        if cell not in man["cells"]:
            raise CaseError(f"{cell} is not one of our cells in this block")
        good_gaps = V.lef_gaps(man["cells"][cell]["gds"], cell, man["cells"][cell]["lef"])
        if good_gaps:
            raise CaseError(f"the good LEF of {cell} already fails the coverage check: {good_gaps}")
        text = Path(man["cells"][cell]["lef"]).read_text()
        obs = re.search(r"^\s*OBS\b(.*?)^\s*END\s*$", text, re.S | re.M)
        if not obs:
            raise CaseError(f"the LEF of {cell} has no OBS")
        keep, on = [], True
        for line in obs.group(1).splitlines():
            t = line.split()
            if t and t[0] == "LAYER":
                on = t[1] != layer
            if on:
                keep.append(line)
        if len(keep) == len(obs.group(1).splitlines()):
            raise CaseError(f"the OBS of {cell} has no {layer}")
        bad = work / f"{cell}.lef"
        bad.write_text(text.replace(obs.group(1), "\n".join(keep) + "\n"))
        from .flow import lef_summary
        ok, summ = lef_summary({cell: V.lef_gaps(man["cells"][cell]["gds"], cell, str(bad))})
        return (not ok), f"LEF coverage: {summ}"[:300]
    raise CaseError(f"unknown check {chk}")


def main(argv=None):
    V.private_tmp("damage")
    argv = list(argv if argv is not None else sys.argv[1:])
    paths = cases()
    if argv:
        paths = [p for p in paths if p.stem in argv]
    failed = 0
    for p in paths:
        try:
            case = load(p)
        except CaseError as e:
            print(f"pnr damage: error: {e}", file=sys.stderr)
            return 2
        t0 = time.time()
        nf = S.flow_failed()
        if nf:
            record("damage", case["case"], False, f"NOT caught: {case['check']}: {nf}", p, 0.0)
            failed += 1
            continue
        base_ok, why = (True, "") if case["check"] == "pnr_cover" else good_passes(case["check"])
        try:
            caught, detail = run_case(case)
        except (CaseError, EnvError, FileNotFoundError) as e:
            caught, detail = False, f"case could not run: {e}"
        if caught and not base_ok:
            caught, detail = False, f"not proven: {why} ({detail})"
        record("damage", case["case"], caught, ("caught by " if caught else "NOT caught: ") + f"{case['check']}: {detail}",
               p, time.time() - t0)
        failed += not caught
    return exit_code(not failed)


if __name__ == "__main__":
    sys.exit(main())
