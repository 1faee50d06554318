"""The router check and the static pin rules (issues 39 and 44, gtl/routecheck.py): limits with cases
just past them on each side and just inside, ours and the kit's DUT at the same place in every
context, the verdict on planted router evidence (one instance failing among many; access points
compared unrounded; each DRC report missing, unparsed or one marker off the log's count), each
check's NOT_MET.md listing through main() (tests/cases/ci_route_listed.yaml), and garbled or missing
input.  One OpenROAD run (the old xor2 pin, 4 iterations, our side only); make test-route runs
the real check on every cell."""
import json
import re
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import cells as C, notmet as NM, routecheck as RC  # noqa: E402


def macro(left=0.5, right=0.5, w=2.0, m2=0, name="X"):
    """A LEF macro text: pin A `left` um from the left edge, pin Y `right` um from the right edge."""
    obs = "".join(f"      RECT 0.5 {0.5 + i} 0.7 {0.8 + i} ;\n" for i in range(m2))
    return (f"MACRO {name}\n  SIZE {w} BY 3.78 ;\n"
            f"  PIN A\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT {left} 1.0 {left + 0.3} 1.3 ;\n    END\n  END A\n"
            f"  PIN Y\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT {w - right - 0.3} 2.0 {w - right} 2.3 ;\n    END\n  END Y\n"
            f"  PIN VDD\n    USE POWER ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 3.56 {w} 4.0 ;\n    END\n  END VDD\n"
            + (f"  OBS\n    LAYER Metal2 ;\n{obs}  END\n" if m2 else "") + f"END {name}\n")


def test_the_edge_clearance_is_derived_from_the_kit():
    assert RC.PIN_EDGE == pytest.approx(RC.M1_SPACE - 0.105 + RC.VIA1_PAD_HALF)
    kit = RC.flow_file("lef/sg13g2_stdcell.lef").read_text()
    nearest = min(min(min(r[1], m["w"] - r[3]) for rs in m["pins"].values() for r in rs)
                  for m in (RC.lef_macro(kit, n) for n in re.findall(r"^MACRO (\S+)", kit, re.M))
                  if m["pins"])
    assert nearest == pytest.approx(0.105)
    assert RC.lef_macro(kit, RC.NEIGHBOUR)["pins"]            # the neighbour is the kit cell that has it


@pytest.mark.parametrize("left,right,ok", [
    (0.22, 0.5, True), (0.215, 0.5, False),          # one grid step nearer the left edge
    (0.5, 0.22, True), (0.5, 0.215, False),          # and the right edge
    (0.225, 0.225, True),
])
def test_pin_edge_just_inside_and_past(left, right, ok):
    probs = RC.pin_problems(RC.lef_macro(macro(left, right), "X"), 0)
    assert (probs == []) is ok, probs


@pytest.mark.parametrize("m2,kit,ok", [(0, 0, True), (1, 0, False), (3, 3, True), (4, 3, False)])
def test_routing_obstructions_no_more_than_the_kit(m2, kit, ok):
    assert (RC.pin_problems(RC.lef_macro(macro(m2=m2), "X"), kit) == []) is ok


def test_a_cell_with_one_bad_pin_among_good_ones_fails():
    probs = RC.pin_problems(RC.lef_macro(macro(0.5, 0.13), "X"), 0)
    assert len(probs) == 1 and probs[0].startswith("pin Y 0.130")


def test_garbled_lef_is_refused():
    with pytest.raises(Exception):
        RC.lef_macro("MACRO X\n  PIN A\nEND X\n", "X")                     # no SIZE
    with pytest.raises(Exception):
        RC.lef_macro(macro(), "Z")                                       # no such macro
    assert RC.pin_problems({"w": 2.0, "pins": {}, "obs": []}, 0) == ["no signal pin"]


def test_every_cell_has_a_comparable_kit_cell():
    kit = RC.flow_file("lef/sg13g2_stdcell.lef").read_text()
    for c in C.all_cells().values():
        ref, pins = RC.comparable(c)
        RC.lef_macro(kit, ref)
        assert set(pins) <= set(c.pins)
        kit_pins = RC.lef_macro(kit, ref)["pins"]
        assert set(pins.values()) <= set(kit_pins), (c.name, pins)


def test_the_description_maps_pins_to_the_kit_cell():
    """The latch-mux's D0 and Z are compared with sg13g2_mux2_1's A0 and X (its cells.yaml), not
    with the kit cell's least-accessible pin."""
    ref, pins = RC.comparable(C.get("gtl_sermux2_1"))
    assert ref == "sg13g2_mux2_1" and pins == {"D0": "A0", "Z": "X"}


def test_contexts_cover_every_track_offset_and_flip():
    ctx = RC.contexts()
    assert len(ctx) == 28 and {c["offset"] for c in ctx} == set(range(7))
    assert abs(7 * RC.SITE - 8 * 0.42) < 1e-9                                # the M2 pitch repeats after 7 sites
    assert {(c["flip"], c["nflip"]) for c in ctx} == {(False, False), (False, True), (True, False), (True, True)}


# ---------------------------------------------------------------- like with like ---------------
def test_ours_and_the_kits_dut_sit_at_the_same_place_in_every_context(tmp_path):
    """Every row cell: in each of the 28 contexts our DUT and the kit's comparable cell's sit at the
    same (x, y), in the same orientation, on the same die (jobs())."""
    for c in C.all_cells().values():
        J = RC.jobs(c, c.lef, tmp_path / c.name)
        (_, ocfg, ours), (_, kcfg, kit) = J["ours"], J["kit"]
        assert (ocfg["die_w"], ocfg["die_h"], ocfg["core"]) == (kcfg["die_w"], kcfg["die_h"], kcfg["core"])
        duts = [{(i["offset"], i["flip"], i["nflip"]): (i["x"], i["y"], i["orient"]) for i in insts if i["role"] == "d"}
                for insts in (ours, kit)]
        assert len(duts[0]) == 28 and duts[0] == duts[1], c.name
        assert {i["master"] for i in ours if i["role"] == "d"} == {c.name}
        assert {i["master"] for i in kit if i["role"] == "d"} == {J["ref"]}
        assert len({y for y, *_ in (v[1:] for v in duts[0].values())}) == 28        # 28 rows, one per context


def test_the_dut_keeps_its_place_when_the_masters_need_different_sinks():
    """A master with 2 pins needs one sink left of it, one with 9 pins two: both DUTs sit at the
    x of the one with the most sinks, in every context; within a job no two instances overlap."""
    dut = [("gtl_a", 1.44, ["Y", "A"]), ("sg13g2_b", 4.8, [f"P{k}" for k in range(9)])]
    _, a, width = RC.design(dut, 2.4, 2.88, only={"gtl_a"})
    _, b, width_b = RC.design(dut, 2.4, 2.88, only={"sg13g2_b"})
    assert width == width_b
    da = {(i["row"], i["offset"]): i["x"] for i in a if i["role"] == "d"}
    db = {(i["row"], i["offset"]): i["x"] for i in b if i["role"] == "d"}
    assert da == db and len(da) == 28
    assert sum(1 for i in a if i["role"] == "sink" and i["x"] < da[(i["row"], i["offset"])]) == 28 * 1
    assert sum(1 for i in b if i["role"] == "sink" and i["x"] < db[(i["row"], i["offset"])]) == 28 * 2
    for insts in (a, b):
        for r in {i["row"] for i in insts}:
            row = sorted((i["x"], i["x"] + i["w"]) for i in insts if i["row"] == r)
            assert all(x2 <= n1 + 1e-9 for (_, x2), (n1, _) in zip(row, row[1:])), row


# ---------------------------------------------------------------- the router verdict -------------
PINS = ["Y", "A"]
ORD = {1: "1st", 2: "2nd", 3: "3rd"}


def _rpt(markers):
    return "".join(f"violation type: {t}\n\tsrcs: net:n1 net:n2\n\tbbox = ({x:.4f}, {y:.4f}) - ({x + 0.1:.4f}, {y + 0.1:.4f}) "
                   f"on Layer Metal1\n" for t, x, y in markers)


def _log(counts):
    """An OpenROAD detailed-route log: per iteration its start and its violation count."""
    out = "[INFO DRT-0194] Start detail routing.\n"
    for i, n in counts:
        kind = "guides tiles" if i == 3 else "optimization"
        out += (f"[INFO DRT-0195] Start {ORD.get(i, f'{i}th')} {kind} iteration.\n"
                f"    Completing 100% with {n} violations.\n[INFO DRT-0199]   Number of violations = {n}.\n")
    return out + "[INFO DRT-0198] Complete detail routing.\n"


class Bench:
    """gtl_inv_1 against sg13g2_inv_1, each side its own job's planted evidence in its own folder
    (side_result reads it as it reads a real job's), judged by judge()."""

    def __init__(self, tmp_path):
        self.tmp = tmp_path
        self.cell = C.get("gtl_inv_1")
        self.ref, self.kit_pins = RC.comparable(self.cell)
        dut = [(self.cell.name, 1.44, PINS), (self.ref, 1.44, PINS)]
        self.insts = {s: RC.design(dut, 2.4, 2.88, only={m})[1] for s, m in (("ours", self.cell.name), ("kit", self.ref))}
        self.master = {"ours": self.cell.name, "kit": self.ref}

    def at(self, side, k=5):
        """A point inside the k-th DUT instance of a side."""
        i = [x for x in self.insts[side] if x["role"] == "d"][k]
        return i["x"] + 0.3, i["y"] + 1.0

    def side(self, side, aps=None, final=(), iter1=(), counts=None, rc=0, errors="", pins=PINS, patterns=28,
             write1=True, write_final=True, text1=None, text_final=None):
        d = self.tmp / side
        d.mkdir(exist_ok=True)
        for old in d.glob("drc.rpt*"):
            old.unlink()
        if counts is None:      # iteration 0 worse, iteration 1's report, then the end
            counts = [(0, len(iter1) + 3), (1, len(iter1))] + ([(2, len(final))] if iter1 or final else [])
        if write_final:
            (d / "drc.rpt").write_text(_rpt(final) if text_final is None else text_final)
        if write1:
            (d / "drc.rpt-1.rpt").write_text(_rpt(iter1) if text1 is None else text1)
        m = self.master[side]
        aps = {"Y": 140, "A": 336} if aps is None else aps
        res = {"aps": {f"{m}/{p}": n for p, n in aps.items()}, "patterns": {m: patterns}, "routed_nets": 10, "nets": 12}
        text = errors + _log(counts) + ("" if rc else "GTL-RC " + json.dumps(res) + "\n")
        return RC.side_result(m, list(pins), self.insts[side], rc, text, d)

    def judge(self, ours=None, kit=None, kit_why="", opins=PINS):
        ours = self.side("ours") if ours is None else ours
        kit = self.side("kit") if kit is None else (None if kit == "missing" else kit)
        return RC.judge(self.cell, self.ref, self.kit_pins, opins, PINS, ours, kit, kit_why, 1.0)


def _fig(r, item):
    return next(f for f in r["figures"] if f.item == item)


def test_router_verdict_clean_passes(tmp_path):
    B = Bench(tmp_path)
    r = B.judge()
    assert r["ok"] and not r["fatal"], r["problems"]
    assert {f.item for f in r["figures"]} == {"Y", "A", "left"} and all(f.ok for f in r["figures"])
    assert _fig(r, "Y").value == 5.0 and _fig(r, "left").value == 0


def test_router_verdict_one_instance_failing_among_many(tmp_path):
    """One violation left at one of our 28 instances fails (figure `left` 1); the same at the kit's
    cell, in the kit's job, does not."""
    B = Bench(tmp_path)
    r = B.judge(ours=B.side("ours", final=[("Short", *B.at("ours"))]))
    assert not r["ok"] and r["left"] == 1 and not r["fatal"]
    f = _fig(r, "left")
    assert (f.value, f.ok) == (1, False) and "offset" in f.text and "left after routing" in f.text
    r = B.judge(kit=B.side("kit", final=[("Short", *B.at("kit"))]))
    assert r["ok"], r["problems"]


def test_router_iteration_1_counts_both_sides(tmp_path):
    """Violations after the router's iteration 1 at each side's DUT instances (drc.rpt-1.rpt), one
    marker away from any DUT not counted; recorded, not judged."""
    B = Bench(tmp_path)
    ours = B.side("ours", iter1=[("Short", *B.at("ours", 1)), ("Short", *B.at("ours", 2)), ("Short", 1.0, 1.0)])
    kit = B.side("kit", iter1=[("Short", *B.at("kit", 3))])
    r = B.judge(ours, kit)
    assert (r["iter1_ours"], r["iter1_kit"]) == (2, 1) and r["ok"], r["problems"]
    assert "violations after the router's iteration 1 per instance: ours 0.07 (2/28)" in r["summary"]


@pytest.mark.parametrize("ours,kit,ok", [(140, 140, True), (139, 140, False), (141, 140, True)])
def test_router_access_points_just_past(tmp_path, ours, kit, ok):
    """One access point over the 28 patterns (1/28) under the kit's pin fails; equal passes."""
    B = Bench(tmp_path)
    r = B.judge(B.side("ours", aps={"Y": ours, "A": 336}), B.side("kit", aps={"Y": kit, "A": 336}))
    assert r["ok"] is ok and _fig(r, "Y").ok is ok and not r["fatal"], r["problems"]
    assert _fig(r, "Y").value == ours / 28


@pytest.mark.parametrize("ours,kit,ok", [((99, 20), (109, 22), False), ((109, 22), (99, 20), True)])
def test_router_access_points_compared_unrounded(tmp_path, ours, kit, ok):
    """4.95 (99/20) against 4.9545... (109/22) differ only beyond the second decimal: ours under the
    kit's fails, over it passes (both printed 4.95; rounded, both passed)."""
    B = Bench(tmp_path)
    r = B.judge(B.side("ours", aps={"Y": ours[0], "A": 12 * ours[1]}, patterns=ours[1]),
                B.side("kit", aps={"Y": kit[0], "A": 12 * kit[1]}, patterns=kit[1]))
    f = _fig(r, "Y")
    assert f.ok is ok and r["ok"] is ok, r["problems"]
    assert f.value == ours[0] / ours[1] and "4.95 access points per context" in f.text and "the kit's sg13g2_inv_1 Y 4.95" in f.text
    assert r["aps"]["Y"]["ours"] == ours[0] / ours[1] and r["aps"]["Y"]["kit"] == kit[0] / kit[1]


def test_router_pin_without_a_kit_pin_of_its_name_meets_the_fewest(tmp_path):
    B = Bench(tmp_path)
    ours = B.side("ours", aps={"Y": 140, "A": 336, "Z": 139}, pins=["Y", "A", "Z"])
    r = B.judge(ours, opins=["Y", "A", "Z"])
    f = _fig(r, "Z")
    assert not f.ok and "the kit's sg13g2_inv_1 Y (its fewest) 5.00" in f.text and r["aps"]["Z"]["kit_pin"] == "Y (its fewest)"


def test_router_verdict_without_evidence_fails(tmp_path):
    B = Bench(tmp_path)
    r = B.judge(ours=B.side("ours", rc=139))
    assert not r["ok"] and "openroad did not finish (rc=139)" in r["fatal"][0] and not r["figures"]
    r = B.judge(kit="missing", kit_why="route_kit.json missing")
    assert not r["ok"] and any(p.startswith("kit side: route_kit.json missing") for p in r["fatal"])
    r = B.judge(ours=B.side("ours", aps={"Y": 140}))
    assert not r["ok"] and any("pin A: no access point data" in p for p in r["fatal"])
    r = B.judge(ours=B.side("ours", aps={}))
    assert not r["ok"] and "no access point data" in r["fatal"]
    r = B.judge(ours=B.side("ours", errors="[ERROR DRT-0073] No access point for o0_d/Y (gtl_inv_1).\n"))
    assert not r["ok"] and any("DRT-0073" in p for p in r["fatal"])
    r = B.judge(kit=B.side("kit", rc=1))
    assert not r["ok"] and any(p.startswith("kit side: openroad did not finish") for p in r["fatal"])


def test_router_zero_signal_pins_fails(tmp_path):
    """A LEF of ours with no signal pin: nothing to judge, fatal (never a pass with no figure)."""
    B = Bench(tmp_path)
    ours = B.side("ours", aps={}, pins=[])
    assert "no signal pin of gtl_inv_1 in its LEF" in ours["problems"]
    r = B.judge(ours, opins=[])
    assert not r["ok"] and any("no signal pin" in p for p in r["fatal"])


# ------------------------------------------------ the DRC reports read strictly (issue 44, part 3)
def test_drc_reports_as_openroad_writes_them_pass(tmp_path):
    """drc.rpt-1.rpt holds the markers after iteration 1 (its count the log's after "Start 1st"),
    drc.rpt the final ones (the log's last count)."""
    B = Bench(tmp_path)
    m = [("Short", *B.at("ours", 1)), ("Metal Spacing", 1.0, 1.0)]
    s = B.side("ours", iter1=m, final=m[:1], counts=[(0, 23), (1, 2), (2, 2), (3, 1)])
    assert not s["problems"] and s["iter1"] == 1 and len(s["left"]) == 1, s["problems"]


def test_drc_router_done_after_iteration_0_final_report_stands_for_iteration_1(tmp_path):
    B = Bench(tmp_path)
    s = B.side("ours", counts=[(0, 0)], write1=False)
    assert not s["problems"] and s["iter1"] == 0 and s["left"] == [], s["problems"]
    s = B.side("ours", counts=[(0, 1)], final=[("Short", *B.at("ours", 1))], write1=False)
    assert not s["problems"] and s["iter1"] == 1 and len(s["left"]) == 1, s["problems"]


@pytest.mark.parametrize("case", ["final_missing", "iter1_missing", "final_unparsed", "iter1_unparsed",
                                  "iter1_one_more_than_log", "iter1_one_fewer_than_log",
                                  "final_one_more_than_log", "final_one_fewer_than_log", "no_count_in_log",
                                  "iteration_1_not_in_log"])
def test_drc_reports_just_past(tmp_path, case):
    """Each report missing, with one marker the pattern does not read, or with one marker more or
    fewer than the log's count, fails (fatal); a log without iteration 1 that did not end after
    iteration 0 fails."""
    B = Bench(tmp_path)
    one = [("Short", *B.at("ours", 1))]
    two = one + [("Short", *B.at("ours", 2))]
    garbled = _rpt(one) + "violation type: Short\n\tsrcs: net:n3\n\tbbox = (1.0, 2.0) - (1.1) on Layer Metal1\n"
    kw = {
        "final_missing": dict(write_final=False),
        "iter1_missing": dict(iter1=one, write1=False),
        "final_unparsed": dict(final=one, text_final=garbled, counts=[(0, 3), (1, 0), (2, 1)]),
        "iter1_unparsed": dict(iter1=one, text1=garbled, counts=[(0, 3), (1, 1), (2, 0)]),
        "iter1_one_more_than_log": dict(iter1=two, counts=[(0, 3), (1, 1), (2, 0)]),
        "iter1_one_fewer_than_log": dict(iter1=one, counts=[(0, 3), (1, 2), (2, 0)]),
        "final_one_more_than_log": dict(final=two, counts=[(0, 3), (1, 0), (2, 1)]),
        "final_one_fewer_than_log": dict(final=one, counts=[(0, 3), (1, 0), (2, 2)]),
        "no_count_in_log": dict(counts=[]),
        "iteration_1_not_in_log": dict(counts=[(0, 3), (2, 0)]),
    }[case]
    s = B.side("ours", **kw)
    assert s["problems"], case
    says = {"final_missing": "final DRC report: drc.rpt missing",
            "iter1_missing": "iteration 1's DRC report: drc.rpt-1.rpt missing",
            "final_unparsed": "final DRC report: drc.rpt: 3 line(s) the marker pattern does not read "
                              "(first: 'violation type: Short'; 1 marker(s) read)",
            "iter1_unparsed": "iteration 1's DRC report: drc.rpt-1.rpt: 3 line(s) the marker pattern does not read",
            "iter1_one_more_than_log": "drc.rpt-1.rpt: 2 marker(s), the log's count after iteration 1 is 1",
            "iter1_one_fewer_than_log": "drc.rpt-1.rpt: 1 marker(s), the log's count after iteration 1 is 2",
            "final_one_more_than_log": "drc.rpt: 2 marker(s), the log's last count (iteration 2) is 1",
            "final_one_fewer_than_log": "drc.rpt: 1 marker(s), the log's last count (iteration 2) is 2",
            "no_count_in_log": "the log gives no detailed-route violation count",
            "iteration_1_not_in_log": "the log shows no iteration 1"}[case]
    assert any(says in p for p in s["problems"]), s["problems"]
    r = B.judge(ours=s)
    assert not r["ok"] and r["fatal"]
    # the same on the kit side fails the check too
    r = B.judge(kit=B.side("kit", **kw))
    assert not r["ok"] and any(p.startswith("kit side: ") for p in r["fatal"])


def test_parse_drc_reads_a_real_report_and_refuses_the_rest(tmp_path):
    p = tmp_path / "r.rpt"
    p.write_text("violation type: Metal Spacing\n\tsrcs: net:n181\n\tbbox = (7.0300, 69.5000) - (7.0400, 69.9050) on Layer Metal2\n"
                 "violation type: Metal Spacing\n\tsrcs: net:n316 net:n317\n\tbbox = (33.2850, 115.0950) - (33.4550, 115.3050) on Layer Metal1\n")
    m = RC.parse_drc(p)
    assert [x["layer"] for x in m] == ["Metal2", "Metal1"] and m[1]["srcs"] == ["net:n316", "net:n317"]
    p.write_text("")
    assert RC.parse_drc(p) == []
    for bad in ("garbage\n", "violation type: Short\n", _rpt([("Short", 1, 1)]) + "  comment: x\n"):
        p.write_text(bad)
        with pytest.raises(RC.ReportError):
            RC.parse_drc(p)
    with pytest.raises(RC.ReportError):
        RC.parse_drc(tmp_path / "none.rpt")


# ---------------------------------------------------------------- NOT_MET listing --------------
NM_HEAD = "| figure | target | measured | where |\n|---|---|---|---|\n"
LISTED = yaml.safe_load((ROOT / "tests" / "cases" / "ci_route_listed.yaml").read_text())


def _not_met(tmp_path, check, keys):
    nm = tmp_path / "NOT_MET.md"
    row = f"| a figure ({check}: " + ", ".join(f"`{k}`" for k in keys) + ") | limit | value | here |\n"
    nm.write_text(NM_HEAD + (row if keys else ""))
    return nm


@pytest.mark.parametrize("case", LISTED["route"], ids=lambda c: c["name"])
def test_route_listed_miss_is_its_own_figure_only(tmp_path, monkeypatch, capsys, case):
    """tests/cases/ci_route_listed.yaml, route: main() on planted router evidence (run() replaced by
    the planted judge(); no OpenROAD) against a one-row NOT_MET.md."""
    B = Bench(tmp_path)
    ours = B.side("ours", aps=case["aps"], rc=case.get("openroad_rc", 0),
                  final=[("Short", *B.at("ours", k)) for k in range(case.get("left", 0))])
    r = B.judge(ours, "missing" if case.get("kit") == "missing" else None,
                kit_why="route_kit.json: no usable reference for gtl_inv_1 (KeyError: 'gtl_inv_1'): run `make route-kit-ref`")
    monkeypatch.setattr(RC, "run", lambda *a, **k: r)
    nm = _not_met(tmp_path, "route", case["keys"])
    rc = RC.main(["route", "gtl_inv_1", "--not-met", str(nm), "--no-record"])
    out = capsys.readouterr()
    text = out.out + out.err
    assert rc == case["rc"], (case["name"], text)
    assert all(t in text for t in case["says"]), (case["name"], text)


def _lef_copy(tmp_path, case):
    c = C.get("gtl_xor2_1")
    text = c.lef.read_text()
    if case.get("lef") == "garbled":
        text = re.sub(r"SIZE [^;]*;", "", text)
    elif case.get("lef") == "no_signal_pin":
        text = re.sub(r"  PIN (\S+)\n(?:(?!  END \1\n).)*USE SIGNAL.*?  END \1\n", "", text, flags=re.S)
        assert "USE SIGNAL" not in text.split(f"MACRO {c.name}")[1]
    else:
        for pin, dx in case.get("move", {}).items():
            text = _moved(text, c.name, pin, dx)
        if case.get("m2obs"):
            rects = "".join(f"      RECT 1.0 {1.0 + 0.5 * k:.3f} 1.2 {1.2 + 0.5 * k:.3f} ;\n" for k in range(case["m2obs"]))
            head, rest = text.split(f"MACRO {c.name}", 1)
            body, tail = rest.split("  OBS\n", 1)
            text = head + f"MACRO {c.name}" + body + "  OBS\n    LAYER Metal2 ;\n" + rects + tail
    f = tmp_path / "gtl_xor2_1.lef"
    f.write_text(text)
    return f


@pytest.mark.parametrize("case", LISTED["pins"], ids=lambda c: c["name"])
def test_pins_listed_miss_is_its_own_figure_only(tmp_path, capsys, case):
    """tests/cases/ci_route_listed.yaml, pins: main() on a copy of gtl_xor2_1's LEF with a pin moved or
    Metal2 obstructions added (a deliberate test bug in a copy, never in the product) against a
    one-row NOT_MET.md."""
    f = _lef_copy(tmp_path, case)
    nm = _not_met(tmp_path, "pins", case["keys"])
    rc = RC.main(["pins", "gtl_xor2_1", "--lef", str(f), "--not-met", str(nm), "--no-record"])
    out = capsys.readouterr()
    text = out.out + out.err
    assert rc == case["rc"], (case["name"], text)
    assert all(t in text for t in case["says"]), (case["name"], text)


def test_pins_figures_one_per_pin_and_obs():
    r = RC.check_pins(C.get("gtl_xor2_1"))
    assert r["ok"] and not r["fatal"]
    assert {(f.item, f.value, f.ok) for f in r["figures"]} == {("X", 0.22, True), ("A", 1.08, True), ("B", 0.52, True),
                                                                ("obs", 0, True)}


def test_the_real_not_met_route_and_pins_keys_name_real_cells_and_pins():
    """Every route / pins key of the real NOT_MET.md names a row cell and one of its signal pins (or
    `left` / `obs`): a key naming nothing would never be judged.  The rows' values are not read here."""
    cells = C.all_cells()
    for check, extra in (("route", "left"), ("pins", "obs")):
        for (subject, item), L in NM.listed(ROOT / "NOT_MET.md", check).items():
            assert subject in cells, (check, L.text)
            pins = RC.lef_pins(cells[subject].lef, subject)[1]
            assert item in pins + [extra], (check, L.text, pins)
            assert L.op == ("<=" if item in ("left", "obs") else ">="), (check, L.text)


# ---------------------------------------------------------------- copies of a real LEF ----------
def _moved(text, cell, pin, dx):
    """A copy of a LEF with every rectangle of one pin of one macro moved dx um in x (a deliberate
    test bug, never written over the product)."""
    head, rest = text.split(f"MACRO {cell}", 1)
    pre, body = rest.split(f"  PIN {pin}\n", 1)
    pbody, post = body.split(f"  END {pin}\n", 1)
    pbody = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                   lambda m: f"RECT {float(m.group(1)) + dx:.3f} {m.group(2)} {float(m.group(3)) + dx:.3f} {m.group(4)}", pbody)
    return head + f"MACRO {cell}" + pre + f"  PIN {pin}\n" + pbody + f"  END {pin}\n" + post


def test_xor2_pin_one_grid_step_nearer_the_edge_fails(tmp_path):
    c = C.get("gtl_xor2_1")
    text = c.lef.read_text()
    good = RC.check_pins(c)
    assert good["ok"] and good["clearance"]["X"] == pytest.approx(RC.PIN_EDGE), good
    bad = tmp_path / "gtl_xor2_1.lef"
    bad.write_text(_moved(text, c.name, "X", -0.005))
    r = RC.check_pins(c, bad)
    assert not r["ok"] and r["problems"] == ["pin X 0.215 um from the cell edge (< 0.22)"], r["problems"]


def test_router_check_catches_the_old_xor2_pin(tmp_path):
    """A copy of gtl_xor2_1's LEF with X where it was before the redraw (0.13 um from the left
    edge, the trap a gcd run met): violations are left after routing at our cell (4 iterations
    here, to keep CI short: the trap is left after 16 as well, issue 39); the kit side comes from
    the committed reference (reports/route_kit.json), which the iteration limit does not change."""
    c = C.get("gtl_xor2_1")
    bad = tmp_path / "gtl_xor2_1.lef"
    bad.write_text(_moved(c.lef.read_text(), c.name, "X", -0.09))
    r = RC.run(c.name, bad, tmp_path / "rc", "xor2_old_pin", iters=4)
    f = _fig(r, "left")
    assert not r["ok"] and f.value >= 1 and not f.ok and "left after routing" in f.text, r["problems"]
    # the kit side's evidence (the committed reference, its job unchanged by a LEF of ours) holds,
    # and our side's reports are whole (each the log's count)
    assert not r["fatal"], r["fatal"]
