"""The gcd check (pnr/gcd.py, issue 39): its spec, its log parsers and its verdict, each term just past
its limit on each side.  (The two ORFS runs themselves run from mk/gcd.mk.)"""
import copy
import json
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pnr import gcd as G  # noqa: E402

SPEC = G.spec()

# a detailed-route log in ORFS's words, violations 119 -> 54 -> 0
LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 119 violations.
[INFO DRT-0199]   Number of violations = 119.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 54.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
Elapsed time: 0:01.0[h:]min:sec. CPU time: user 1.00 sys 0.50 (99%). Peak memory: 1KB.
Elapsed time: 1:39.0[h:]min:sec. CPU time: user 180.25 sys 2.75 (190%). Peak memory: 642000KB.
"""


def test_spec_values():
    """The values the runs use are the spec's (pnr/gcd.yaml), read once."""
    raw = yaml.safe_load((ROOT / "pnr" / "gcd.yaml").read_text())
    assert SPEC["seed"] == raw["seed"] == 42
    assert SPEC["limits"] == {"drc_errors": 0, "route_violations_left": 0}
    assert SPEC["sta_corner"] == "tt25" and SPEC["variants"] == ["kit", "gtl"]
    kit = G.config_text("kit", SPEC, None)
    assert "export OR_SEED = 42" in kit and "DONT_USE" not in kit and "ADDITIONAL" not in kit
    from gtl import routecheck as RC
    assert SPEC["route_end_iteration"] == raw["route_end_iteration"] == RC.ITERS
    assert f"export DETAILED_ROUTE_END_ITERATION = {RC.ITERS}" in kit
    views = dict(lefs=["a.lef"], gds=["a.gds"], cdls=["a.cdl"], libs={"typ": ["t.lib"], "slow": ["s.lib"], "fast": ["f.lib"]})
    gtl = G.config_text("gtl", SPEC, views)
    assert "export OR_SEED = 42" in gtl
    assert f"export DONT_USE_CELLS += {' '.join(sorted(raw['dont_use']))}" in gtl
    for line in ("ADDITIONAL_TYP_LIBS += t.lib", "ADDITIONAL_SLOW_LIBS += s.lib", "ADDITIONAL_FAST_LIBS += f.lib",
                 "ADDITIONAL_LEFS += a.lef", "ADDITIONAL_GDS += a.gds"):
        assert line in gtl


def test_dont_use_names_a_kit_cell_and_one_of_ours():
    from gtl import cells as C
    ours = set(C.all_cells())
    for kit, mine in SPEC["dont_use"].items():
        assert kit.startswith("sg13g2_") and mine in ours, (kit, mine)
    # every cell of ours whose description names a single kit equivalent has it marked dont_use
    for n, c in C.all_cells().items():
        ref = c.kit_ref or ""
        if ref.startswith("sg13g2_") and "+" not in ref:
            assert SPEC["dont_use"].get(ref) == n, n


@pytest.mark.parametrize("bad", ["seed", "limits", "dont_use", "route_end_iteration"])
def test_spec_without_a_key_is_refused(tmp_path, bad):
    raw = yaml.safe_load((ROOT / "pnr" / "gcd.yaml").read_text())
    del raw[bad]
    p = tmp_path / "gcd.yaml"
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(G.GcdError, match=bad):
        G.spec(p)


def test_garbled_spec_is_refused(tmp_path):
    p = tmp_path / "gcd.yaml"
    p.write_text("design: [gcd\n")
    with pytest.raises(G.GcdError):
        G.spec(p)
    raw = yaml.safe_load((ROOT / "pnr" / "gcd.yaml").read_text())
    raw["limits"]["drc_errors"] = "none"
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(G.GcdError, match="drc_errors"):
        G.spec(p)


def test_log_parsers():
    assert G.first_iteration_violations(LOG) == 119
    assert G.violations_left(LOG) == 0
    assert G.step_cpu(LOG) == pytest.approx(183.0)         # the step's own line, the last one
    # first and last trade places: the parsers take the position, not the size
    rev = LOG.replace("= 119.", "= 7.").replace("= 0.", "= 130.")
    assert G.first_iteration_violations(rev) == 7 and G.violations_left(rev) == 130
    # missing evidence is None, never 0
    assert G.first_iteration_violations("") is None and G.violations_left("") is None and G.step_cpu("") is None


def _good(variant="gtl"):
    m = dict(first_iter_violations=119, violations_left=0, route_cpu_s=183.0, area_um2=5588.0, power_w=1.7e-3,
             masters={"gtl_dfrbp_1": 35, "gtl_inv_1": 10, "gtl_xor2_1": 41, "sg13g2_nand2_1": 10} if variant == "gtl" else {"sg13g2_dfrbpq_1": 35})
    return dict(flow_err="", drc={"errors": 0, "rules": {}}, lvs={"ok": True, "reasons": []},
                sta={"ok": True, "problems": [], "setup": 0.5, "hold": 0.3}, m=m)


def _judge(variant, g):
    return G.judge(variant, SPEC, g["flow_err"], g["drc"], g["lvs"], g["sta"], g["m"])


@pytest.mark.parametrize("variant", ["kit", "gtl"])
def test_verdict_passes_just_inside(variant):
    ok, probs = _judge(variant, _good(variant))
    assert ok, probs


def _past(term):
    g = _good()
    if term == "drc":
        g["drc"] = {"errors": SPEC["limits"]["drc_errors"] + 1, "rules": {"M1.b": 1}}
    elif term == "lvs":
        g["lvs"] = {"ok": False, "reasons": ["kit LVS status FAIL"]}
    elif term == "sta":
        g["sta"] = {"ok": False, "problems": ["setup slack -0.001 ns < 0"], "setup": -0.001, "hold": 0.3}
    elif term == "left":
        g["m"]["violations_left"] = SPEC["limits"]["route_violations_left"] + 1
    elif term == "ours":
        g["m"]["masters"] = {"sg13g2_nand2_1": 10}
    elif term == "banned":
        g["m"]["masters"] = dict(g["m"]["masters"], sg13g2_dfrbpq_1=1)
    elif term == "flow":
        g["flow_err"] = "make exited 2 without the merged GDS"
    elif term.startswith("missing_"):
        g["m"][term[len("missing_"):]] = None
    elif term == "no_drc":
        g["drc"] = None
    elif term == "no_sta":
        g["sta"] = None
    return g


@pytest.mark.parametrize("term,word", [
    ("drc", "DRC"), ("lvs", "LVS"), ("sta", "STA"), ("left", "left"), ("ours", "instances of ours"),
    ("banned", "dont_use"), ("flow", "flow"), ("missing_first_iter_violations", "first_iter_violations"),
    ("missing_route_cpu_s", "route_cpu_s"), ("missing_area_um2", "area_um2"), ("missing_power_w", "power_w"),
    ("missing_masters", "masters"), ("no_drc", "DRC: no result"), ("no_sta", "STA: no result")])
def test_verdict_fails_just_past_each_term(term, word):
    ok, probs = _judge("gtl", _past(term))
    assert not ok and any(word in p for p in probs), probs


def test_kit_variant_is_not_held_to_our_cells():
    g = _good("kit")
    ok, _ = _judge("kit", g)
    assert ok                                   # no cell of ours in the kit-only run is right


def test_one_term_failing_among_passing_ones_fails():
    for term in ("drc", "left", "banned"):
        g = _past(term)
        ok, probs = _judge("gtl", g)
        assert not ok and len(probs) == 1, (term, probs)


def test_table_ratio_is_ours_over_kit():
    kit = dict(area_um2=100.0, power_w=2e-3, first_iter_violations=100, route_cpu_s=50.0, setup_wns=0.5,
               hold_wns=0.2, ok=True, masters={})
    gtl = dict(area_um2=150.0, power_w=1e-3, first_iter_violations=300, route_cpu_s=25.0, setup_wns=0.4,
               hold_wns=0.1, ok=True, masters={"gtl_inv_1": 3})
    t = G.table(kit, gtl, SPEC)
    assert "| 100.0 | 150.0 | 1.50 |" in t and "| 2.000 | 1.000 | 0.50 |" in t
    assert "| 100 | 300 | 3.00 |" in t and "gtl_inv_1 x3" in t
    assert "| 50 | 25 |" not in t                   # the router's CPU seconds: a machine's, not the design's
    t2 = G.table(gtl, kit, SPEC)                    # swapped runs give the inverse ratios
    assert "| 150.0 | 100.0 | 0.67 |" in t2
    missing = G.table(dict(kit, area_um2=None), gtl, SPEC)
    assert "| missing | 150.0 | - |" in missing


# --- the kit-only run by reference (make test: reports/gcd.json while its inputs are today's) ------
REF_INPUTS = {"flow scripts": "a", "platform ihp-sg13g2": "b", "pnr/gcd.py": "c", "openroad version": "26Q2"}
REF_METRICS = {"ok": False, "problems": ["DRC: 1 errors > 0"], "area_um2": 5588.0}


def _ref(tmp_path, inputs=REF_INPUTS, metrics=REF_METRICS, text=None):
    p = tmp_path / "gcd.json"
    p.write_text(text if text is not None else json.dumps({"inputs": inputs, "metrics": metrics}))
    return p


def test_reference_stands_for_the_run_when_inputs_equal(tmp_path, monkeypatch):
    monkeypatch.setattr(G, "reference_inputs", lambda sp: dict(REF_INPUTS))
    m, why = G.from_reference(G.spec(), _ref(tmp_path))
    assert m == REF_METRICS and why == ""


@pytest.mark.parametrize("change", ["changed", "added", "removed"])
def test_reference_refused_when_an_input_changed(tmp_path, monkeypatch, change):
    now = dict(REF_INPUTS)
    if change == "changed":
        now["platform ihp-sg13g2"] = "x"
    elif change == "added":
        now["yosys version"] = "0.70"
    else:
        del now["pnr/gcd.py"]
    monkeypatch.setattr(G, "reference_inputs", lambda sp: now)
    m, why = G.from_reference(G.spec(), _ref(tmp_path))
    assert m is None and "1 changed" in why and "make gcd" in why


@pytest.mark.parametrize("text", ["{not json", json.dumps({"inputs": REF_INPUTS}), json.dumps({"metrics": REF_METRICS}),
                                  json.dumps({"inputs": REF_INPUTS, "metrics": {"area_um2": 1.0}})])
def test_reference_garbled_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(G, "reference_inputs", lambda sp: dict(REF_INPUTS))
    m, why = G.from_reference(G.spec(), _ref(tmp_path, text=text))
    assert m is None and "unreadable" in why


def test_reference_missing_fails(tmp_path):
    m, why = G.from_reference(G.spec(), tmp_path / "none.json")
    assert m is None and "missing" in why


def test_reference_normal_ignores_run_time_only():
    a = json.dumps({"inputs": REF_INPUTS, "metrics": dict(REF_METRICS, jobs=2, flow_seconds=300.0)})
    b = json.dumps({"inputs": REF_INPUTS, "metrics": dict(REF_METRICS, jobs=8, flow_seconds=120.0)})
    c = json.dumps({"inputs": REF_INPUTS, "metrics": dict(REF_METRICS, area_um2=5589.0, jobs=2, flow_seconds=300.0)})
    assert G.reference_normal(a) == G.reference_normal(b) != G.reference_normal(c)


def test_reference_inputs_cover_what_the_kit_run_reads():
    keys = set(G.reference_inputs(G.spec()))
    for k in ("flow Makefile", "flow scripts", "platform ihp-sg13g2", "kit DRC decks", "kit LVS decks",
              "openroad version", "yosys version", "klayout version", "sta version", "pnr/gcd.py", "pnr/signoff.py"):
        assert k in keys, k
