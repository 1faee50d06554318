"""A listed miss excuses its own figure only (issue 44): how gtl/notmet.py reads a row's keys and
judges a check's figures against them.  Made-up rows and figures, no tool run.  Each check that
reads NOT_MET.md has its own cases beside its other tests (tests/cases/ci_listed_misses.yaml: access,
footprint, lib_bench; tests/test_route.py: route, pins; tests/test_pnr.py: gcd)."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import notmet as NM  # noqa: E402
from gtl.notmet import Figure  # noqa: E402

HEAD = "# x\n\n| figure | target | measured | where |\n|---|---|---|---|\n"


def nm(tmp_path, *rows):
    p = tmp_path / "NOT_MET.md"
    p.write_text(HEAD + "".join(r + "\n" for r in rows))
    return p


def test_the_committed_list_reads_for_every_check():
    for c in NM.CHECKS:
        NM.listed(ROOT / "NOT_MET.md", c)


def test_tag_is_a_whole_word(tmp_path):
    p = nm(tmp_path, "| kit_pins: `gtl_inv_1/A >= 1` and lib_bench_x: `a/b >= 1` | t | m | w |",
           "| pins: `gtl_inv_1/Y >= 0.2` | t | m | w |")
    assert set(NM.listed(p, "pins")) == {("gtl_inv_1", "Y")}
    assert NM.listed(p, "lib_bench") == {}
    with pytest.raises(ValueError):
        NM.listed(p, "nokit")                     # not a check that reads the list


def test_one_row_per_key(tmp_path):
    p = nm(tmp_path, "| a (route: `gtl_x_1/D >= 4.4`) | t | m | w |", "| b (route: `gtl_x_1/D >= 4.3`) | t | m | w |")
    with pytest.raises(NM.NotMetError, match=r"NOT_MET.md:6: route: gtl_x_1/D is listed twice \(lines 5 and 6\)"):
        NM.listed(p, "route")
    r = subprocess.run([sys.executable, "-m", "gtl.notmet", "--file", str(p)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and "listed twice (lines 5 and 6)" in r.stderr, r.stderr
    # the same subject and item under two checks are two figures
    p = nm(tmp_path, "| a (route: `gtl_x_1/D >= 4.4`) | t | m | w |", "| b (access: `gtl_x_1/D >= 1`) | t | m | w |")
    assert len(NM.listed(p, "route")) == len(NM.listed(p, "access")) == 1


@pytest.mark.parametrize("key", ["gtl_x_1", "gtl_x_1/D", "gtl_x_1/D < 4", "gtl_x_1/D >= four", "gtl_x_1/D in 2..1",
                                 "gtl_x_1/D in 1", "/D >= 1", "gtl_x_1/D >= 1 ps"])
def test_unreadable_key_is_an_error_naming_the_line(tmp_path, key):
    p = nm(tmp_path, f"| a (route: `{key}`) | t | m | w |")
    with pytest.raises(NM.NotMetError, match=r"NOT_MET.md:5: route"):
        NM.listed(p, "route")


@pytest.mark.parametrize("key, inside, outside", [
    ("s/i <= 1", [1, 0.9999, -5], [1.0001, math.nan, None, "x"]),
    ("s/i >= 4.4285", [4.4285, 4.43, 99], [4.4284, math.nan]),
    ("s/i in 1..1.27", [1, 1.27, 1.1], [0.9999, 1.2701, -1.1, math.nan]),       # both ends: min and max
    ("s/i in -1.3..-1", [-1.3, -1, -1.2], [-1.3001, -0.9999, 1.2]),
    ("s/i = gtl_dfrbp", ["gtl_dfrbp"], ["gtl_dfrbpq", "gtl_dfrbp_2", ""]),
])
def test_bounds_at_and_just_past(key, inside, outside):
    L = NM.parse_key(key, "route", 1, "NM")
    assert all(L.accepts(v) for v in inside), [v for v in inside if not L.accepts(v)]
    assert not any(L.accepts(v) for v in outside), [v for v in outside if L.accepts(v)]


@pytest.fixture()
def table(tmp_path):
    p = nm(tmp_path, "| a (route: `c/D >= 4.4285`, `c/left <= 2`) | t | m | w |")
    return NM.listed(p, "route"), p


def _v(table, figs, fatal=()):
    return NM.verdict("c", figs, list(fatal), *table)


def test_verdict_listed_miss_at_its_value(table):
    ok, s, _ = _v(table, [Figure("D", 4.4285, False, "D 4.4285"), Figure("Q", 5, True), Figure("left", 2, False, "2 left")])
    assert ok and s.count("listed miss") == 2, s


@pytest.mark.parametrize("figs, fatal, says", [
    ([Figure("D", 4.4284, False, "D 4.4284")], [], "D: D 4.4284, worse than NOT_MET.md line 5 lists (`c/D >= 4.4285`)"),
    ([Figure("D", 4.4285, False), Figure("left", 3, False, "3 left")], [], "left: 3 left, worse than"),
    ([Figure("D", 6.2, True, "D 6.2"), Figure("left", 2, False)], [], "D met now (D 6.2), but NOT_MET.md line 5 still lists it"),
    ([Figure("D", 4.4285, False), Figure("left", 2, False), Figure("Q", 1, False, "Q 1")], [], "Q: Q 1"),
    ([Figure("D", 4.4285, False)], [], "left: listed in NOT_MET.md line 5, not measured"),
    ([Figure("D", 4.4285, False), Figure("left", 2, False)], ["openroad did not finish (rc=139)"], "openroad did not finish"),
    ([], ["no report"], "no report"),
    ([], [], "nothing judged"),
    # an item judged at several points: one point worse fails it, whichever comes first
    ([Figure("D", 4.5, False), Figure("D", 4.4, False, "D 4.4"), Figure("left", 2, False)], [], "D: D 4.4, worse"),
    ([Figure("D", 4.4, False, "D 4.4"), Figure("D", 4.5, False), Figure("left", 2, False)], [], "D: D 4.4, worse"),
])
def test_verdict_fails(table, figs, fatal, says):
    ok, s, _ = _v(table, figs, fatal)
    assert not ok and says in s, s


def test_verdict_of_a_subject_no_row_names(table):
    assert NM.verdict("other", [Figure("D", 1, True)], [], *table)[0]
    ok, s, _ = NM.verdict("other", [Figure("D", 4.4285, False, "D 4.4285")], [], *table)
    assert not ok and s == "D: D 4.4285"


def test_head_says_what_a_row_excuses():
    head = (ROOT / "NOT_MET.md").read_text().split("| figure |")[0]
    for phrase in ("no worse", "met now", "crash", "another item"):
        assert phrase in head, phrase
