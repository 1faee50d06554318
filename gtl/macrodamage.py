"""Damaged copies of the six-tap macro gtl_tx6 (issue 46): each case in tests/cases/macro_*.yaml damages
a copy of the good macro and names the check that must catch it.  The copy is made fresh into
build/damage/<case>/ and never stored; the good macro (build/macro/gtl_tx6/) is never touched.

    python -m gtl.macrodamage [CASE ...]     run the cases (all by default); records check 'damage',
                                             subject <case>
Case keys:
    case, why, check, and one of
    ops: [[op, ...], ...]        layout damage on a copy of the built macro GDS (the ops of
                                 klayout/block_damage.py: top-level shapes only, hierarchy kept)
    description: {demo|macro: {dotted.path: value, ...}}
                                 a patch to a COPY of demo/demo.yaml (demo) or macro/gtl_tx6.yaml
                                 (macro), built with gtl.macro.build into build/damage/<case>/; every
                                 path must exist in the original and the value must differ from it
    expect: ...                  macro_deck: the project rule that must be reported -- and the only
                                 one; macro_drc: a kit rule that must be among those reported;
                                 macro_lvs: the nets / pins of which at least one must be named by
                                 the mismatch (a list)
    must: fail | pass            (default fail) pass: the damaged copy must PASS the check (a change
                                 the check must not see: a copy just inside a rule)
    keep: [check, ...]           checks the damaged copy must still pass (the damage is meant for the
                                 named check alone: e.g. connectivity kept -> macro_lvs still matches)
checks: macro_lvs (kit LVS of the copy against the GOOD macro's schematic, gtl.macro.run_lvs),
macro_deck (the project deck in macro mode, gtl.macro.run_deck), macro_drc (kit DRC, gtl.drc.run_drc)
A case counts as caught only when the check fails for the case's own reason, the kept checks pass,
and the good macro passes every check the case runs (its records build/results/<check>/gtl_tx6.json).
Exit codes as every check: 0 all caught, 3 a failure recorded, 2 bad input (nothing recorded).
"""
from __future__ import annotations

import copy
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import yaml

from .env import BUILD, ROOT, EnvError, kit_python

CASES = ROOT / "tests" / "cases"
CHECKS = ("macro_lvs", "macro_deck", "macro_drc")
# an LVS finding a wiring damage cannot cause: a failure that has one is not a catch
LVS_FOREIGN = ("port order", "device parameters")
# The nets, pins and subcircuits that KLayout's cross-reference does not call 'Match' in every circuit
# pair that is not matched (klayout/lvsdb_read.py lists unpaired nets only: a wiring fault on a
# macro leaves every net paired and the damaged ones 'Mismatch').  Run with $PYTHON_EXE.
XREF_SCRIPT = r"""
import json, sys
import klayout.db as kdb
lvs = kdb.LayoutVsSchematic()
lvs.read(sys.argv[1])
x = lvs.xref()
nm = lambda o: o.expanded_name() if o is not None else None
out = []
for cp in x.each_circuit_pair():
    if str(cp.status()) == "Match":
        continue
    c = (cp.first() or cp.second()).name
    for kind, it in (("net", x.each_net_pair), ("pin", x.each_pin_pair), ("subcircuit", x.each_subcircuit_pair)):
        for p in it(cp):
            if str(p.status()) != "Match":
                out.append([c, kind, nm(p.first()), nm(p.second()), str(p.status())])
print(json.dumps(out))
"""


class CaseError(ValueError):
    pass


def cases() -> list[Path]:
    return sorted(CASES.glob("macro_*.yaml"))


def _descr_files() -> dict:
    from . import macro as M
    return {"demo": M.DEMO, "macro": M.SPEC}


def load_case(path: Path) -> dict:
    """The case, checked: bad input raises CaseError before anything runs."""
    try:
        d = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise CaseError(f"{path}: {e}") from None
    name = Path(path).name
    if not isinstance(d, dict) or not {"case", "why", "check"} <= set(d):
        raise CaseError(f"{name}: a macro case needs 'case', 'why' and 'check'")
    if d["check"] not in CHECKS:
        raise CaseError(f"{name}: unknown check '{d['check']}' (known: {', '.join(CHECKS)})")
    if d.get("must", "fail") not in ("fail", "pass"):
        raise CaseError(f"{name}: must is fail or pass, got {d['must']!r}")
    if ("ops" in d) == ("description" in d):
        raise CaseError(f"{name}: give one of 'ops' (a damaged copy of the built GDS) or 'description'")
    if "ops" in d and not (isinstance(d["ops"], list) and d["ops"] and all(isinstance(o, list) and o for o in d["ops"])):
        raise CaseError(f"{name}: ops is a non-empty list of [op, ...]")
    if "description" in d:
        desc = d["description"]
        files = _descr_files()
        if not isinstance(desc, dict) or not desc or not set(desc) <= set(files):
            raise CaseError(f"{name}: description patches {' / '.join(files)} (a mapping), got {desc!r}")
        for which, patch in desc.items():
            if not isinstance(patch, dict) or not patch:
                raise CaseError(f"{name}: description.{which} is a mapping dotted.path -> value")
            try:
                patched(files[which].read_text(), patch)
            except CaseError as e:
                raise CaseError(f"{name}: description.{which}: {e}") from None
    if d.get("must", "fail") == "fail":
        exp = d.get("expect")
        if d["check"] == "macro_lvs" and not (isinstance(exp, list) and exp and all(isinstance(x, str) for x in exp)):
            raise CaseError(f"{name}: a macro_lvs case expects a list of net / pin names the mismatch must name")
        if d["check"] != "macro_lvs" and not isinstance(exp, str):
            raise CaseError(f"{name}: a {d['check']} case expects the rule that must be reported")
    keep = d.get("keep", [])
    if not isinstance(keep, list) or not set(keep) <= set(CHECKS) or d["check"] in keep:
        raise CaseError(f"{name}: keep is a list of other checks among {', '.join(CHECKS)}")
    return d


# ---------------------------------------------------------------------------------- the copies

def _walk(d, path: str):
    """(container, key) of a dotted path in a loaded YAML (list indices as numbers); CaseError if absent."""
    keys = path.split(".")
    cur = d
    for i, k in enumerate(keys):
        last = i == len(keys) - 1
        if isinstance(cur, list):
            if not re.fullmatch(r"\d+", k) or int(k) >= len(cur):
                raise CaseError(f"'{path}': no item {k} (a list of {len(cur)})")
            k = int(k)
        elif not isinstance(cur, dict) or k not in cur:
            raise CaseError(f"'{path}': no key '{k}'")
        if last:
            return cur, k
        cur = cur[k]


def patched(text: str, patch: dict) -> tuple[dict, list[str]]:
    """A patched copy of a description (the original is not changed) and what was changed."""
    d = yaml.safe_load(text)
    out = copy.deepcopy(d)
    notes = []
    for path, value in patch.items():
        c, k = _walk(out, str(path))
        if c[k] == value:
            raise CaseError(f"'{path}' is already {value!r}: the patch damages nothing")
        notes.append(f"{path}: {c[k]!r} -> {value!r}")
        c[k] = value
    return out, notes


def damaged_copy(case: dict, m, work: Path) -> tuple[Path, str]:
    """(the damaged GDS, what was damaged): ops on a copy of the built macro, or the macro built
    from a patched copy of its description."""
    from . import macro as M
    out = work / f"{m.name}.gds"
    out.unlink(missing_ok=True)
    if "ops" in case:
        if not m.gds.is_file():
            raise FileNotFoundError(f"{m.name}: good layout {m.gds} not built (python -m gtl.macro gds)")
        p = subprocess.run([kit_python(), str(ROOT / "klayout" / "block_damage.py"), str(m.gds), m.name, str(out),
                            json.dumps(case["ops"])], capture_output=True, text=True)
        if p.returncode or not out.is_file():
            raise RuntimeError(f"damage script failed: {(p.stderr or p.stdout).strip()[-300:]}")
        return out, f"{len(case['ops'])} op(s) on a copy of {m.gds.name}"
    files = _descr_files()
    paths = {"demo": files["demo"], "macro": files["macro"]}
    notes = []
    for which, patch in case["description"].items():
        d, n = patched(files[which].read_text(), patch)
        dst = work / files[which].name
        head = (f"# DELIBERATE TEST BUG (tests/cases/{case['case']}.yaml): a damaged copy of "
                f"{files[which].relative_to(ROOT)}; {'; '.join(n)}.\n# Written by gtl/macrodamage.py; never a product file.\n")
        dst.write_text(head + yaml.safe_dump(d, sort_keys=False))
        paths[which] = dst
        notes += [f"{files[which].relative_to(ROOT)} {x}" for x in n]
    bad = M.load(paths["macro"], paths["demo"])
    M.build(bad, out=out)
    return out, "built from a copy: " + "; ".join(notes)


# ---------------------------------------------------------------------------------- the checks

def good_record(check: str, name: str, gds: Path | None = None) -> tuple[bool, str]:
    """Whether the good macro passes `check` (its record), and if not why; a record older than the
    good layout `gds` is of an earlier layout."""
    p = BUILD / "results" / check / f"{name}.json"
    if not p.is_file():
        return False, f"no verdict of the good macro ({p}): a catch would prove nothing"
    if not json.loads(p.read_text()).get("ok"):
        return False, f"the good macro fails {check} already: a catch would prove nothing"
    if gds is not None and gds.is_file() and p.stat().st_mtime < gds.stat().st_mtime:
        return False, f"the good macro's {check} record is older than its layout {gds.name} (python -m gtl.macro {check[6:]})"
    return True, ""


def run_check(check: str, m, gds: Path, work: Path) -> dict:
    """One check of a (damaged) layout: {ok, detail, found} -- found: the rules, or the LVS reasons."""
    from . import macro as M
    if check == "macro_lvs":
        r = M.run_lvs(m, gds, work / "lvs", netlist=M.good_netlist(m))   # the GOOD macro's schematic
        pairs = [] if r["ok"] else xref_mismatches(r["lvsdb"])
        shown = [f"{k} {a} (layout) / {b} (schematic) {st}" for c, k, a, b, st in pairs if k != "subcircuit"]
        subs = [f"{a} / {b}" for c, k, a, b, st in pairs if k == "subcircuit"]
        return {"ok": r["ok"], "found": r["reasons"], "pairs": pairs,
                "detail": "kit lvs: " + ("match" if r["ok"] else "; ".join(r["reasons"] + shown)
                                         + (f"; subcircuit(s) not matched (layout / schematic instance, less its X): {', '.join(subs)}" if subs else ""))}
    if check == "macro_deck":
        r = M.run_deck(m, gds, work / "deck")
        rules = ", ".join(f"{k} x{v} at {r['where'][k]}" for k, v in sorted(r["rules"].items()))
        miss = [f"did not run: {x}" for x in r["missing"]]
        return {"ok": r["errors"] == 0 and not miss, "found": sorted(r["rules"]), "missing": miss,
                "detail": "project deck: " + ("; ".join(miss + ([rules] if rules else [])) or
                                              f"0 violations ({', '.join(r['ran'])})")}
    if check == "macro_drc":
        from .drc import run_drc
        r = run_drc(gds, m.name, work / "drc")
        rules = ", ".join(f"{k} x{v}" for k, v in sorted(r["rules"].items()))
        return {"ok": r["errors"] == 0, "found": sorted(r["rules"]),
                "detail": f"kit drc: {r['errors']} errors" + (f" ({rules})" if rules else "")}
    raise CaseError(f"unknown check {check}")


def xref_mismatches(lvsdb) -> list[list]:
    """[circuit, net|pin|subcircuit, layout name, schematic name, status] of every pair not matched."""
    if lvsdb is None:
        return []
    q = subprocess.run([kit_python(), "-c", XREF_SCRIPT, str(lvsdb)], capture_output=True, text=True)
    if q.returncode:
        raise RuntimeError(f"could not read {Path(lvsdb).name}: {(q.stderr or q.stdout).strip()[-200:]}")
    return json.loads(q.stdout.strip().splitlines()[-1])


def _names(text: str, name: str) -> bool:
    return re.search(rf"(?<![\w$]){re.escape(name)}(?!\w)", text) is not None


def verdict(case: dict, r: dict) -> tuple[bool, str]:
    """The named check's result judged for the case's own reason (and only for it)."""
    chk = case["check"]
    if case.get("must", "fail") == "pass":
        return (True, "passes (as it must)") if r["ok"] else (False, "FAILS (it must pass)")
    if r["ok"]:
        return False, "passes (NOT caught)"
    if chk == "macro_lvs":
        # own reason: a net or pin of an expected name not matched (the schematic's name, or the
        # layout's: a pin label); only for it: no other named schematic net or pin is, and no finding
        # a wiring fault cannot cause (port order, device parameters)
        exp = set(case["expect"])
        names = {n for c, k, a, b, st in r["pairs"] if k in ("net", "pin") for n in (a, b) if n}
        names |= {n for x in r["found"] for n in exp if _names(x, n) and not x.startswith(LVS_FOREIGN)}
        others = sorted({b for c, k, a, b, st in r["pairs"] if k in ("net", "pin") and b and b not in exp})
        foreign = [x for x in r["found"] if x.startswith(LVS_FOREIGN)]
        if not names & exp:
            return False, f"fails, but names none of {', '.join(case['expect'])} (NOT caught for its own reason)"
        if others or foreign:
            return False, (f"fails naming {', '.join(sorted(names & exp))} but also for another reason: "
                           + "; ".join(foreign + ([f"nets/pins {', '.join(others)} not matched"] if others else [])))
        return True, f"caught: the mismatch names {', '.join(sorted(names & exp))} and no other net"
    if r.get("missing"):
        return False, "the deck did not run all its rules"
    if case["expect"] not in r["found"]:
        return False, f"fails, but not with {case['expect']} (NOT caught for its own reason)"
    if chk == "macro_deck" and set(r["found"]) != {case["expect"]}:
        return False, f"fails with {case['expect']} and also with {', '.join(x for x in r['found'] if x != case['expect'])}"
    return True, f"caught: {case['expect']} reported"


def run_case(case: dict) -> tuple[bool, str, dict]:
    """(caught, summary, the results per check)."""
    from . import macro as M
    m = M.load()
    for chk in [case["check"], *case.get("keep", [])]:
        ok, why = good_record(chk, m.name, m.gds)
        if not ok:
            return False, why, {}
    work = BUILD / "damage" / case["case"]
    work.mkdir(parents=True, exist_ok=True)
    gds, what = damaged_copy(case, m, work)
    res = {case["check"]: run_check(case["check"], m, gds, work)}
    ok, why = verdict(case, res[case["check"]])
    parts = [f"{case['check']}: {why} -- {res[case['check']]['detail']}"]
    for chk in case.get("keep", []):
        res[chk] = run_check(chk, m, gds, work)
        parts.append(f"{chk} (must still pass): {'passes' if res[chk]['ok'] else 'FAILS'} -- {res[chk]['detail']}")
        ok = ok and res[chk]["ok"]
    return ok, f"{what}. " + " | ".join(parts), res


def run(path: Path, case: dict | None = None) -> dict:
    from .check import record
    case = case or load_case(path)
    t0 = time.time()
    try:
        ok, detail, _ = run_case(case)
    except Exception as e:  # noqa: BLE001 - a case that cannot run is not a catch
        ok, detail = False, f"case could not run: {type(e).__name__}: {e}"
    verb = "passes as it must" if case.get("must", "fail") == "pass" else "caught"
    return record("damage", case["case"], ok, f"gtl_tx6: {verb if ok else 'NOT OK'}: {detail}"[:1500], path,
                  time.time() - t0)


def main(argv=None) -> int:
    from .check import exit_code
    argv = list(argv if argv is not None else sys.argv[1:])
    if argv and argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0
    try:
        loaded = [(p, load_case(p)) for p in cases()]
        names = {c["case"] for _, c in loaded} | {p.stem for p, _ in loaded}
        unknown = [a for a in argv if a not in names]
        if unknown:
            raise CaseError(f"unknown case(s) {', '.join(unknown)}; known: {', '.join(sorted(c['case'] for _, c in loaded))}")
        todo = [(p, c) for p, c in loaded if not argv or p.stem in argv or c["case"] in argv]
        if not todo:
            raise CaseError("no macro cases (tests/cases/macro_*.yaml)")
    except (CaseError, EnvError) as e:
        print(f"macrodamage: error: {e}", file=sys.stderr)
        return 2
    bad = [r for r in (run(p, c) for p, c in todo) if not r["ok"]]
    return exit_code(not bad)


if __name__ == "__main__":
    sys.exit(main())
