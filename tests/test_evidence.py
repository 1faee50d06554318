"""A verdict needs its evidence (issue 28): the LVS port order and cross-reference, the LVS fault
list, the sign-off STA, the sim check's sampling, blk_pex's device count and the project deck's
rule list -- each gate with cases just past its limit (must fail) and just inside (must pass), and
each with its input removed or garbled (must fail).  Needs python, sta and the kit's Liberty only;
the cases that need built layouts are in tests/test_blocks.py and the LVS fault records
(gtl/lvsfaults.py, make test-lvs-faults)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import blockpex as BP, blocks as BL, cells as C, logicsim as LS, lvs, lvsfaults as LF  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- port order --------------------
def test_every_schematic_follows_its_description():
    for n, c in C.all_cells().items():
        assert lvs.port_order_problems(c.cdl, n) == [], n
    for n, b in BL.all_blocks().items():
        text = b.cdl.read_text() + "".join("\n" + C.get(x).cdl.read_text() for x in b.cells)
        assert lvs.subckt_headers(text)[n] == [list(b.pins)], n


def test_the_inverter_description_lists_its_output_first():
    """The kit's order (sg13g2_inv_1: Y A), which our CDL, Verilog and LEF follow."""
    assert lvs.described_ports()["GTL_INV_1"][0] == ["Y", "A", "VDD", "VSS"]


def test_verilog_lef_and_liberty_follow_the_description():
    libs = sorted((ROOT / "lib").glob("*.lib"))
    assert libs
    for n, c in C.all_cells().items():
        m = re.search(rf"^module\s+{n}\s*\(([^)]*)\)", c.verilog.read_text(), re.M)
        assert m and [p.strip() for p in m.group(1).split(",")] == list(c.pins), f"{n}: Verilog port order"
        lef = re.findall(r"^\s*PIN (\S+)", c.lef.read_text(), re.M)
        assert lef == list(c.pins) + ["VDD", "VSS"], f"{n}: LEF pin order {lef}"
        for lib in libs:
            text = lib.read_text()
            cell = text[text.index(f"cell ({n})"):]
            cell = cell[:cell.index("\n  cell (") if "\n  cell (" in cell else len(cell)]
            pins = re.findall(r"^\s*pin \((\w+)\)", cell, re.M)
            assert pins == c.outputs + c.inputs, f"{n}: {lib.name} pin order {pins}"


def _copy(tmp_path, text, name="x.cdl"):
    p = tmp_path / name
    p.write_text(text)
    return p


@pytest.mark.parametrize("a,b", [("Y", "A"), ("VDD", "VSS"), ("A", "VSS")])
def test_a_swapped_header_fails(tmp_path, a, b):
    c = C.get("gtl_inv_1")
    text = c.cdl.read_text()
    head = next(ln for ln in text.splitlines() if ln.upper().startswith(".SUBCKT"))
    t = head.split()
    i, j = t.index(a), t.index(b)
    t[i], t[j] = t[j], t[i]
    bad = _copy(tmp_path, text.replace(head, " ".join(t)))
    probs = lvs.port_order_problems(bad, "gtl_inv_1")
    assert len(probs) == 1 and probs[0].startswith("port order: .subckt gtl_inv_1"), probs


def test_a_swapped_row_cell_inside_a_block_netlist_fails(tmp_path):
    b = BL.get("gtl_tap_bcml_2m")
    inv = C.get(b.cells[0]).cdl.read_text().replace(f".SUBCKT {b.cells[0]} Y A VDD VSS", f".SUBCKT {b.cells[0]} A Y VDD VSS")
    bad = _copy(tmp_path, b.cdl.read_text() + "\n" + inv)
    probs = lvs.port_order_problems(bad, b.name)
    assert probs and all(b.cells[0] in p for p in probs), probs


def test_header_missing_extra_or_twice_fails(tmp_path):
    c = C.get("gtl_inv_1")
    text = c.cdl.read_text()
    assert lvs.port_order_problems(_copy(tmp_path, text.replace("gtl_inv_1 Y A VDD VSS", "gtl_inv_1 Y A VDD")),
                                   "gtl_inv_1")
    assert lvs.port_order_problems(_copy(tmp_path, text.replace("gtl_inv_1 Y A VDD VSS", "gtl_inv_1 Y A VDD VSS B")),
                                   "gtl_inv_1")
    assert lvs.port_order_problems(_copy(tmp_path, text + "\n" + text), "gtl_inv_1")
    assert lvs.port_order_problems(_copy(tmp_path, text), "gtl_inv_9")          # no .subckt of the top
    cont = text.replace("gtl_inv_1 Y A VDD VSS", "gtl_inv_1 Y A\n+ VDD VSS")
    assert lvs.port_order_problems(_copy(tmp_path, cont), "gtl_inv_1") == []      # continuation lines read


# ---------------------------------------------------------------- the cross-reference -----------
GOOD_XREF = {"circuits": {"gtl_inv_1": "Match"}, "pin_mismatch": [], "unmatched_nets": [], "unmatched_devices": [],
             "device_mismatch": [], "counts": {"gtl_inv_1": {"nets": 4, "devices": 2, "pins": 4}}}


def _x(**kw):
    import copy
    x = copy.deepcopy(GOOD_XREF)
    x.update(kw)
    return x


def test_xref_good_passes():
    assert lvs.xref_problems(GOOD_XREF, "gtl_inv_1") == []


@pytest.mark.parametrize("bad,why", [
    (dict(unmatched_nets=[["gtl_inv_1:$3", "gtl_inv_1:None"]]), "unmatched net"),
    (dict(unmatched_devices=[["gtl_inv_1:None", "gtl_inv_1:N0"]]), "unmatched device"),
    (dict(device_mismatch=[{"circuit": "gtl_inv_1", "layout": "$1", "schematic": "N0", "status": "MatchWithWarning",
                            "class": "sg13_lv_nmos", "params": {"W": [0.74, 0.7400009]}}]), "device parameters"),
    (dict(circuits={"gtl_inv_1": "NoMatch"}), "not matched"),
    (dict(circuits={"gtl_inv_1": "Match", "gtl_inv_2": "Mismatch"}), "not matched"),
    (dict(circuits={}, counts={}), "no circuit"),
    (dict(counts={"gtl_inv_1": {"nets": 4, "devices": 0, "pins": 4}}), "no device"),
    (dict(counts={"gtl_inv_1": {"nets": 4, "devices": 2, "pins": 0}}), "no pin"),
    (dict(pin_mismatch=["layout pin A <-> schematic pin Y"]), "pin names"),
])
def test_xref_fails_without_evidence(bad, why):
    probs = lvs.xref_problems(_x(**bad), "gtl_inv_1")
    assert probs and any(why in p for p in probs), probs


def test_xref_one_item_failing_among_many():
    """Three circuits, one unmatched device in the second only: that one finding, naming it."""
    x = _x(circuits={"top": "Match", "a": "Match", "b": "Match"},
           counts={"top": {"nets": 3, "devices": 1, "pins": 2}, "a": {"nets": 3, "devices": 2, "pins": 3},
                   "b": {"nets": 3, "devices": 2, "pins": 3}},
           unmatched_devices=[["a:$2", "a:None"]])
    probs = lvs.xref_problems(x, "top")
    assert len(probs) == 1 and "a:$2" in probs[0], probs


# ---------------------------------------------------------------- the LVS fault list ------------
def test_fault_list_straddles_the_stated_tolerance():
    """Past: |scale - 1| > REL_TOL on each side, for W and for L; inside: < REL_TOL on each side."""
    d = LF.load()
    past = [f for f in d["faults"] if "param" in f and f["must"] == "fail"]
    inside = [f for f in d["faults"] if "param" in f and f["must"] == "pass"]
    for p in ("W", "L"):
        ups = [f["scale"] - 1 for f in past if p in f["param"] and f["scale"] > 1]
        downs = [1 - f["scale"] for f in past if p in f["param"] and f["scale"] < 1]
        assert ups and downs and all(lvs.REL_TOL < u <= 1.5 * lvs.REL_TOL for u in ups + downs), p
        ins = [abs(f["scale"] - 1) for f in inside if p in f["param"]]
        assert len(ins) == 2 and all(0.5 * lvs.REL_TOL <= u < lvs.REL_TOL for u in ins), p
        assert {f["scale"] > 1 for f in inside if p in f["param"]} == {True, False}
    swaps = [f for f in d["faults"] if "swap" in f]
    assert {tuple(f["swap"]) if isinstance(f["swap"], list) else f["swap"] for f in swaps} == {"first_two", ("VDD", "VSS")}


def test_damaged_copy_says_what_it_is_and_scales_one_device():
    c = C.get("gtl_inv_1")
    text = c.cdl.read_text()
    f = {"name": "w_over", "param": ["W"], "scale": 1.0000012, "must": "fail", "reason": "device parameters"}
    bad, note = LF.damaged_text(text, "gtl_inv_1", f)
    assert bad.startswith("* DELIBERATE TEST BUG")
    changed = [(a, b) for a, b in zip(text.splitlines(), bad.splitlines()[2:]) if a != b]
    assert len(changed) == 1, changed
    w0 = float(re.search(r"\bw=([0-9.]+)u", changed[0][0]).group(1))
    w1 = float(re.search(r"\bw=([0-9.e-]+)u", changed[0][1]).group(1))
    assert w1 / w0 == pytest.approx(1.0000012, rel=1e-12)
    assert LF.damaged_device(text, "gtl_inv_1", f) == changed[0][0].split()[0][1:]


@pytest.mark.parametrize("subject", ["gtl_decap", "gtl_tap_bcml_2m", "gtl_term_rppd_2m", "gtl_xor2_1"])
def test_swap_faults_change_the_header_only(subject):
    s = LF.subjects()[subject]
    text = Path(s["cdl"]).read_text()
    for f in [x for x in LF.load()["faults"] if "swap" in x]:
        bad, _ = LF.damaged_text(text, subject, f)
        body = [ln for ln in bad.splitlines()[2:] if not ln.upper().startswith(".SUBCKT")]
        assert body == [ln for ln in text.splitlines() if not ln.upper().startswith(".SUBCKT")]
        head = lvs.subckt_headers(bad)[subject][0]
        assert sorted(head) == sorted(lvs.subckt_headers(text)[subject][0]) and head != lvs.subckt_headers(text)[subject][0]


R_OK = {"ok": True, "reasons": []}
R_DEV = {"ok": False, "reasons": ["kit LVS status FAIL: Netlists don't match", "circuit(s) not matched: x=NoMatch",
                                  "device parameters: x N0 (sg13_lv_nmos) MatchWithWarning: W 0.74 (layout) vs 0.7400009"]}
R_PORT = {"ok": False, "reasons": ["port order: .subckt x A Y VDD VSS differs from cells/inv/cells.yaml (Y A VDD VSS)"]}
F_DEV = {"name": "w", "param": ["W"], "scale": 1.0000012, "must": "fail", "reason": "device parameters"}
F_PORT = {"name": "s", "swap": "first_two", "must": "fail", "reason": "port order"}
F_IN = {"name": "i", "param": ["W", "L"], "scale": 1.0000008, "must": "pass"}


@pytest.mark.parametrize("fault,r,dev,caught", [
    (F_DEV, R_DEV, "N0", True), (F_DEV, R_OK, "N0", False), (F_DEV, R_PORT, "N0", False),
    (F_DEV, R_DEV, "P0", False),                                       # another device mismatched
    (F_DEV, {"ok": False, "reasons": R_DEV["reasons"] + R_PORT["reasons"]}, "N0", False),   # and another reason
    (F_PORT, R_PORT, None, True), (F_PORT, R_OK, None, False), (F_PORT, R_DEV, None, False),
    (F_IN, R_OK, None, True), (F_IN, R_DEV, None, False), (F_IN, R_PORT, None, False),
])
def test_fault_verdict_needs_its_own_reason(fault, r, dev, caught):
    assert LF.verdict(fault, r, dev)[0] is caught


def test_a_garbled_fault_list_is_refused(tmp_path):
    bad = [
        "case: lvs\nkind: lvs_faults\ncheck: lvs_faults\nfaults: [{name: a, param: [W], scale: 1.1, must: fail}]\n",
        "case: lvs\nkind: lvs_faults\ncheck: lvs_faults\nfaults: [{name: a, param: [X], scale: 1.1, must: pass}]\n",
        "case: lvs\nkind: lvs_faults\ncheck: lvs_faults\nfaults: [{name: a, swap: first_two, param: [W], must: pass}]\n",
        "case: lvs\nkind: lvs_faults\ncheck: lvs_faults\nfaults: [{name: a, swap: first_two, must: maybe}]\n",
        "case: lvs\nkind: other\nfaults: []\n",
        "faults: [\n",
    ]
    for i, t in enumerate(bad):
        p = tmp_path / f"f{i}.yaml"
        p.write_text(t)
        with pytest.raises(LF.FaultError):
            LF.load(p)
    with pytest.raises(LF.FaultError):
        LF.load(tmp_path / "missing.yaml")


# ---------------------------------------------------------------- the sim check's sampling ------
STEP, NVEC, VDD = 1e-9, 4, 1.2


def _wave(t_end=NVEC * STEP, gap=None):
    t = np.linspace(0, t_end, 401)
    if gap:
        t = t[(t < gap[0]) | (t > gap[1])]
    return t, np.full((len(t), 1), VDD)


def test_a_complete_waveform_has_no_problem():
    t, y = _wave()
    assert LS.sample_steps(t, y, NVEC, STEP, NVEC * STEP, ["Y"], VDD)[3] == []


@pytest.mark.parametrize("end,ok", [(1.0, True), (1 - 0.5 * LS.STOP_RTOL, True), (1 - 2 * LS.STOP_RTOL, False),
                                    (1 - 1e-4, False), (0.8, False)])
def test_a_waveform_that_stops_short_fails(end, ok):
    t, y = _wave(NVEC * STEP * end)
    probs = LS.sample_steps(t, y, NVEC, STEP, NVEC * STEP, ["Y"], VDD)[3]
    assert (probs == []) is ok, probs


def test_a_step_without_samples_fails():
    t, y = _wave(gap=(1.85e-9, 2.95e-9))             # step 2 (1.9 .. 2.9 ns) has no sample
    probs = LS.sample_steps(t, y, NVEC, STEP, NVEC * STEP, ["Y"], VDD)[3]
    assert len(probs) == 1 and probs[0].startswith("step 2: no sample"), probs
    t, y = _wave(gap=(1.95e-9, 2.85e-9))             # one sample left in it: judged
    assert LS.sample_steps(t, y, NVEC, STEP, NVEC * STEP, ["Y"], VDD)[3] == []


def test_no_waveform_at_all_fails():
    probs = LS.sample_steps(np.array([]), np.zeros((0, 1)), NVEC, STEP, NVEC * STEP, ["Y"], VDD)[3]
    assert probs and "stops" in probs[0]


def test_the_verdict_fails_on_a_sampling_problem():
    cell = C.get("gtl_inv_1")
    vecs = [{"A": 0}, {"A": 1}]
    want = [{"Y": "1"}, {"Y": "0"}]
    t = np.linspace(0, 2e-9, 201)
    y = np.where(t < 1.05e-9, VDD, 0.0).reshape(-1, 1)
    got, volts, spans, probs = LS.sample_steps(t, y, 2, STEP, 2e-9, ["Y"], VDD)
    assert LS.judge(cell, vecs, want, got, volts, spans, probs, VDD)["ok"]
    short = t <= 1.5e-9
    got, volts, spans, probs = LS.sample_steps(t[short], y[short], 2, STEP, 2e-9, ["Y"], VDD)
    assert got[1]["Y"] == "0"                      # np.interp held the last value: the levels look right
    r = LS.judge(cell, vecs, want, got, volts, spans, probs, VDD)
    assert not r["ok"] and "stops" in r["mismatches"][0]


# ---------------------------------------------------------------- blk_pex -----------------------
GOOD_PEX = {"R": 10, "C": 20, "devices": 18, "by_model": {"npn13G2": 2, "sg13_lv_nmos": 8, "sg13_lv_pmos": 8},
            "schematic": {"npn13G2": 2, "sg13_lv_nmos": 8, "sg13_lv_pmos": 8}}


@pytest.mark.parametrize("change,ok", [
    ({}, True),
    ({"by_model": {"npn13G2": 2, "sg13_lv_nmos": 9, "sg13_lv_pmos": 8}}, False),      # one finger over
    ({"by_model": {"npn13G2": 2, "sg13_lv_nmos": 7, "sg13_lv_pmos": 8}}, False),      # one under
    ({"by_model": {"npn13G2": 1, "sg13_lv_nmos": 8, "sg13_lv_pmos": 8}}, False),      # one device of one model
    ({"by_model": {"npn13G2": 2, "sg13_lv_nmos": 8, "sg13_lv_pmos": 8, "rppd": 1}}, False),
    ({"R": 0}, False), ({"C": 0}, False), ({"R": 1, "C": 1}, True),
    ({"schematic": {}, "by_model": {}}, False),
])
def test_blk_pex_verdict(change, ok):
    assert BP.judge(dict(GOOD_PEX, **change))[0] is ok


def test_schematic_devices_flatten_the_row_cells():
    b = BL.get("gtl_tap_c3mos_2m")
    text = b.cdl.read_text() + "".join("\n" + C.get(x).cdl.read_text() for x in b.cells)
    # two gtl_inv_8 (ng=8 each side) and the pair ng=5 each
    assert BP.schematic_devices(text, b.name) == {"sg13_lv_nmos": 2 * 8 + 2 * 5, "sg13_lv_pmos": 2 * 8}
    t = BL.get("gtl_term_rppd_2m")
    assert BP.schematic_devices(t.cdl.read_text(), t.name) == {"rppd": 2}
    with pytest.raises(BP.PexError):
        BP.schematic_devices(b.cdl.read_text(), b.name)            # gtl_inv_8 not defined: refused
    with pytest.raises(BP.PexError):
        BP.schematic_devices(text, "gtl_nothing")


# ---------------------------------------------------------------- the project deck --------------
def test_deck_rules_follow_the_description():
    assert BL.deck_rules(BL.get("gtl_tap_bcml_2m")) == ["HBT.a", "HBT.b", "SYM.a", "SYM.b"]
    assert BL.deck_rules(BL.get("gtl_tap_c3mos_2m")) == ["SYM.a", "SYM.b"]
    assert BL.deck_rules(BL.get("gtl_tail_2m")) == ["BIAS.a", "BIAS.b", "BIAS.c"]
    assert BL.deck_rules(BL.get("gtl_decap")) == []
    deck = (ROOT / "klayout" / "gtl_project.drc").read_text()
    for rules in BL.DECK_RULES.values():
        for r in rules:
            assert f'puts "GTL-RULE: {r}"' in deck, r


@pytest.mark.parametrize("ran,done,n", [
    (["HBT.a", "HBT.b", "SYM.a", "SYM.b"], True, 0),
    (["HBT.a", "SYM.a", "SYM.b"], True, 1),                 # one asked rule did not run
    (["SYM.a", "SYM.b"], True, 2),                          # the hbt flag dropped
    (["HBT.a", "HBT.b", "SYM.a", "SYM.b"], False, 1),       # the deck stopped before its end
    ([], False, 5),
])
def test_deck_verdict_needs_every_asked_rule(ran, done, n):
    b = BL.get("gtl_tap_bcml_2m")
    assert len(BL.deck_missing(b, {"ran": ran, "done": done})) == n


# ---------------------------------------------------------------- the sign-off STA --------------
def _sta(sdc, tmp_path, netlist="sta_tiny.v"):
    from pnr import signoff as S, views as V
    return S.run_sta("tt25", [str(V.kit_lib("typ"))], CASES / netlist, CASES / sdc, CASES / "sta_tiny_spef.txt",
                     tmp_path, top="sta_tiny")


@pytest.fixture(scope="module")
def sta_ok(tmp_path_factory):
    return _sta("sta_tiny_ok.sdc", tmp_path_factory.mktemp("sta_ok"))


def test_sta_fully_constrained_passes(sta_ok):
    assert sta_ok["ok"], sta_ok["problems"]
    assert sta_ok["clocks"] == 1 and 0 < sta_ok["setup"] < 2.0 and 0 <= sta_ok["hold"] < 2.0


def test_sta_without_a_clock_fails(tmp_path):
    r = _sta("sta_tiny_no_clock.sdc", tmp_path)
    assert not r["ok"] and r["clocks"] == 0
    assert any("no clock defined" in p for p in r["problems"])
    assert any("unclocked" in p for p in r["problems"])
    assert any("setup slack inf" in p for p in r["problems"])


def test_sta_with_an_unconstrained_endpoint_fails(tmp_path):
    r = _sta("sta_tiny_unconstrained.sdc", tmp_path)
    assert not r["ok"] and r["clocks"] == 1 and r["setup"] >= 0      # slacks finite: the endpoint list fails it
    assert any(p.startswith("check_setup") and "unconstrained endpoint" in p for p in r["problems"]), r["problems"]


def test_sta_counts_the_leaves_of_a_hierarchical_netlist(tmp_path):
    r = _sta("sta_tiny_ok.sdc", tmp_path, "sta_tiny_hier.v")
    log = r["log"].read_text()
    assert "GTL-STA cells 3" in log and "GTL-STA no_liberty 0" in log, log[-600:]
    assert not any("without a Liberty cell" in p for p in r["problems"]), r["problems"]


def test_sta_with_a_black_box_fails(tmp_path):
    r = _sta("sta_tiny_ok.sdc", tmp_path, "sta_tiny_blackbox.v")
    assert not r["ok"]
    assert any("without a Liberty cell" in p and "u_buf" in p for p in r["problems"]), r["problems"]


def _judged(text):
    from pnr import signoff as S
    return S.judge_sta(text, 0)


@pytest.mark.parametrize("what,sub,ok", [
    ("setup_wns", "INF", False), ("setup_wns", "-INF", False), ("hold_wns", "INF", False),
    ("setup_wns", "-0.0001", False), ("hold_wns", "-0.0001", False),
    ("setup_wns", "0.0000", True), ("hold_wns", "0.0000", True), ("setup_wns", "abc", False),
    ("clocks", "0", False), ("clocks", "1", True), ("clocks", "2", True), ("clocks", "x", False),
])
def test_sta_verdict_on_edited_logs(sta_ok, what, sub, ok):
    text = Path(sta_ok["log"]).read_text()
    bad = re.sub(rf"^GTL-STA {what} \S+", f"GTL-STA {what} {sub}", text, flags=re.M)
    assert bad != text or sub == "1"
    assert _judged(bad)["ok"] is ok, _judged(bad)["problems"]


@pytest.mark.parametrize("cut", ["GTL-STA clocks", "GTL-STA check_setup_begin", "GTL-STA check_setup_end",
                                 "GTL-STA setup_wns", "GTL-STA no_liberty", "unannotated drivers"])
def test_sta_verdict_fails_without_a_section(sta_ok, cut):
    text = Path(sta_ok["log"]).read_text()
    bad = "\n".join(ln for ln in text.splitlines() if cut not in ln) + "\n"
    assert bad != text and not _judged(bad)["ok"]


def test_sta_verdict_fails_on_a_check_setup_line(sta_ok):
    text = Path(sta_ok["log"]).read_text()
    bad = text.replace("GTL-STA check_setup_end", "u_ff/D\nGTL-STA check_setup_end")
    r = _judged(bad)
    assert not r["ok"] and any(p.startswith("check_setup") for p in r["problems"])


R_UNPAIRED = {"ok": False, "reasons": ["kit LVS status FAIL: Netlists don't match", "circuit(s) not matched: x=NoMatch",
                                       "4 unmatched net(s): x:None / x:VCC", "2 unmatched device(s): x:None / x:C; x:$1 / x:None"]}


@pytest.mark.parametrize("dev,caught", [("C", True), ("N0", False)])
def test_an_unpaired_damaged_device_is_its_own_reason(dev, caught):
    """A circuit of one device (gtl_decap): KLayout leaves the resized device unpaired."""
    assert LF.verdict(F_DEV, R_UNPAIRED, dev)[0] is caught


def test_sta_unannotated_driver_floating_or_not(sta_ok):
    """A driver without parasitics passes only when the script found it driving nothing, whatever
    the escaping of its name (the annotation report writes a\\[1\\]/Q, get_full_name a[1]/Q)."""
    text = Path(sta_ok["log"]).read_text()
    un = "Found 1 unannotated drivers.\n a\\[1\\]$_DFF_P_/Q_N\n"
    head = re.sub(r"Found \d+ unannotated drivers\.\n(?:[ \t]+\S+\n)*", lambda m: un, text, count=1)
    assert head != text
    floating = head.replace("GTL-STA cells", "GTL-STA floating a[1]$_DFF_P_/Q_N\nGTL-STA cells", 1)
    assert _judged(floating)["ok"], _judged(floating)["problems"]
    r = _judged(head)                       # the same driver, not reported floating: it has loads
    assert not r["ok"] and any("without parasitics" in p for p in r["problems"]), r["problems"]
    other = head.replace("GTL-STA cells", "GTL-STA floating a[2]$_DFF_P_/Q_N\nGTL-STA cells", 1)
    assert not _judged(other)["ok"]         # another pin floating does not excuse this one


# --- drc / abut of every cell in one run: each marker goes to the cell whose rows hold it ----------
def test_one_run_drc_gives_each_marker_to_its_cell():
    from gtl.check import attribute
    ranges = {"gtl_a": (0.0, 11.34), "gtl_b": (36.34, 47.68)}
    one = [("M1.b", "edge-pair: (1.0,5.0;1.1,5.0)/(1.0,5.2;1.1,5.2)")]
    assert attribute(one, ranges, ["gtl_a", "gtl_b"]) == {"gtl_a": {"M1.b": [1, one[0][1]]}, "gtl_b": {}}
    two = [("M1.b", "edge-pair: (1.0,40.0;1.1,40.0)/(1.0,40.2;1.1,40.2)")]
    assert attribute(two, ranges, ["gtl_a", "gtl_b"]) == {"gtl_a": {}, "gtl_b": {"M1.b": [1, two[0][1]]}}
    # in either order of the ranges and of the markers
    both = one + two + one
    r1 = attribute(both, ranges, ["gtl_a", "gtl_b"])
    r2 = attribute(both[::-1], dict(reversed(list(ranges.items()))), ["gtl_b", "gtl_a"])
    assert r1["gtl_a"]["M1.b"][0] == r2["gtl_a"]["M1.b"][0] == 2 and r1["gtl_b"]["M1.b"][0] == r2["gtl_b"]["M1.b"][0] == 1
    # just inside the 1 um margin of a range, and just past it (in the gap: every cell)
    assert attribute([("X", "(0,12.3)")], ranges, ["gtl_a", "gtl_b"])["gtl_b"] == {}
    gap = attribute([("X", "(0,12.4)")], ranges, ["gtl_a", "gtl_b"])
    assert gap["gtl_a"] and gap["gtl_b"]
    assert all(attribute([("X", "polygon: no point")], ranges, ["gtl_a", "gtl_b"]).values())
