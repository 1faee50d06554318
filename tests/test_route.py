"""The router check and the static pin rules (issue 39, gtl/routecheck.py): limits with cases just
past them on each side and just inside, the verdict on planted router results (one instance failing
among many), the NOT_MET.md listing, and garbled or missing input.  No OpenROAD run here: make
test-route runs the real check on every cell."""
import json
import re
import sys
from pathlib import Path

import pytest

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


# ---------------------------------------------------------------- the router verdict -------------
def _planted(tmp_path, final=(), first=(), aps=None, rc=0, errors=""):
    cell = C.get("gtl_inv_1")
    ref, kit_pins = RC.comparable(cell)
    v, insts, _ = RC.design([(cell.name, 1.44, ["Y", "A"]), (ref, 1.44, ["Y", "A"])], 2.4, 2.88)
    def rpt(markers):
        return "".join(f"violation type: {t}\n\tsrcs: net:n1 net:n2\n\tbbox = ({x:.4f}, {y:.4f}) - ({x + 0.1:.4f}, {y + 0.1:.4f}) "
                       f"on Layer Metal1\n" for t, x, y in markers)
    (tmp_path / "drc.rpt").write_text(rpt(final))
    if first:
        (tmp_path / "drc.rpt-1.rpt").write_text(rpt(first))
    aps = aps or {f"{cell.name}/Y": 28 * 5, f"{cell.name}/A": 28 * 12, f"{ref}/Y": 28 * 5, f"{ref}/A": 28 * 12}
    res = {"aps": aps, "patterns": {cell.name: 28, ref: 28}, "routed_nets": 10, "nets": 12}
    text = errors + ("" if rc else "GTL-RC " + json.dumps(res)) + ("\n[INFO DRT-0199]   Number of violations = 0.\n" if not first else "")
    # both sides read from one planted job here; gtl.routecheck.run reads each side from its own
    ours = RC.side_result(cell.name, ["Y", "A"], insts, rc, text, tmp_path)
    kit = RC.side_result(ref, ["Y", "A"], insts, rc, text, tmp_path)
    return RC.judge(cell, ref, kit_pins, ["Y", "A"], ["Y", "A"], ours, kit, "", 1.0), insts


def _at(insts, master_prefix, k=5):
    i = [x for x in insts if x["master"].startswith(master_prefix) and x["role"] == "d"][k]
    return i["x"] + 0.3, i["y"] + 1.0


def test_router_verdict_clean_passes(tmp_path):
    r, _ = _planted(tmp_path)
    assert r["ok"], r["problems"]


def test_router_verdict_one_instance_failing_among_many(tmp_path):
    """One violation left at one of our 28 instances fails; the same at the kit's cell does not."""
    _, insts = _planted(tmp_path)
    r, _ = _planted(tmp_path, final=[("Short", *_at(insts, "gtl_"))])
    assert not r["ok"] and r["left"] == 1 and "offset" in r["problems"][0]
    r, _ = _planted(tmp_path, final=[("Short", *_at(insts, "sg13g2_inv"))])
    assert r["ok"], r["problems"]


def test_router_first_iteration_counts_both_sides(tmp_path):
    _, insts = _planted(tmp_path)
    first = [("Short", *_at(insts, "gtl_", 1)), ("Short", *_at(insts, "gtl_", 2)), ("Short", *_at(insts, "sg13g2_inv", 3))]
    r, _ = _planted(tmp_path, first=first)
    assert (r["first_ours"], r["first_kit"]) == (2, 1)
    r, _ = _planted(tmp_path, first=list(reversed(first)))
    assert (r["first_ours"], r["first_kit"]) == (2, 1)


@pytest.mark.parametrize("ours,kit,ok", [(140, 140, True), (139, 140, False), (141, 140, True)])
def test_router_access_points_just_past(tmp_path, ours, kit, ok):
    aps = {"gtl_inv_1/Y": ours, "gtl_inv_1/A": 300, "sg13g2_inv_1/Y": kit, "sg13g2_inv_1/A": 300}
    r, _ = _planted(tmp_path, aps=aps)
    assert r["ok"] is ok, r["problems"]


def test_router_verdict_without_evidence_fails(tmp_path):
    r, _ = _planted(tmp_path, rc=1)
    assert not r["ok"] and "did not finish" in r["problems"][0]
    cell = C.get("gtl_inv_1")
    ref, kit_pins = RC.comparable(cell)
    ours = {"aps": {"Y": 140, "A": 336}, "patterns": 28, "n": 28, "first": None, "left": [], "problems": []}
    r = RC.judge(cell, ref, kit_pins, ["Y", "A"], ["Y", "A"], ours, None, "route_kit.json missing", 1.0)
    assert not r["ok"] and any(p.startswith("kit side: route_kit.json missing") for p in r["problems"])
    r, _ = _planted(tmp_path, aps={"sg13g2_inv_1/Y": 5})
    assert not r["ok"] and any("no access point data" in p for p in r["problems"])
    r, _ = _planted(tmp_path, errors="[ERROR DRT-0073] No access point for o0_d/Y (gtl_inv_1).\n")
    assert not r["ok"] and any("DRT-0073" in p for p in r["problems"])


# ---------------------------------------------------------------- NOT_MET listing --------------
def test_listed_verdict_both_ways(tmp_path):
    p = tmp_path / "NM.md"
    p.write_text("# x\n\n| figure | target | measured | where |\n|---|---|---|---|\n"
                 "| router check: route: `gtl_a`, `gtl_b` | clean | 2 left | here |\n")
    listed = NM.keys(p, "route")
    assert set(listed) == {"gtl_a", "gtl_b"} and NM.keys(p, "pins") == {}
    assert NM.listed_verdict(False, "bad", "gtl_a", listed, p)[0] is True        # a listed miss
    assert NM.listed_verdict(True, "good", "gtl_a", listed, p)[0] is False       # met now: remove the row
    assert NM.listed_verdict(False, "bad", "gtl_c", listed, p)[0] is False       # not listed: fails
    assert NM.listed_verdict(True, "good", "gtl_c", listed, p)[0] is True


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
    assert not r["ok"] and r["left"] >= 1 and any("left after routing" in p for p in r["problems"]), r["problems"]
    # the kit side's evidence (the committed reference, its job unchanged by a LEF of ours) holds
    assert not any(p.startswith("kit side") for p in r["problems"]), r["problems"]
