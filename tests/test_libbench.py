"""Issue 12: the independent Liberty check (gtl/libbench).

* It imports nothing from the characteriser (gtl/char.py, char_seq.py, charspec.py).
* Its own logic model, gate and table lookup, with cases just past and just inside.
* The damaged Liberty copies of tests/cases/libbench_mutations.yaml: each made in memory from the
  committed Liberty, compared with the bench's results of `make lib-bench` (build/libbench, no new
  simulation); each must add a failing entry under its key (or, just inside, none).  Verdicts are
  recorded (check 'damage', subject <case>_<name>)."""
import ast
import json
import math
import re
import sys
import time
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import cells as C  # noqa: E402
from gtl.check import record  # noqa: E402
from gtl.liberty_read import parse_file  # noqa: E402
from gtl.libbench import bench as B  # noqa: E402
from gtl.libbench import compare, logic  # noqa: E402
from gtl.libbench.__main__ import evaluate, not_met_items  # noqa: E402

CASE = ROOT / "tests" / "cases" / "libbench_mutations.yaml"


# ------------------------------------------------------------------------------------ independence
def test_imports_nothing_from_the_characteriser():
    for f in sorted((ROOT / "gtl" / "libbench").glob("*.py")):
        tree = ast.parse(f.read_text())
        for node in ast.walk(tree):
            names = []
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                mod = node.module or ""
                names = [mod] + [f"{mod}.{a.name}" if mod else a.name for a in node.names]
            bad = [n for n in names if n.split(".")[-1] in {"char", "char_seq", "charspec"}]
            assert not bad, f"{f.name} imports {bad} (the bench must share no code with the characteriser)"


# ------------------------------------------------------------------------------------ logic model
def test_expressions():
    E = logic.Expr
    assert E("(D*!SCE)+(SCD*SCE)")({"D": 1, "SCE": 0, "SCD": 0}) == 1
    assert E("(D*!SCE)+(SCD*SCE)")({"D": 1, "SCE": 1, "SCD": 0}) == 0
    assert E("A ^ B")({"A": 1, "B": 1}) == 0 and E("A ^ B")({"A": 1, "B": 0}) == 1
    assert E("!D0 & !D1 & CLK")({"D0": 0, "D1": 0, "CLK": 1}) == 1
    assert E("A B")({"A": 1, "B": 0}) == 0                   # juxtaposition is AND
    assert E("A'")({"A": 1}) == 0
    with pytest.raises(logic.LogicError):
        E("A & ")
    with pytest.raises(logic.LogicError):
        E("A # B")


def test_states_events_and_paths():
    ff = logic.CellLogic.of(C.get("gtl_dfrbp_1"))
    sts = ff.states()
    assert len(sts) == 12                    # 8 with the reset released, 4 cleared (IQ = 0)
    ev = ff.events()
    assert len(ev) == 36 and sum(1 for e in ev if e.moves) == 6
    for st in sts:                           # every state reachable from the cleared start
        s = ff.start()
        for pin, val in ff.path(st):
            s = ff.step(s, pin, val)
        assert s == st
    la = logic.CellLogic.of(C.get("gtl_sermux2_1"))
    assert len(la.states()) == 12            # CLK = 0: the latch follows D1; CLK = 1: 8
    # the latch holds while CLK = 1 and captures at the rising edge
    s = la.settle({"CLK": 0, "D0": 0, "D1": 1, "IQ": 0})
    assert s["IQ"] == 1
    s = la.step(s, "CLK", 1)
    s = la.step(s, "D1", 0)
    assert s["IQ"] == 1 and la.out(s)["Z"] == 1


# ------------------------------------------------------------------------------------ the gate
@pytest.mark.parametrize("lib,bench,ok", [
    (1.0495, 1.0, True), (1.0505, 1.0, False),       # rel 5 %: just inside, just past (over)
    (0.9505, 1.0, True), (0.9495, 1.0, False),       # ... and under
    (float("nan"), 1.0, False), (1.0, float("nan"), False)])
def test_within_each_side(lib, bench, ok):
    assert compare.within(lib, bench, {"rel": 0.05, "abs": 0.0})[0] is ok


def test_within_abs_and_interpolation():
    assert compare.within(1.0 + 0.05 + 0.0019, 1.0, {"rel": 0.05, "abs": 0.002})[0]
    assert not compare.within(1.0 + 0.05 + 0.0021, 1.0, {"rel": 0.05, "abs": 0.002})[0]
    assert compare.within(1.079, 1.0, {"rel": 0.05}, extra=0.03)[0]
    assert not compare.within(1.081, 1.0, {"rel": 0.05}, extra=0.03)[0]


def test_tolerances_stated_with_reasons():
    t = compare.tolerances()
    for e in ("delay", "transition", "power", "leakage", "capacitance", "setup", "hold", "recovery", "removal",
              "min_pulse_width"):
        assert e in t and t[e].get("why"), f"{e}: no tolerance or no reason"
    assert t["min_pulse_width"]["under"] < 0.10       # a width 10 % under the limit must fail
    assert t["delay"]["rel"] < 0.5 and t["power"]["rel"] < 0.5   # a factor of 2 must fail


def _not_met_with(text: str, rows: list[str]) -> str:
    """NOT_MET.md's text with more table rows at the end of its table."""
    return text.rstrip("\n") + "\n" + "".join(r + "\n" for r in rows)


def test_not_met_items_named(tmp_path):
    """Every lib_bench figure NOT_MET.md names is an item of a cell at a corner of the Liberty
    (<pin>[<-<pin>]/<entry>/<table>@<corner>), with a signed range (Liberty - bench in allowed
    differences); the parser reads the keys of a row, two at a time."""
    from gtl import corners as K
    items = not_met_items(ROOT / "NOT_MET.md")
    cells = set(C.all_cells())
    for (cell, item), L in items.items():
        m = re.fullmatch(r"([^/<]+)(?:<-([^/]+))?/(\w+)/(\w+)@(\w+)", item)
        assert m and cell in cells and m[5] in K.corner_set("liberty"), (cell, item)
        assert m[3] in ("delay", "transition", "sense", "power", "leakage", "capacitance", "setup", "hold",
                        "recovery", "removal", "min_pulse_width"), item
        assert L.op == "in" and abs(L.value[0]) >= 1, (item, "a failing entry is past +-1 allowed difference")
    f = tmp_path / "NOT_MET.md"
    f.write_text(_not_met_with((ROOT / "NOT_MET.md").read_text(),
                               ["| x (lib_bench: `gtl_inv_1/Y<-A/delay/cell_rise@tt25 in 1..2`, "
                                "`gtl_xor2_1/-/leakage/leakage_power@ss125 in -3..-1`) | t | m | w |"]))
    assert set(not_met_items(f)) == set(items) | {("gtl_inv_1", "Y<-A/delay/cell_rise@tt25"),
                                                   ("gtl_xor2_1", "-/leakage/leakage_power@ss125")}


# ------------------------------------------------------------------------------------ mutations
def _bench(cell, corner):
    f = B.OUT / corner / f"{cell}.json"
    if not f.is_file():
        pytest.fail(f"no bench result {f}: run `make lib-bench` first")
    return json.loads(f.read_text())


def _select(lib, m):
    cell = lib.group("cell", m["cell"])
    assert cell is not None, m
    if m["group"] == "leakage_power":
        gs = [g for g in cell.all("leakage_power") if g.attr("when") == m["when"]]
    elif m["group"] == "pin":
        gs = [cell.group("pin", m["pin"])]
    else:
        pin = cell.group("pin", m["pin"])
        assert pin is not None, m
        gs = [g for g in pin.all(m["group"])
              if all(g.attr(k) == m[k] for k in ("related_pin", "timing_type", "when") if k in m)]
    assert len(gs) == 1, f"{m['name']}: {len(gs)} groups match"
    return gs[0]


def _table(g, name):
    t = g.group(name)
    assert t is not None, name
    return t


def _set_values(t, fn):
    """Apply fn(i, j, value) to every entry of table t's values."""
    for n, (name, args, line) in enumerate(t.cattrs):
        if name == "values":
            rows = [[float(x) for x in r.split(",") if x.strip()] for r in args]
            new = [", ".join(f"{fn(i, j, v):.6g}" for j, v in enumerate(r)) for i, r in enumerate(rows)]
            t.cattrs[n] = (name, new, line)
            return
    raise AssertionError("no values")


def _scale(t, f):
    _set_values(t, lambda i, j, v: v * f)


def _set_attr(g, name, value):
    for n, (a, v, line) in enumerate(g.attrs):
        if a == name:
            g.attrs[n] = (a, value, line)
            return
    g.attrs.append((name, value, 0))


def _findings(lib, m, bench):
    return compare.check(lib, bench, logic.CellLogic.of(C.get(m["cell"])))


def _ident(f):
    return (f.key, f.what, f.where.split("; charged")[0])


def mutate(lib, m, bench, base):
    op = m["op"]
    g = None if op == "swap_types" else _select(lib, m)
    if op == "scale":
        _scale(_table(g, m["table"]), m["factor"])
    elif op == "swap":
        a, b = (_table(g, n) for n in m["tables"])
        a.kind, b.kind = b.kind, a.kind
    elif op == "set":
        _set_attr(g, m["attr"], m["value"])
    elif op == "swap_types":
        pin = lib.group("cell", m["cell"]).group("pin", m["pin"])
        t1, t2 = m["types"]
        g1 = [x for x in pin.all("timing") if x.attr("timing_type") == t1]
        g2 = [x for x in pin.all("timing") if x.attr("timing_type") == t2]
        assert len(g1) == 1 and len(g2) == 1
        _set_attr(g1[0], "timing_type", t2)
        _set_attr(g2[0], "timing_type", t1)
    elif op == "min_case":
        rel = m["related_pin"]
        out = m["pin"]
        ev = [e for e in bench["events"] if e["pin"] == rel and out in e["moves"] and e["pt"] == "g00"
              and e["moves"][out] == (1 if m["table"] == "cell_rise" else -1)]
        ds = [e["delay"][out] for e in ev]
        assert len(ds) >= 2 and max(ds) > 1.1 * min(ds), f"{m['name']}: the cases do not differ ({ds})"
        _scale(_table(g, m["table"]), min(ds) / max(ds))
    elif op == "scale_to_bench":
        t = _table(g, m["table"])
        idx = t.floats("index_1")
        rise = 1 if m["table"] == "rise_constraint" else 0
        cs = [c for c in bench["constraints"] if c["kind"] == "mpw" and c["x"] == m["pin"] and c["x_rise"] == rise]
        by = {}
        for c in cs:
            by[c["tag"]] = max(by.get(c["tag"], 0.0), c["value"] * 1e9)
        want = {}
        for c in cs:
            i = min(range(len(idx)), key=lambda k: abs(idx[k] - c["cslew"] * 1e9))
            if abs(idx[i] - c["cslew"] * 1e9) < 1e-6 and c["tag"] == "s0":
                w = by[c["tag"]]
                if m.get("side") == "over":        # the pessimistic limit: (1 + over) x bench + abs
                    tl = compare.tolerances()["min_pulse_width"]
                    w = w * (1 + tl["over"]) + tl.get("abs", 0.0)
                want[i] = m["factor"] * w
        assert want, f"{m['name']}: no bench pulse width at a table point"
        _set_values(t, lambda i, j, v: want.get(j if len(idx) > 1 and i == 0 else i, v))
    elif op == "edge":
        fs = [f for f in _table_findings(base, m) if f.ok]
        fs = [f for f in fs if not math.isnan(f.limit) and f.lib]
        assert fs, f"{m['name']}: no passing entry of {m['table']} to move"
        at = m["at"]
        up = m["side"] == "up"
        # the scale at which the first compared point reaches `at` x its allowance
        cands = []
        for f in fs:
            target = f.bench + (at * f.limit if up else -at * f.limit)
            s = target / f.lib
            if s > 0:
                cands.append(s)
        s = min(cands) if up else max(cands)
        if m["group"] == "leakage_power":
            _set_attr(g, "value", f"{float(g.attr('value')) * s:.6g}")
        elif m["group"] == "pin":
            _set_attr(g, m["table"], f"{float(g.attr(m['table'])) * s:.6g}")
        else:
            _scale(_table(g, m["table"]), s)
    else:
        raise AssertionError(f"unknown op {op}")


def _table_findings(base, m):
    """The compared points of the mutated table."""
    if m["group"] == "leakage_power":
        return [f for f in base if f.entry == "leakage" and f.what == f"when {m['when']}"]
    if m["group"] == "internal_power":
        return [f for f in base if f.entry == "power" and f"{m['pin']}:{m['table']}" in f.what]
    if m["group"] == "pin":
        return [f for f in base if f.entry == "capacitance" and f.pin == m["pin"] and f.what == m["table"]]
    return [f for f in base if f.what.startswith(f"{m['pin']} ") and f" {m['table']}" in f.what
            and all(m[k] in f.what for k in ("related_pin", "timing_type") if k in m)]


def test_mutations_caught():
    d = yaml.safe_load(CASE.read_text())
    assert d["kind"] == "libbench"
    fails = []
    for m in d["mutations"]:
        t0 = time.time()
        bench = _bench(m["cell"], m["corner"])
        libp = B.lib_path(m["corner"])
        base = _findings(parse_file(libp), m, bench)
        before = {_ident(f) for f in base if not f.ok}
        lib = parse_file(libp)
        mutate(lib, m, bench, base)
        after = _findings(lib, m, bench)
        new = [f for f in after if not f.ok and _ident(f) not in before]
        if m["catch"] == "none":
            ok = not new
            summ = ("the just-inside copy passed" if ok else
                    f"the just-inside copy FAILED: {new[0].line()}")
        else:
            hit = [f for f in new if f.key == m["catch"]]
            ok = bool(hit)
            summ = (f"caught by lib_bench: {hit[0].line()}" if ok else
                    f"NOT caught under {m['catch']} (new failures: {[f.key for f in new]})")
        record("damage", f"{d['case']}_{m['name']}", ok, summ, None, time.time() - t0)
        if not ok:
            fails.append(f"{m['name']}: {summ}")
    assert not fails, "\n".join(fails)


# ------------------------------------------------------------------------------------ the verdict
def _check_with(tmp_path, text, lib_dir=None, cells=()):
    import subprocess
    nm = tmp_path / "NOT_MET.md"
    nm.write_text(text)
    return subprocess.run([sys.executable, "-m", "gtl.libbench", "check", "--not-met", str(nm),
                           "--lib-dir", str(lib_dir or ROOT / "lib"), "--report", str(tmp_path / "r.md")]
                          + (["--cells", *cells] if cells else []), cwd=ROOT, capture_output=True, text=True)


def _libs_with_inv1_delay_doubled(tmp_path, tables=("cell_rise",)) -> Path:
    """A copy of the three Liberty files with gtl_inv_1's A->Y tables (cell_rise) doubled at tt25 (a
    deliberate test bug, written to a copy only)."""
    import re
    d = tmp_path / "lib"
    d.mkdir(parents=True)
    for f in (ROOT / "lib").glob("*.lib"):
        text = f.read_text()
        if f.name == B.lib_path("tt25").name:
            for tab in tables:
                a = text.index("cell (gtl_inv_1)")
                v = text.index("values", text.index(tab, a))
                c = text.index(");", v)
                vals = re.sub(r"[-+0-9.eE]+(?=[,\"])", lambda m: f"{float(m.group(0)) * 2:.6g}", text[v:c])
                text = text[:v] + vals + text[c:]
        (d / f.name).write_text(text)
    return d


ITEM = "Y<-A/delay/cell_rise@tt25"


def _doubled_range(bad):
    """The least and greatest value (Liberty - bench, in allowed differences) of the failing points of
    gtl_inv_1's doubled tt25 cell_rise, from the findings themselves."""
    fs = [f for f in evaluate(bad, ["gtl_inv_1"], ["tt25"])[("gtl_inv_1", "tt25")] if f.item == ITEM and not f.ok]
    assert len(fs) >= 2, "the doubled table fails at several points"
    vals = sorted(f.excess for f in fs)
    assert vals[0] < vals[-1] and vals[0] > 1
    return vals[0], vals[-1]


def test_verdict_follows_not_met(tmp_path):
    """tests/cases/ci_listed_misses.yaml, lib_bench: gtl_inv_1's tt25 cell_rise doubled in a copy of the
    Liberty.  With today's list it passes on today's Liberty and fails on the copy; a row whose range
    holds every failing point's value passes it as a listed miss; a range one step (0.001) short at
    its top or at its bottom fails (worse); the row on today's Liberty fails as met now; a crash (the
    copy's Liberty garbled) fails with the row; the same row at ffm40, a corner CI does not compare,
    leaves the tt25 failure unexcused; the cell_fall table of the same arc failing beside the listed
    cell_rise fails."""
    text = (ROOT / "NOT_MET.md").read_text()
    p = _check_with(tmp_path, text)
    assert p.returncode == 0, p.stdout + p.stderr
    bad = _libs_with_inv1_delay_doubled(tmp_path)
    lo, hi = _doubled_range(bad)
    row = lambda item, a, b: f"| inv_1 delay (lib_bench: `gtl_inv_1/{item} in {a:.3f}..{b:.3f}`) | t | m | w |"
    a, b = math.floor(lo * 1000) / 1000, math.ceil(hi * 1000) / 1000
    libs = {"doubled": bad, "today": ROOT / "lib", "garbled": _garbled(tmp_path),
            "doubled_both": _libs_with_inv1_delay_doubled(tmp_path / "both", tables=("cell_rise", "cell_fall"))}
    for case in CASES_LM["lib_bench"]:
        lib = libs[case["lib"]]
        a_, b_ = a + case.get("lo_step", 0) * 0.001, b + case.get("hi_step", 0) * 0.001
        item = ITEM.replace("@tt25", "@" + case.get("corner", "tt25"))
        rows = [row(item, a_, b_)] if case.get("listed", True) else []
        p = _check_with(tmp_path, _not_met_with(text, rows), lib, cells=["gtl_inv_1"])
        assert p.returncode == case["rc"], (case["name"], p.stdout[-3000:], p.stderr[-2000:])
        for t in case["says"]:
            assert t in p.stdout + p.stderr, (case["name"], t, p.stdout[-3000:], p.stderr[-2000:])


CASES_LM = yaml.safe_load((ROOT / "tests" / "cases" / "ci_listed_misses.yaml").read_text())


def _garbled(tmp_path) -> Path:
    """A copy of the Liberty files with the tt25 one cut in half (the check cannot run)."""
    d = tmp_path / "garbled"
    d.mkdir(exist_ok=True)
    for f in (ROOT / "lib").glob("*.lib"):
        t = f.read_text()
        (d / f.name).write_text(t[:len(t) // 2] if f.name == B.lib_path("tt25").name else t)
    return d


# ------------------------------------------------------------------------------------ more gates
@pytest.mark.parametrize("drift,settled", [(0.019, True), (0.021, False), (-0.021, False)])
def test_leakage_settled_gate(drift, settled):
    """A state's leakage counts as settled when the mean over the last LEAK_AVG and the one before
    agree within LEAK_SETTLED (2 %): just inside passes, just past on either side does not."""
    import numpy as np
    t = np.linspace(0.0, B.LEAK_T, 20001)
    p = np.where(t < B.LEAK_T - B.LEAK_AVG, 500e-12 * (1 + drift), 500e-12)
    data = {"time": t, "i(vs)": -p / 1.2, "v(A)": np.zeros_like(t), "i(vi_A)": np.zeros_like(t)}
    r = B._leak(data, {"vdd": 1.2, "inputs": ["A"]})
    assert r["settled"] is settled and abs(r["power"] - 500e-12) < 1e-15


@pytest.mark.parametrize("fj,fails", [(0.29, False), (0.31, True)])
def test_no_group_threshold(fj, fails):
    """An input edge that moves no output and has no internal_power group fails once it costs more
    than the power tolerance's absolute term (0.3 fJ): gtl_sermux2_1's D0 edges with CLK high,
    against a copy of the Liberty whose D0 pin has lost its internal_power groups."""
    bench = json.loads(json.dumps(_bench("gtl_sermux2_1", "tt25")))
    lib = parse_file(B.lib_path("tt25"))
    pin = lib.group("cell", "gtl_sermux2_1").group("pin", "D0")
    assert pin.all("internal_power"), "the committed Liberty has no D0 power group to take away"
    pin.groups = [g for g in pin.groups if g.kind != "internal_power"]
    lg = logic.CellLogic.of(C.get("gtl_sermux2_1"))
    n = 0
    for e in bench["events"]:
        if e["pin"] == "D0" and not e["moves"]:
            e["energy"] = fj * 1e-15
            n += 1
    assert n
    after = [f for f in compare.check(lib, bench, lg) if "no internal_power group" in f.what
             and f.key == "gtl_sermux2_1/D0/power"]
    assert after and (not all(f.ok for f in after)) is fails


def test_nothing_measured_fails():
    """A bench that measured nothing cannot pass a cell: every Liberty entry is then unmatched."""
    empty = {"cell": "gtl_inv_1", "corner": "tt25", "events": [], "leak": [], "constraints": []}
    fs = compare.check(B.lib_path("tt25"), empty, logic.CellLogic.of(C.get("gtl_inv_1")))
    assert fs and not any(f.ok for f in fs)
