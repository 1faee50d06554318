"""The views of the row cells (LEF abstracts, Liberty at three corners) and their checks, as make
goals (mk/views.mk).

    python -m gtl.views lef                  write cells/<fam>/<cell>.lef from the layouts    (make lef)
    python -m gtl.views lib [--corners ..] [--cells ..]
                                             characterise every cell, write lib/*.lib and
                                             lib/manifest.json                               (make lib)
    python -m gtl.views lef-check            regenerate each LEF = committed; our LEF checker;
                                             openroad reads tech + kit + our LEF             (make test)
    python -m gtl.views lib-check            sta and the structural check on each lib; the
                                             committed libs match lib/manifest.json and its
                                             sources (netlists, descriptions, characteriser);
                                             the CI subset re-characterised = committed       (make test)
    python -m gtl.views arc [--cells ..]     one arc per cell re-simulated at a table point,
                                             within 10 % of the committed table, at
                                             corners.yaml's set arc (tt25, ss125)              (make test)
Exit codes: 0 all passed, 1 a check failed (recorded in build/results, shown by gtl.checktable),
2 bad input or a missing tool / prerequisite.

Committed = regenerated.  LEF: every cell, every run (seconds).  Liberty: a full regeneration
(`make lib`) characterises every cell at corners.yaml's set liberty (tt25/ss125/ffm40); on 2 cores
that is far over CI's budget for the sequential cells (their setup/hold/recovery/removal/pulse-width
searches alone are hundreds of ngspice runs per corner), so CI
  * re-characterises the combinational cells (LIB_CI: no ff/latch) at all three corners and
    requires their cell groups to equal the committed text byte for byte;
  * for every cell checks lib/manifest.json: the SHA-256 of each committed cell group equals the
    one recorded when `make lib` wrote it, and the recorded SHA-256 of the cell's extracted
    netlist, its description and the characteriser's code equal today's (so a stale or edited
    Liberty fails without re-simulating);
  * re-simulates one arc per cell (ARC_POINT of its first timing group, rise and fall, at corners.yaml's
    set arc: tt25 and ss125) and compares with the committed table within ARC_TOL.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import sys
import time
from pathlib import Path

from . import cells as C
from . import corners as K
from .check import exit_code, record
from .env import BUILD, ROOT, EnvError

VIEWS = BUILD / "views"
MANIFEST = ROOT / "lib" / "manifest.json"
CORNERS = tuple(K.corner_set("liberty"))     # corners.yaml: tt25, ss125, ffm40
ARC_CORNERS = tuple(K.corner_set("arc"))
ARC_POINT = (2, 2)          # (slew index, load index): 0.174 ns, the 3rd load of the cell's index
ARC_TOL = 0.10
CHAR_CODE = ("gtl/char.py", "gtl/char_seq.py", "gtl/charspec.py", "gtl/liberty.py")


def sha(text: str | bytes) -> str:
    if isinstance(text, str):
        text = text.encode()
    return hashlib.sha256(text).hexdigest()


_NUM = re.compile(r"(?<![\w.])(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
_SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NETLIST_RTOL = 1e-3   # Magic sums some capacitances in hash order: runs differ in the 5th digit


def netlist_print(path: Path) -> dict:
    """Fingerprint of an extracted netlist: SHA-256 of its canonical text (gtl.pex.canonical) with
    every number taken out, and the numbers in order (SI units). Two extractions of the same layout
    give the same topology and values equal to NETLIST_RTOL; Magic's run-to-run differences are the
    order of its coupling capacitors and a last-digit rounding of a few summed values."""
    from .pex import canonical
    vals = []

    def take(m):
        unit = m.group(2).lower()
        vals.append(float(m.group(1)) * _SCALE.get(unit, 1))
        return "#" if unit in _SCALE else "#" + m.group(2)

    body = "\n".join(ln for ln in canonical(Path(path).read_text()).split("\n") if not ln.startswith("*"))
    topo = _NUM.sub(take, body)
    return {"topology": sha(topo), "values": " ".join(f"{v:.6g}" for v in vals)}


def netlist_changed(recorded, path: Path) -> str | None:
    """Why the extracted netlist at path is not the one recorded in the manifest (None if it is)."""
    if not isinstance(recorded, dict):
        return "the manifest records the netlist in an older form (run `make lib`)"
    now = netlist_print(path)
    if now["topology"] != recorded.get("topology"):
        return "the extracted netlist changed since `make lib` (devices, nodes or parameters)"
    old = [float(v) for v in (recorded.get("values") or "").split()]
    new = [float(v) for v in now["values"].split()]
    if len(old) != len(new):
        return "the extracted netlist changed since `make lib` (number of values)"
    for i, (a, b) in enumerate(zip(old, new)):
        if abs(a - b) > NETLIST_RTOL * max(abs(a), abs(b)):
            return f"the extracted netlist changed since `make lib` (value #{i}: {a:g} -> {b:g})"
    return None


def netlist(cell) -> Path:
    return cell.build / f"{cell.name}.pex.spice"


def char_cell(cell):
    from . import charspec as S
    net = netlist(cell)
    if not net.is_file():
        raise EnvError(f"{cell.name}: extracted netlist {net} missing (run `make pex`)")
    return S.from_cell(cell, net)


def spec_hash(cell) -> str:
    """The parts of the cell's description its Liberty depends on."""
    keys = ("pins", "function", "kit_ref", "sites", "drive")
    d = {k: cell.spec.get(k) for k in keys}
    lib = cell.spec.get("liberty") or {}
    d["liberty"] = {k: lib[k] for k in ("ff", "latch", "functions", "footprint") if k in lib}
    return sha(json.dumps(d, sort_keys=True, default=str))


def code_hash() -> str:
    """The characteriser's sources and the corners it characterises at (their models, supply and
    temperature from corners.yaml): a change to either makes every committed Liberty stale."""
    from .char import LIB_CORNERS
    return sha("".join((ROOT / f).read_text() for f in CHAR_CODE) + json.dumps(LIB_CORNERS, sort_keys=True))


def is_ci(cell) -> bool:
    lib = cell.spec.get("liberty") or {}
    return not any(k in lib for k in ("ff", "latch"))


# ------------------------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------------------------
def do_lef_write(cells) -> int:
    from . import lef
    for c in cells:
        out = lef.write(c)
        print(f"lef: {out.relative_to(ROOT)}")
    return 0


def do_lef_check(cells) -> int:
    from . import lef
    bad = 0
    for c in cells:
        t0 = time.time()
        try:
            sh = lef.shapes(c.gds, c.name)
            regen = VIEWS / "lef" / f"{c.name}.lef"
            lef.atomic_write(regen, lef.lef_text(c, sh))
            if not c.lef.is_file():
                record("lef_regen", c.name, False, f"no committed LEF {c.lef.relative_to(ROOT)} (run `make lef`)",
                       regen, time.time() - t0)
                bad += 1
            else:
                same = c.lef.read_text() == regen.read_text()
                record("lef_regen", c.name, same, "regenerated LEF equals the committed one" if same else
                       f"committed {c.lef.relative_to(ROOT)} differs from the layout's abstract {regen} "
                       "(run `make lef`)", regen, time.time() - t0)
                bad += not same
            t1 = time.time()
            probs = lef.check(c, c.lef, sh) if c.lef.is_file() else ["no committed LEF"]
            record("lef", c.name, not probs, "LEF checker clean (grid, SIZE, pins on layout pins)" if not probs
                   else "; ".join(probs[:4]), c.lef, time.time() - t1)
            bad += bool(probs)
        except (lef.LefError, EnvError) as e:
            record("lef", c.name, False, str(e)[:300], None, time.time() - t0)
            bad += 1
    t0 = time.time()
    ok, log = lef.openroad_read([c.lef for c in cells if c.lef.is_file()])
    rep = VIEWS / "lef" / "openroad_read.log"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(log)
    record("lef_openroad", "library", ok, f"openroad read tech + kit + {len(cells)} LEF(s) without warnings" if ok
           else "openroad warned or failed: " + " | ".join(l for l in log.splitlines() if l.strip())[:300],
           rep, time.time() - t0)
    return exit_code(not (bad or not ok))


# ------------------------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------------------------
def characterise(cells, corners, outdir: Path):
    from . import char
    ccs = [char_cell(c) for c in cells]
    drives = {c.name: c.drive for c in cells}
    res = {}
    for corner in corners:
        r = char.characterise(ccs, corner, drives=drives, label=f"char {corner}")
        char.save(r, outdir)
        res[corner] = r
    return res


def stale(cells) -> list:
    """Cells whose committed Liberty does not come from today's sources (manifest)."""
    man = json.loads(MANIFEST.read_text()) if MANIFEST.is_file() else None
    if man is None or man.get("char_code") != code_hash():
        return list(cells)
    from . import liberty
    out = []
    for c in cells:
        m = man["cells"].get(c.name)
        groups_ok = all(liberty.lib_path(k).is_file() and c.name in man["libs"].get(k, {}) for k in CORNERS)
        if (m is None or not groups_ok or not netlist(c).is_file() or netlist_changed(m["netlist"], netlist(c))
                or m["spec"] != spec_hash(c)):
            out.append(c)
    return out


def do_lib(cells, corners, if_stale=False) -> int:
    from . import liberty
    t0 = time.time()
    allc = C.all_cells()
    if if_stale:
        cells = stale(cells)
        if not cells:
            print("lib: every committed Liberty is up to date with its sources (lib/manifest.json)")
            return 0
        print(f"lib: re-characterising {', '.join(c.name for c in cells)}")
        corners = list(CORNERS)
    res = characterise(cells, corners, BUILD / "char")
    man = json.loads(MANIFEST.read_text()) if MANIFEST.is_file() else {}
    man.setdefault("cells", {})
    man.setdefault("libs", {})
    man["libs"] = {k: v for k, v in man["libs"].items() if k in CORNERS}   # only corners.yaml's names
    for corner in corners:
        # the library holds every cell: new results where re-run, else the committed group
        old = committed_groups(corner) if liberty.lib_path(corner).is_file() else {}
        texts = {}
        for n in allc:
            if n in res[corner]:
                texts[n] = liberty.cell_text(res[corner][n])
            elif n in old:
                texts[n] = old[n]
            else:
                f = BUILD / "char" / corner / f"{n}.json"
                if not f.is_file():
                    raise EnvError(f"lib: no {corner} result for {n} (run `make lib-full`)")
                texts[n] = liberty.cell_text(json.loads(f.read_text()))
        out = liberty.lib_path(corner)
        liberty.write_text(corner, [texts[n] for n in allc], out)
        man["libs"][corner] = {n: sha(t) for n, t in texts.items()}
        print(f"lib: {out.relative_to(ROOT)} ({len(texts)} cells)")
    for c in cells:
        man["cells"][c.name] = {"netlist": netlist_print(netlist(c)), "spec": spec_hash(c)}
    man["char_code"] = code_hash()
    man["note"] = ("written by `make lib` (gtl/views.py); SHA-256 of each committed cell group and of the "
                   "sources it came from; checked by `make test`")
    tmp = MANIFEST.with_suffix(".tmp")
    tmp.write_text(json.dumps(man, indent=1, sort_keys=True) + "\n")
    tmp.replace(MANIFEST)
    print(f"lib: done in {time.time() - t0:.0f} s")
    return 0


def committed_groups(corner: str, path: Path | None = None) -> dict:
    """cell name -> its group text in the committed (or given) library, as cell_text writes it."""
    from . import liberty
    path = Path(path or liberty.lib_path(corner))
    text = path.read_text()
    out = {}
    parts = text.split("\n  cell (")[1:]
    for k, block in enumerate(parts):
        name = block.split(")", 1)[0]
        # the split ate the newline that ends every group but the last: give it back
        body = "  cell (" + block + ("\n" if k < len(parts) - 1 else "")
        end = body.find("\n  }\n")
        out[name] = body[:end + 5] if end >= 0 else body
    return out


def fresh(c, lib_paths: dict | None = None) -> list[str]:
    """Why the committed Liberty of cell c is not what `make lib` wrote from today's sources."""
    from . import liberty
    lib_paths = lib_paths or {k: liberty.lib_path(k) for k in CORNERS}
    man = json.loads(MANIFEST.read_text()) if MANIFEST.is_file() else None
    if man is None:
        return [f"no {MANIFEST.relative_to(ROOT)} (run `make lib`)"]
    why = []
    m = man["cells"].get(c.name)
    if m is None:
        why.append("not in the manifest (run `make lib`)")
    else:
        net = netlist(c)
        if not net.is_file():
            why.append(f"extracted netlist {net} missing")
        elif (w := netlist_changed(m["netlist"], net)):
            why.append(w)
        if m["spec"] != spec_hash(c):
            why.append("its cells.yaml description changed since `make lib`")
    if man.get("char_code") != code_hash():
        why.append("the characteriser code changed since `make lib`")
    for corner in CORNERS:
        p = Path(lib_paths[corner])
        g = committed_groups(corner, p).get(c.name) if p.is_file() else None
        if g is None:
            why.append(f"missing from the {corner} library")
        elif man["libs"].get(corner, {}).get(c.name) != sha(g):
            why.append(f"its {corner} cell group differs from what `make lib` wrote")
    return why


def regen_diff(c, lib_paths: dict | None = None) -> list[str]:
    """Re-characterise cell c at every corner (cached by deck content); corners whose cell group
    differs from the committed (or given) library."""
    from . import liberty
    lib_paths = lib_paths or {k: liberty.lib_path(k) for k in CORNERS}
    res = characterise([c], CORNERS, VIEWS / "char")
    diffs = []
    for corner in CORNERS:
        mine = liberty.cell_text(res[corner][c.name])
        p = Path(lib_paths[corner])
        theirs = committed_groups(corner, p).get(c.name) if p.is_file() else None
        if theirs != mine:
            diffs.append(corner)
            (VIEWS / "lib").mkdir(parents=True, exist_ok=True)
            (VIEWS / "lib" / f"{c.name}_{corner}.regen.lib").write_text(mine)
    return diffs


def do_lib_check(cells, regen=True) -> int:
    from . import liberty, liberty_check
    bad = 0
    allc = C.all_cells()
    libs = {k: liberty.lib_path(k) for k in CORNERS}
    for corner, path in libs.items():
        t0 = time.time()
        if not path.is_file():
            record("lib_struct", corner, False, f"no committed {path.relative_to(ROOT)} (run `make lib`)", None, 0)
            bad += 1
            continue
        probs = liberty_check.struct(path, corner, allc)
        record("lib_struct", corner, not probs, f"{path.name}: structure clean ({len(allc)} cells)" if not probs
               else "; ".join(probs[:4]), path, time.time() - t0)
        bad += bool(probs)
        t0 = time.time()
        ok, log = liberty_check.sta([path], allc)
        rep = VIEWS / "lib" / f"sta_{corner}.log"
        rep.parent.mkdir(parents=True, exist_ok=True)
        rep.write_text(log)
        record("lib_sta", corner, ok, f"sta read {path.name} and linked every cell, no warning" if ok
               else "sta: " + " | ".join(l for l in log.splitlines()[1:4])[:300], rep, time.time() - t0)
        bad += not ok
    # manifest: committed groups and their sources
    for c in cells:
        t0 = time.time()
        why = fresh(c)
        record("lib_fresh", c.name, not why, "committed Liberty = what `make lib` wrote from today's sources"
               if not why else "; ".join(why), MANIFEST, time.time() - t0)
        bad += bool(why)
    if regen:
        sub = [c for c in cells if is_ci(c)]
        for c in sub:
            t0 = time.time()
            diffs = regen_diff(c)
            record("lib_regen", c.name, not diffs, f"re-characterised {'/'.join(CORNERS)} = committed, byte for byte"
                   if not diffs else f"re-characterised {', '.join(diffs)} differ from the committed Liberty "
                   f"(regenerated groups in {VIEWS / 'lib'}; run `make lib`)", VIEWS / "lib", time.time() - t0)
            bad += bool(diffs)
    return exit_code(not bad)


def arc_check(cell, corner: str, lib_path: Path | None = None) -> tuple[bool, str, dict]:
    """Re-simulate the first timing group of the cell at ARC_POINT; compare with the Liberty."""
    from . import char, liberty
    from .liberty_read import parse_file
    from . import charspec as S
    cc = char_cell(cell)
    lib = parse_file(lib_path or liberty.lib_path(corner))
    lc = lib.group("cell", cell.name)
    if lc is None:
        return False, f"{cell.name} not in the {corner} library", {}
    model = S.Model(cc)
    arc = S.arcs(model)[0]
    slews = list(char.slew_index())
    loads = list(char.load_index(cc.kit_ref, cell.drive))
    i, j = ARC_POINT
    job = char.arc_job(cc, corner, arc, slews, loads, f"{cell.name}/{corner}/arccheck/{arc.key}",
                       only={f"{i}{j}"})
    meas, pts = char.run_jobs([job], f"arc {corner}")[job["tag"]]
    tabs = char.reduce_arc(cc, corner, arc, pts, meas, slews, loads, partial=True)
    pin = lc.group("pin", arc.out)
    tg = None
    for t in pin.all("timing"):
        if t.attr("related_pin") == arc.pin and (t.attr("timing_type") or "combinational") == arc.ttype \
                and (t.attr("when") or "").replace(" ", "") == (arc.when or ""):
            tg = t
    if tg is None:
        return False, f"{cell.name}: no timing group {arc.pin}->{arc.out} {arc.ttype} in the Liberty", {}
    out, ok = {}, True
    kinds = [k for k in ("cell_rise", "cell_fall") if tg.group(k) is not None]
    if not kinds:
        return False, f"{cell.name}: timing group {arc.pin}->{arc.out} has no cell_rise or cell_fall table", {}
    for kind in kinds:
        if kind not in tabs:
            return False, f"{cell.name}: the re-simulation gave no {kind} for {arc.pin}->{arc.out}", {}
        sim = tabs[kind][i][j]
        com = tg.group(kind).table()[i][j]
        err = sim / com - 1
        out[kind] = dict(sim_ns=sim, lib_ns=com, err=err)
        ok &= abs(err) <= ARC_TOL          # a NaN (no crossing measured) fails
    summ = ", ".join(f"{k} {v['sim_ns'] * 1e3:.1f} ps vs {v['lib_ns'] * 1e3:.1f} ({v['err'] * 100:+.1f} %)"
                     for k, v in out.items())
    return ok, f"{corner} {arc.pin}->{arc.out} at slew {slews[i]} ns, load {loads[j]} pF: {summ}", out


def do_arc(cells) -> int:
    bad = 0
    for c in cells:
        t0 = time.time()
        oks, summ = [], []
        try:
            for corner in ARC_CORNERS:
                ok, s, _ = arc_check(c, corner)
                oks.append(ok)
                summ.append(s)
        except Exception as e:  # noqa: BLE001 - recorded as a failed check naming the cell
            oks, summ = [False], [f"{type(e).__name__}: {e}"[:300]]
        ok = all(oks)
        record("arc", c.name, ok, ("within 10 %: " if ok else "OVER 10 %: ") + "; ".join(summ), None, time.time() - t0)
        bad += not ok
    return exit_code(not bad)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["lef", "lef-check", "lib", "lib-check", "arc"])
    ap.add_argument("--cells")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--no-regen", action="store_true")
    ap.add_argument("--if-stale", action="store_true", help="lib: only cells whose sources changed")
    a = ap.parse_args(argv)
    try:
        allc = C.all_cells()
        cells = [C.get(n) for n in a.cells.split(",")] if a.cells else list(allc.values())
        if a.cmd == "lef":
            return do_lef_write(cells)
        if a.cmd == "lef-check":
            return do_lef_check(cells)
        from .jobs import char_jobs
        if a.cmd == "lib":
            bad = [k for k in a.corners.split(",") if k not in CORNERS]
            if bad:
                raise K.CornerError(f"--corners {','.join(bad)}: not in corners.yaml's set liberty "
                                    f"({', '.join(CORNERS)})")
            with char_jobs():
                return do_lib(cells, a.corners.split(","), a.if_stale)
        if a.cmd == "lib-check":
            with char_jobs():
                return do_lib_check(cells, regen=not a.no_regen)
        with char_jobs():
            return do_arc(cells)
    except (C.SpecError, EnvError, FileNotFoundError, K.CornerError) as e:
        print(f"views {a.cmd}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
