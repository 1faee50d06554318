"""report_fresh of reports/logic_vs_kit.md without regenerating it (proofs/fresh.py, run by
proofs/timing.py --fresh).

The gate has three terms, each with cases just past and just inside its limit and a garbled input:
  * the inputs' prints: an extracted netlist value moved 1.2 x NETLIST_RTOL fails, 0.8 x passes; a
    changed topology, code file, kit file, or a netlist added or removed fails;
  * the committed report equals what its manifest's figures render to: one character edited fails;
    a manifest missing, not JSON, or without its figures fails;
  * the re-simulated sample: a figure 1.2 x SAMPLE_RTOL off fails, 0.8 x passes, in either
    direction; a factor of 2, a rise and a fall exchanged, NaN against a number, a figure missing on
    either side fail; one figure off among many is named.
"""
from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

import pytest

from gtl.views import NETLIST_RTOL
from proofs import fresh as T
from proofs import timing

ROOT = Path(__file__).resolve().parent.parent


def prints(vals=(1e-15, 2.5e-15, 3e-7), topo="t1"):
    return {"code": {"proofs/timing.py": "a", "corners.yaml": "b"}, "kit": {"models": "m"},
            "netlists": {"gtl_inv_1": {"topology": topo, "values": " ".join(f"{v:.6g}" for v in vals)},
                         "sg13g2_inv_1": {"topology": "k", "values": "1e-15"}}}


@pytest.mark.parametrize("k,ok", [(1.2, False), (0.8, True), (-1.2, False), (-0.8, True)])
def test_netlist_value_at_the_tolerance(k, ok):
    now = prints(vals=(1e-15, 2.5e-15 * (1 + k * NETLIST_RTOL), 3e-7))
    assert (T.inputs_changed(prints(), now) == []) == ok


@pytest.mark.parametrize("change", ["topology", "code", "kit", "netlist added", "netlist removed", "code added"])
def test_changed_input_fails(change):
    now = prints()
    if change == "topology":
        now["netlists"]["gtl_inv_1"]["topology"] = "t2"
    elif change == "code":
        now["code"]["corners.yaml"] = "c"
    elif change == "kit":
        now["kit"]["models"] = "n"
    elif change == "netlist added":
        now["netlists"]["gtl_inv_2"] = {"topology": "x", "values": "1"}
    elif change == "netlist removed":
        del now["netlists"]["sg13g2_inv_1"]
    else:
        now["code"]["gtl/spice.py"] = "d"
    why = T.inputs_changed(prints(), now)
    assert len(why) == 1, why


FIG = {("inv", "tt27"): {"gtl_inv_1": {"in_rise": 20e-12, "in_fall": 15e-12, "e_out_rise": 1.0e-15},
                         "sg13g2_inv_1": {"in_rise": 21e-12, "in_fall": 16e-12, "e_out_rise": 1.1e-15}},
       (("leak", "gtl_inv_1", "ours"), "tt27"): [1.5e-9, 0.001]}


def copy():
    return {k: json.loads(json.dumps(v)) for k, v in FIG.items()}


def moved(path, f):
    """A copy of FIG with the figure at path (key, then indices) replaced by f(figure)."""
    out = copy()
    node = out
    for p in path[:-1]:
        node = node[p]
    node[path[-1]] = f(node[path[-1]])
    return out


@pytest.mark.parametrize("k,ok", [(1.2, False), (0.8, True), (-1.2, False), (-0.8, True)])
def test_sample_figure_at_the_tolerance(k, ok):
    fresh = moved((("inv", "tt27"), "gtl_inv_1", "in_fall"), lambda x: x * (1 + k * T.SAMPLE_RTOL))
    assert (T.sample_problems(FIG, fresh) == []) == ok


def test_sample_factor_two_and_leakage_fail():
    assert T.sample_problems(FIG, moved((("inv", "tt27"), "sg13g2_inv_1", "e_out_rise"), lambda x: 2 * x))
    assert T.sample_problems(FIG, moved(((("leak", "gtl_inv_1", "ours"), "tt27"), 0), lambda x: x / 2))


def test_sample_rise_and_fall_exchanged_fails():
    fresh = copy()
    r = fresh[("inv", "tt27")]["gtl_inv_1"]
    r["in_rise"], r["in_fall"] = r["in_fall"], r["in_rise"]
    probs = T.sample_problems(FIG, fresh)
    assert len(probs) == 2 and all("gtl_inv_1" in p for p in probs)


def test_sample_one_figure_off_among_many_is_named():
    probs = T.sample_problems(FIG, moved((("inv", "tt27"), "sg13g2_inv_1", "in_rise"), lambda x: x * 1.01))
    assert len(probs) == 1 and "sg13g2_inv_1/in_rise" in probs[0]


@pytest.mark.parametrize("what", ["nan now", "nan committed", "missing now", "missing committed", "key not committed"])
def test_sample_nan_and_missing_fail(what):
    fresh, committed = copy(), copy()
    if what == "nan now":
        fresh[("inv", "tt27")]["gtl_inv_1"]["in_rise"] = math.nan
    elif what == "nan committed":
        committed[("inv", "tt27")]["gtl_inv_1"]["in_rise"] = math.nan
    elif what == "missing now":
        del fresh[("inv", "tt27")]["gtl_inv_1"]["in_rise"]
    elif what == "missing committed":
        del committed[("inv", "tt27")]["gtl_inv_1"]["in_rise"]
    else:
        fresh[("xor", "tt27")] = {"gtl_xor2_1": {"in_rise": 1e-11}}
    assert T.sample_problems(committed, fresh)


def test_sample_nan_both_sides_passes():
    a = {("inv", "tt27"): {"x": {"in_rise": math.nan}}}
    b = {("inv", "tt27"): {"x": {"in_rise": math.nan}}}
    assert T.sample_problems(a, b) == []


def test_results_round_trip():
    rows = T.dump_results(FIG)
    back = T.load_results(json.loads(json.dumps(rows)))
    assert set(back) == set(FIG) and T.sample_problems(FIG, back) == []


@pytest.fixture
def committed(tmp_path):
    md, man = ROOT / "reports" / "logic_vs_kit.md", ROOT / "reports" / "logic_vs_kit.json"
    assert md.is_file() and man.is_file(), "the committed report and its manifest"
    shutil.copy(md, tmp_path / md.name)
    shutil.copy(man, tmp_path / man.name)
    return tmp_path / md.name


def test_committed_report_renders_from_its_manifest(committed):
    man = json.loads(committed.with_suffix(".json").read_text())
    again = timing.report(T.load_results(man["results"]), man["corners"], man["errors"], man["seconds"], man["cpu"],
                     man["jobs"], man["cores"])
    from gtl.reportfresh import normal
    assert normal(again) == normal(committed.read_text())


def test_edited_report_fails(committed):
    t = committed.read_text()
    i = t.index("| gtl_inv_1 |")
    committed.write_text(t[:i] + t[i:].replace("1", "2", 1))
    ok, why = T.fresh(committed)
    assert not ok and "render" in why


@pytest.mark.parametrize("damage", ["missing", "not json", "no results"])
def test_garbled_manifest_fails(committed, damage):
    man = committed.with_suffix(".json")
    if damage == "missing":
        man.unlink()
    elif damage == "not json":
        man.write_text("{not json")
    else:
        d = json.loads(man.read_text())
        del d["results"]
        man.write_text(json.dumps(d))
    ok, why = T.fresh(committed)
    assert not ok and ("missing" in why or "unreadable" in why), why
