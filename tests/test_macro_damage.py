"""Release 0.3's six-tap macro gtl_tx6 (issue 46): its damaged copies (tests/cases/macro_*.yaml) are
each caught by the check they name, for their own reason and only for it (gtl/macrodamage.py), and
the runner refuses bad input before it runs anything."""
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import macrodamage as MD  # noqa: E402

CASES = MD.cases()


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_damaged_macro_is_caught(path):
    """Each damaged copy must be caught by the check it names (or pass it, must: pass), the checks it
    keeps must still pass; the verdict is recorded (check 'damage', subject the case) for the table."""
    from gtl import macro as M
    case = MD.load_case(path)
    m = M.load()
    for chk in [case["check"], *case.get("keep", [])]:
        ok, why = MD.good_record(chk, m.name, m.gds)
        assert ok, why
    rec = MD.run(path, case)
    assert rec["ok"], rec["summary"]


def test_macro_cases_are_well_formed():
    """Every case says it is a deliberate test bug in its first line and loads; the list covers the
    kinds of damage issue 46 asks for."""
    seen = {}
    for p in CASES:
        assert p.read_text().startswith("# DELIBERATE TEST BUG"), p.name
        d = MD.load_case(p)
        assert d["case"] == p.stem, p.name
        seen[d["case"]] = d
    assert {"macro_dp_dn_swap", "macro_output_cut", "macro_bias_on_m1", "macro_pair_asym"} <= set(seen)
    assert seen["macro_dp_dn_swap"]["check"] == "macro_lvs" and "description" in seen["macro_dp_dn_swap"]
    assert seen["macro_bias_on_m1"]["expect"] == "BIAS.b" and "macro_lvs" in seen["macro_bias_on_m1"]["keep"]
    assert seen["macro_pair_asym"]["expect"] == "SYM.c" and "macro_lvs" in seen["macro_pair_asym"]["keep"]
    assert any(d.get("must") == "pass" and d["check"] == "macro_deck" for d in seen.values())


@pytest.mark.parametrize("bad, msg", [
    ({"case": "x", "why": "y", "check": "macro_sim", "ops": [["cut", "8/0", 0, 0, 1, 1]]}, "unknown check"),
    ({"case": "x", "why": "y", "check": "macro_deck", "expect": "BIAS.b"}, "one of 'ops'"),
    ({"case": "x", "why": "y", "check": "macro_lvs", "ops": [["cut", "8/0", 0, 0, 1, 1]], "expect": "OUTP"}, "list of net"),
    ({"case": "x", "why": "y", "check": "macro_lvs", "expect": ["TAP2"],
      "description": {"demo": {"taps.9.sign": 1}}}, "no item 9"),
    ({"case": "x", "why": "y", "check": "macro_lvs", "expect": ["TAP2"],
      "description": {"demo": {"taps.2.sign": -1}}}, "damages nothing"),
    ({"case": "x", "why": "y", "check": "macro_lvs", "expect": ["TAP2"],
      "description": {"demo": {"taps.2.sign": 1}}, "keep": ["macro_lvs"]}, "keep"),
])
def test_bad_case_refused(tmp_path, bad, msg):
    p = tmp_path / "macro_bad.yaml"
    p.write_text(yaml.safe_dump(bad))
    with pytest.raises(MD.CaseError, match=msg):
        MD.load_case(p)


def test_unknown_case_is_bad_input(capsys):
    assert MD.main(["macro_no_such_case"]) == 2
    assert "unknown case" in capsys.readouterr().err
