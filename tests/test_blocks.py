"""Release-0.2 tap blocks (issue 8): the damaged copies are caught, the block descriptions agree
with the tap circuits, and the tooling refuses bad input clearly."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import blockdamage, blocks as BL, cells as C  # noqa: E402
from taps import bench as TB  # noqa: E402

CASES = blockdamage.cases()


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_damaged_block_is_caught(path):
    """Each damaged copy (tests/cases/block_*.yaml) must be caught by the check it names; the
    verdict is recorded (check 'damage') for the final table."""
    case = blockdamage.load_case(path)
    import json
    from gtl.env import BUILD
    good = BUILD / "results" / case["check"].replace("blk_ext_load", "blk_ext") / f"{case.get('tap', case['block'])}.json"
    assert good.is_file(), f"no verdict of the good block ({good}): a catch would prove nothing (make test-blocks runs it first)"
    assert json.loads(good.read_text())["ok"], f"the good block fails {case['check']} already: a catch would prove nothing"
    rec = blockdamage.run(path)
    assert rec["ok"], rec["summary"]


def test_every_project_rule_has_a_damaged_copy():
    deck = (ROOT / "klayout" / "gtl_project.drc").read_text()
    rules = set(re.findall(r'output\("([A-Z]+\.[a-z0-9]+)"', deck))
    assert {"HBT.a", "HBT.b", "SYM.a", "SYM.b", "BIAS.a", "BIAS.b", "BIAS.c"} <= rules
    expected = {yaml.safe_load(p.read_text()).get("expect") for p in CASES
                if yaml.safe_load(p.read_text())["check"] == "blk_deck"}
    # the macro's deck cases count too (SYM.c, the shared output pair, exists on the macro only);
    # a case that must pass the deck proves no rule
    from gtl import macrodamage
    for p in macrodamage.cases():
        d = macrodamage.load_case(p)
        if d["check"] == "macro_deck" and d.get("must", "fail") == "fail":
            expected.add(d["expect"])
    assert rules <= expected, f"project rules without a damaged copy: {sorted(rules - expected)}"


def test_blocks_follow_the_tap_design():
    """blocks.yaml and the layout-independent schematics use the sizes of taps/design.yaml."""
    d = TB.design()
    for b in BL.all_blocks().values():
        cdl = b.cdl.read_text()
        if b.kind in ("bcml", "c3mos"):
            t = d["tails"][b.itail_ma][b.kind]
            assert b.params["inverter"] == t["inverter"], b.name
            assert re.search(rf"\b{t['inverter']}\b", cdl), b.name
            if b.kind == "bcml":
                assert b.params["nx"] == t["nx"], b.name
                assert len(re.findall(rf"npn13G2 Nx={t['nx']}\b", cdl)) == 2, b.name
            else:
                assert b.params["wsw"] == t["wsw"] and b.params["ngsw"] == t["ngsw"], b.name
                assert len(re.findall(rf"w={t['wsw']} l=130.00n ng={t['ngsw']}\b", cdl)) == 2, b.name
            assert b.loads and BL.get(b.loads).itail_ma == b.itail_ma
        if b.kind == "term":
            w = d["tails"][b.itail_ma]["load"]["w"]
            assert b.params["w"] == w, b.name
            assert len(re.findall(rf"l={b.params['l']} w={w}\b", cdl)) == 2, b.name
            # the 5 nm-grid length gives R_L within 1 % (typ sheet 260 ohm/sq, 35 ohm*um heads)
            wu, lu = TB.si(w), TB.si(b.params["l"])
            r = lu / (wu + 0.006e-6) * 260.0 + 2 * 35e-6 / wu
            assert abs(r / TB.r_load(b.itail_ma) - 1) < 0.01, (b.name, r)
        if b.kind == "tail":
            # a design tail has its design's MT; a finger-scaled one (fingers_of) that design's MT scaled
            # by fingers as taps/bench.py tail_instance(..., fingers=True) scales it: round(ngt * scale)
            # fingers (Python's round) of the design's finger width, L and reference MR unchanged
            t = d["tails"][b.design_ma]["tail"]
            ngt_d, wf = int(t["ngt"]), TB.si(t["wt"]) / int(t["ngt"])
            scale = b.itail_ma / b.design_ma
            ngt = b.params["ngt"]
            if b.fingers_of is None:
                assert scale == 1 and ngt == ngt_d and b.params["wt"] == t["wt"], b.name
            else:
                assert b.fingers_of in d["tails"] and b.finger_scale == scale < 1, b.name
                assert ngt == round(ngt_d * scale), (b.name, ngt, ngt_d * scale)
            assert abs(TB.si(b.params["wt"]) - ngt * wf) < 1e-12 and b.params["wt"] == f"{ngt * wf * 1e6:g}u", b.name
            assert b.params["lt"] == d["tail"]["lt"] and ngt % b.params["mt_rows"] == 0, b.name
            lt = TB.si(d["tail"]["lt"]) * 1e6
            assert re.search(rf"^MMT E H VSS VSS sg13_lv_nmos m=1 w={b.params['wt']} l={lt:g}u ng={ngt}$", cdl, re.M), b.name
            assert re.search(rf"^MMR D H VSS VSS sg13_lv_nmos m=1 w={wf * 1e6:g}u l={lt:g}u ng=1$", cdl, re.M), b.name


def test_sizes_are_whole_rows_and_sites():
    for b in BL.all_blocks().values():
        assert b.rows % 2 == 0 and b.sites > 4
        assert abs(b.width - b.sites * 0.48) < 1e-9 and abs(b.height - b.rows * 3.78) < 1e-9


def run(*args, env=None):
    e = dict(os.environ, PYTHONPATH=str(ROOT))
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True, text=True, env=e)


def test_unknown_block_is_named():
    p = run("gtl.blocks", "drc", "gtl_nosuch")
    assert p.returncode == 2 and "unknown block 'gtl_nosuch'" in p.stderr and "gtl_tap_bcml_2m" in p.stderr


def test_malformed_spec(tmp_path):
    f = tmp_path / "blocks.yaml"
    (tmp_path / "g.rb").write_text("")
    f.write_text("blocks:\n  gtl_x: {kind: bcml, generator: g.rb, sites: 10, rows: 3, params: {}, pins: {}}\n")
    with pytest.raises(BL.SpecError, match="rows must be an even"):
        BL._load(f)
    f.write_text("blocks:\n  gtl_x: {kind: flux, generator: g.rb, sites: 10, rows: 2, params: {}, pins: {}}\n")
    with pytest.raises(BL.SpecError, match="unknown kind 'flux'"):
        BL._load(f)
    f.write_text("blocks:\n  gtl_x: {kind: term, itail_ma: 1, fingers_of: 2, generator: g.rb, sites: 10, rows: 2, "
                 "params: {}, pins: {}}\n")
    with pytest.raises(BL.SpecError, match="fingers_of applies to tail blocks only"):
        BL._load(f)
    f.write_text("blocks:\n  gtl_x: {kind: tail, itail_ma: 3, fingers_of: 2, generator: g.rb, sites: 10, rows: 2, "
                 "params: {}, pins: {}}\n")
    with pytest.raises(BL.SpecError, match="fingers_of must be the design tail"):
        BL._load(f)
    f.write_text("blocks: [unclosed\n")
    with pytest.raises(BL.SpecError, match="malformed YAML"):
        BL._load(f)


def test_generator_error_leaves_no_gds(tmp_path):
    """A block too narrow for its devices: the generator names the block and the reason, no GDS."""
    b = BL.get("gtl_term_rppd_2m")
    out = tmp_path / "t.gds"
    p = dict(b.gen_params(), sites=10)
    with pytest.raises(BL.BlockError, match="gtl_term_rppd_2m: generator term_rppd.rb failed: .*do not fit"):
        BL.build(b, out, params=p)
    assert not out.exists() and not list(tmp_path.glob("*.gds"))


# ---------------------------------------------------------------- issue 28: verdicts need evidence
def test_deck_with_a_flag_dropped_fails(tmp_path):
    """The project deck run on gtl_tap_bcml_2m with its hbt flag left off (a copy of the
    description, not the product) reports no HBT rule; judged against the real description
    (hbt: true) that fails, while the full run passes."""
    import dataclasses
    b = BL.get("gtl_tap_bcml_2m")
    assert b.hbt and b.gds.is_file()
    r = BL.run_deck(dataclasses.replace(b, hbt=False), b.gds, tmp_path / "deck")
    assert r["done"] and r["errors"] == 0 and "HBT.a" not in r["ran"]
    miss = BL.deck_missing(b, r)
    assert len(miss) == 2 and all("HBT." in m for m in miss), miss
    full = BL.run_deck(b, b.gds, tmp_path / "deck_full")
    assert BL.deck_missing(b, full) == [] and full["errors"] == 0


@pytest.mark.parametrize("name", ["gtl_tap_bcml_2m", "gtl_term_rppd_2m", "gtl_tail_2m"])
def test_blk_pex_fails_a_schematic_one_device_off(name):
    """The good extracted netlist judged against a copy of the schematic with one device's
    multiplier raised by one (m=1 -> m=2, or m=2 added): the device count differs by that device."""
    from gtl import blockpex as BP
    b = BL.get(name)
    assert b.pex_netlist.is_file(), "make test-blocks extracts the blocks first"
    text = b.cdl.read_text() + "".join("\n" + C.get(c).cdl.read_text() for c in b.cells)
    body = [ln for ln in b.pex_netlist.read_text().splitlines() if not ln.startswith("*")]
    good = {"R": 1, "C": 1, "devices": 0, "by_model": BP.extracted_devices(body),
            "schematic": BP.schematic_devices(text, name)}
    assert BP.judge(good)[0], BP.judge(good)[1]
    dev = next(ln for ln in b.cdl.read_text().splitlines() if ln[:1] in "MQRC")
    bad = text.replace(dev, dev.replace(" m=1 ", " m=2 ", 1) if " m=1 " in dev else dev + " m=2", 1)
    assert bad != text
    ok, why = BP.judge(dict(good, schematic=BP.schematic_devices(bad, name)))
    assert not ok and "differ" in why, why
