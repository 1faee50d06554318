"""Issue 4 views: every check on the LEF and Liberty views catches the damaged copies in
tests/cases/view_*.yaml.  Each copy is made fresh from the committed view by this file (never
stored), the check meant for it is run on the copy, and the verdict is recorded (check 'damage',
subject = case) for the final table.  The good views must pass the same check first, or a catch
proves nothing."""
import json
import re
import shutil
import sys
import time
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import cells as C  # noqa: E402
from gtl import lef, liberty, liberty_check, views  # noqa: E402
from gtl.check import record  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases").glob("view_*.yaml"))


def load(name):
    return yaml.safe_load((ROOT / "tests" / "cases" / f"{name}.yaml").read_text())


def note(case, caught: dict, t0):
    """Record the damage verdict: caught by every check the case names."""
    ok = all(caught.values())
    summ = ", ".join(f"{k}: {'caught' if v else 'MISSED'}" for k, v in caught.items())
    record("damage", case, ok, f"the damage was {'caught' if ok else 'NOT caught'} ({summ})", None, time.time() - t0)
    return ok


# ---------------------------------------------------------------------------------------------- LEF
def damage_lef(case: dict, out: Path) -> Path:
    cell = C.get(case["cell"])
    text = cell.lef.read_text()
    m = re.search(rf"(  PIN {case['pin']}\n.*?  END {case['pin']}\n)", text, re.S)
    assert m, f"no PIN {case['pin']} in {cell.lef}"
    block = m.group(1)
    if "move_um" in case:
        dx, dy = case["move_um"]

        def mv(r):
            x1, y1, x2, y2 = (float(v) for v in r.group(1).split())
            return f"RECT {x1 + dx:.4f} {y1 + dy:.4f} {x2 + dx:.4f} {y2 + dy:.4f} ;"
        new = re.sub(r"RECT ([-\d. ]+) ;", mv, block)
    else:
        new = block.replace("LAYER Metal1 ;", f"LAYER {case['layer']} ;")
    assert new != block
    out.write_text(text.replace(block, new))
    return out


@pytest.mark.parametrize("name", ["view_lef_pin_moved", "view_lef_off_grid", "view_lef_bad_layer"])
def test_lef_damage_caught(name, tmp_path):
    t0 = time.time()
    case = load(name)
    cell = C.get(case["cell"])
    sh = lef.shapes(cell.gds, cell.name)
    assert not lef.check(cell, cell.lef, sh), "the committed LEF fails our checker already"
    bad = damage_lef(case, tmp_path / f"{cell.name}.lef")
    caught = {}
    for chk in case["catch"]:
        if chk == "lef":
            probs = lef.check(cell, bad, sh)
            caught[chk] = bool(probs)
        elif chk == "lef_regen":
            caught[chk] = bad.read_text() != lef.lef_text(cell, sh)
        elif chk == "lef_openroad":
            ok_good, _ = lef.openroad_read([cell.lef])
            assert ok_good, "openroad warns on the committed LEF already"
            ok, _ = lef.openroad_read([bad])
            caught[chk] = not ok
    assert note(case["case"], caught, t0), caught


# ---------------------------------------------------------------------------------------------- Liberty
def lib_copy(tmp: Path) -> dict:
    out = {}
    for k in views.CORNERS:
        p = liberty.lib_path(k)
        assert p.is_file(), f"no committed {p} (run `make lib`)"
        out[k] = tmp / p.name
        shutil.copy(p, out[k])
    return out


def cell_span(text: str, cell: str):
    a = text.index(f"\n  cell ({cell}) {{\n") + 1
    b = text.index("\n  }\n", a) + 5
    return a, b


def halve(text: str, cell: str, table: str, index, factor) -> str:
    a, b = cell_span(text, cell)
    grp = text[a:b]
    t = grp.index(f"{table} (")
    v = grp.index("values (", t)
    rows_end = grp.index(");", v)
    rows = grp[v:rows_end]
    quoted = re.findall(r'"([^"]*)"', rows)
    i, j = index
    nums = quoted[i].split(", ")
    nums[j] = f"{float(nums[j]) * factor:.6g}"
    new_row = ", ".join(nums)
    k = rows.index(f'"{quoted[i]}"')
    rows2 = rows[:k] + f'"{new_row}"' + rows[k + len(quoted[i]) + 2:]
    return text[:a] + grp[:v] + rows2 + grp[rows_end:] + text[b:]


def test_lib_delay_halved_caught(tmp_path):
    case = load("view_lib_delay_halved")
    allok = True
    for n, d in enumerate(case["damages"]):
        t0 = time.time()
        cell = C.get(d["cell"])
        assert not views.fresh(cell), f"{cell.name}: the committed Liberty is stale already: {views.fresh(cell)}"
        sub = tmp_path / f"d{n}"
        sub.mkdir()
        paths = lib_copy(sub)
        p = paths[d["corner"]]
        p.write_text(halve(p.read_text(), cell.name, d["table"], d["index"], d["factor"]))
        caught = {}
        for chk in d["catch"]:
            if chk == "lib_fresh":
                caught[chk] = bool(views.fresh(cell, paths))
            elif chk == "lib_regen":
                assert not views.regen_diff(cell), "the committed Liberty differs from a re-characterisation already"
                caught[chk] = d["corner"] in views.regen_diff(cell, paths)
            elif chk == "arc":
                assert tuple(d["index"]) == views.ARC_POINT, "the case must damage the re-simulated point"
                ok_good, _, _ = views.arc_check(cell, d["corner"])
                assert ok_good, "the committed Liberty fails the arc re-simulation already"
                ok, _, _ = views.arc_check(cell, d["corner"], p)
                caught[chk] = not ok
        allok &= note(f"{case['case']}_{cell.name}_{d['corner']}", caught, t0)
    assert allok


def _caps(lines):
    return [i for i, ln in enumerate(lines) if re.match(r"C\d+ \S+ \S+ \S+$", ln)]


def test_lib_netlist_changed_caught(tmp_path):
    case = load("view_lib_netlist_changed")
    t0 = time.time()
    cell = C.get(case["cell"])
    rec = json.loads(views.MANIFEST.read_text())["cells"][cell.name]["netlist"]
    net = views.netlist(cell)
    assert views.netlist_changed(rec, net) is None, "the build's netlist differs from the manifest already"
    lines = net.read_text().split("\n")
    idx = _caps(lines)
    assert len(idx) >= 3, f"{net}: too few coupling capacitors to damage"
    caps = [lines[i].split() for i in idx]
    # Magic-like rerun: reversed order, nodes swapped, one value off in the 6th digit
    rer = list(reversed([[f"C{k}", c[2], c[1], c[3]] for k, c in enumerate(caps)]))
    v = rer[0][3]
    mv = re.match(r"([\d.eE+-]+)(\w*)", v)
    rer[0][3] = f"{float(mv.group(1)) * (1 + 2e-6):.6g}{mv.group(2)}"
    a = list(lines)
    for i, c in zip(idx, rer):
        a[i] = " ".join(c)
    p1 = tmp_path / "reordered.spice"
    p1.write_text("\n".join(a))
    # damage: one capacitor scaled
    b = list(lines)
    c = b[idx[1]].split()
    m = re.match(r"([\d.eE+-]+)(\w*)", c[3])
    c[3] = f"{float(m.group(1)) * case['scale']:.6g}{m.group(2)}"
    b[idx[1]] = " ".join(c)
    p2 = tmp_path / "scaled.spice"
    p2.write_text("\n".join(b))
    false_alarm = views.netlist_changed(rec, p1)
    assert false_alarm is None, f"a Magic-like rerun of the same layout is reported as changed: {false_alarm}"
    why = views.netlist_changed(rec, p2)
    assert note(case["case"], {"lib_fresh": bool(why)}, t0), "a capacitor scaled by 2 % is not caught"


def test_lib_structure_damage_caught(tmp_path):
    case = load("view_lib_structure")
    corner = case["corner"]
    good = liberty.lib_path(corner)
    allc = C.all_cells()
    assert not liberty_check.struct(good, corner, allc), "the committed Liberty fails the structural check"
    ok_sta, log = liberty_check.sta([good], allc)
    assert ok_sta, log
    allok = True
    for e in case["edits"]:
        t0 = time.time()
        text = good.read_text()
        a, b = cell_span(text, e["cell"])
        grp = text[a:b]
        old, new = e["edit"]
        assert old in grp, f"{e['name']}: '{old}' not in cell {e['cell']}"
        bad = tmp_path / f"{e['name']}.lib"
        bad.write_text(text[:a] + grp.replace(old, new, 1) + text[b:])
        caught = {}
        for chk in e["catch"]:
            if chk == "lib_struct":
                caught[chk] = bool(liberty_check.struct(bad, corner, allc))
            elif chk == "lib_sta":
                caught[chk] = not liberty_check.sta([bad], allc)[0]
        allok &= note(f"{case['case']}_{e['name']}", caught, t0)
    assert allok


# ---------------------------------------------------------------------------------------------- characteriser
def test_char_accuracy_criterion_fails_on_scaled_kit(tmp_path):
    from gtl import char, char_kit, charspec as S
    from gtl.liberty_read import parse_file
    t0 = time.time()
    case = load("view_char_kit_scaled")
    res = char_kit.arcs_only([S.kit_cell(case["cell"])], case["corner"])      # what CI's check runs
    rows = char_kit.compare(res, case["corner"])
    assert all(r["ok"] for r in rows if r["timing"]), "the characteriser fails against the real kit Liberty"
    src = char.kit_path(f"libs.ref/sg13g2_stdcell/lib/{char.LIB_CORNERS[case['corner']]['kitlib']}").read_text()
    a = src.index(f"cell ({case['cell']})")
    b = src.index("\n  cell (", a + 10)
    grp = src[a:b]

    def scale_table(m):
        head, vals = m.group(0).split("values (", 1)
        vals = re.sub(r'"([^"]*)"', lambda q: '"' + ", ".join(f"{float(x) * case['scale']:.6g}"
                                                           for x in q.group(1).split(",")) + '"', vals)
        return head + "values (" + vals

    for kind in char_kit.TIMING:
        grp = re.sub(rf"{kind} \(\w+\) {{.*?\n\s*}}", scale_table, grp, flags=re.S)
    bad = tmp_path / "kit_scaled.lib"
    bad.write_text(src[:a] + grp + src[b:])
    parse_file(bad)
    rows = char_kit.compare(res, case["corner"], kitlib=bad)
    caught = {"char_accuracy": any(r["ok"] is False for r in rows)}
    assert note(case["case"], caught, t0), rows


def test_every_view_case_is_exercised():
    names = {p.stem for p in CASES}
    used = {"view_lef_pin_moved", "view_lef_off_grid", "view_lef_bad_layer", "view_lib_delay_halved",
            "view_lib_structure", "view_char_kit_scaled", "view_lib_netlist_changed"}
    assert names == used, f"cases without a test, or tests without a case: {names ^ used}"


def footprint_problems(footprints: dict, signatures: dict) -> list:
    """Cells whose Liberty footprint does not group exactly the drives of one function: a footprint
    shared by two functions (the resizer would swap one for the other), or one function under two
    footprints (the resizer could not swap its drives).  footprints: {cell: footprint};
    signatures: {cell: what a swap must keep (pins and their directions, the Liberty function)}."""
    probs = []
    for a in footprints:
        for b in footprints:
            if a < b:
                same_fp, same_sig = footprints[a] == footprints[b], signatures[a] == signatures[b]
                if same_fp and not same_sig:
                    probs.append(f"{a} and {b} share footprint {footprints[a]} but differ in function or pins")
                if same_sig and not same_fp:
                    probs.append(f"{a} ({footprints[a]}) and {b} ({footprints[b]}): one function, two footprints")
    return probs


def _signature(cell):
    lib = cell.spec.get("liberty") or {}
    return json.dumps({"pins": cell.pins, "function": cell.function,
                       **{k: lib.get(k) for k in ("ff", "latch", "functions")}}, sort_keys=True)


def footprint_blame(footprints: dict, signatures: dict) -> dict:
    """{cell: why its footprint is wrong}: in a footprint shared by cells of several functions, the
    cells of the function fewer of them have (all of them on a tie); in a function whose drives sit
    under several footprints, the cells under the footprint fewer of them use (all on a tie)."""
    from collections import Counter
    blame = {}
    for group_of, key_of, say in ((footprints, signatures, "shares footprint {g} with {o}, of another function"),
                                  (signatures, footprints, "one function, its drives under footprints {k}")):
        for g in set(group_of.values()):
            members = sorted(c for c in group_of if group_of[c] == g)
            n = Counter(key_of[c] for c in members)
            if len(n) < 2:
                continue
            top = max(n.values())
            lead = [k for k, v in n.items() if v == top]
            for c in members:
                if len(lead) > 1 or key_of[c] not in lead:
                    others = ", ".join(x for x in members if key_of[x] != key_of[c])
                    blame.setdefault(c, say.format(g=footprints[c], o=others, k=", ".join(sorted(set(
                        footprints[x] for x in members)))))
    return blame


def footprint_verdicts(by_corner: dict, signatures: dict, table: dict, path) -> dict:
    """{cell: (ok, summary)}: each cell's cell_footprint at each corner a figure (item
    cell_footprint@<corner>, its value the footprint's name; a row lists it as
    `footprint: `<cell>/cell_footprint@<corner> = <name>``); a cell missing from a corner's Liberty
    or without a footprint there cannot be judged (fatal)."""
    from gtl.notmet import Figure, verdict
    out = {}
    blame = {corner: footprint_blame({c: f for c, f in fp.items() if f is not None},
                                     {c: signatures[c] for c in fp if fp[c] is not None})
             for corner, fp in by_corner.items()}
    for cell in signatures:
        figs, fatal = [], []
        for corner, fp in by_corner.items():
            if fp.get(cell) is None:
                fatal.append(f"{corner}: no cell_footprint in the Liberty")
                continue
            why = blame[corner].get(cell)
            figs.append(Figure(f"cell_footprint@{corner}", fp[cell], why is None,
                               f"cell_footprint {fp[cell]}" + (f": {why}" if why else "")))
        out[cell] = verdict(cell, figs, fatal, table, path)[:2]
    return out


def test_footprints_group_the_drives_of_one_function():
    """Every committed Liberty: the cells sharing a cell_footprint are the drives of one function
    (gtl_inv_1..8, gtl_dfrbp_1/_2, gtl_dfrbpq_1/_2), and no two functions share one (issue 18).  A
    cell's footprint at a corner that NOT_MET.md lists with its value
    (`footprint: `<cell>/cell_footprint@<corner> = <name>``) is a listed miss; that figure met, or any
    other footprint problem, fails."""
    from gtl.notmet import listed
    path = ROOT / "NOT_MET.md"
    table = listed(path, "footprint")
    cells = C.all_cells()
    sig = {n: _signature(c) for n, c in cells.items()}
    by_corner = {}
    for corner in views.CORNERS:
        groups = views.committed_groups(corner)
        assert set(groups) == set(cells), f"{corner}: Liberty cells {sorted(groups)} vs the descriptions"
        by_corner[corner] = {n: (re.search(r'cell_footprint : "([^"]+)"', g) or [None, None])[1]
                             for n, g in groups.items()}
    res = footprint_verdicts(by_corner, sig, table, path)
    assert all(ok for ok, _ in res.values()), {c: s for c, (ok, s) in res.items() if not ok}
    assert by_corner["tt25"]["gtl_dfrbp_1"] == by_corner["tt25"]["gtl_dfrbp_2"]
    assert by_corner["tt25"]["gtl_dfrbpq_1"] == by_corner["tt25"]["gtl_dfrbpq_2"]


FP_CASES = yaml.safe_load((ROOT / "tests" / "cases" / "ci_listed_misses.yaml").read_text())["footprint"]


@pytest.mark.parametrize("case", FP_CASES["cases"], ids=lambda c: c["name"])
def test_footprint_listed_miss_is_its_own_figure_only(tmp_path, case):
    """tests/cases/ci_listed_misses.yaml, footprint: the row lists gtl_sdfrbp_1's footprint at tt25 as
    the plain flops' (gtl_dfrbp); made-up footprints at two corners."""
    from gtl.notmet import listed
    nm = tmp_path / "NOT_MET.md"
    nm.write_text("| figure | target | measured | where |\n|---|---|---|---|\n"
                  + (FP_CASES["row"] + "\n" if case.get("listed", True) else ""))
    sig = {c: s for c, s in FP_CASES["signatures"].items()}
    by_corner = {k: {**FP_CASES["footprints"], **(case.get("set") or {}).get(k, {})} for k in ("tt25", "ss125")}
    for k, cells in (case.get("drop") or {}).items():
        for c in cells:
            by_corner[k][c] = None
    res = footprint_verdicts(by_corner, sig, listed(nm, "footprint"), nm)
    bad = {c: s for c, (ok, s) in res.items() if not ok}
    assert sorted(bad) == sorted(case["fails"]), (case["name"], bad)
    for c, text in (case.get("says") or {}).items():
        assert text in res[c][1], (case["name"], res[c])


def test_footprint_rule_catches_a_shared_and_a_split_footprint():
    sig = {"a_1": "f", "a_2": "f", "b_1": "g"}
    assert footprint_problems({"a_1": "A", "a_2": "A", "b_1": "B"}, sig) == []
    # one function's drives under two footprints, each order of the pair
    for fp in ({"a_1": "A", "a_2": "A2", "b_1": "B"}, {"a_1": "A2", "a_2": "A", "b_1": "B"}):
        p = footprint_problems(fp, sig)
        assert len(p) == 1 and "one function, two footprints" in p[0]
    # two functions under one footprint (the scan flop under the plain flop's, as before issue 18)
    p = footprint_problems({"a_1": "A", "a_2": "A", "b_1": "A"}, sig)
    assert len(p) == 2 and all("share footprint A" in x for x in p)
