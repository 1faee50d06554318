"""Issue 5 tooling: the block generator, its reference, the SDF rewrite and the damage cases.
(The flow and sign-off themselves run from mk/pnr.mk; their damaged copies run in pnr.damage.)"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pnr import block as B, damage as D, gls as G  # noqa: E402
from proofs import prbs7  # noqa: E402


def test_block_instantiates_every_role_with_our_cells():
    b = B.load()
    v = B.verilog(b, set())
    for cell in b.our_cells():
        assert f"  {cell} " in v, cell
    assert "sg13g2_" not in v                     # no kit cell in our own netlist
    assert {1, 2, 4, 8} <= set(b.inv_drives())     # every inverter drive is used


def test_standin_netlist_names_stay_flat():
    b = B.load()
    v = B.verilog(b, set(b.roles))
    assert "standin" not in v and "." not in "".join(l.split("(")[0] for l in v.splitlines() if "sg13g2_" in l)
    assert "gtl_sermux2_1" not in v and "sg13g2_mux2_1 umuxf0_m0" in v


def _parallel_lfsr(seed, words):
    """Independent model of the 4-bit-per-clock window update the netlist implements."""
    w = prbs7.seed_bits(seed)
    out = []
    for _ in range(words):
        out += w[:4]
        w = w[4:7] + [w[j] ^ w[j + 1] for j in range(4)]
    return out


def test_parallel_lfsr_equals_reference():
    for seed in (1, 0x40, 0x7F, 0x2A):
        assert _parallel_lfsr(seed, 70) == prbs7.lfsr(prbs7.seed_bits(seed), 280)


def test_netlist_carries_the_parallel_update():
    v = B.verilog(B.load(), set())
    for j in range(4):
        assert f"ux{3 + j} (.X(x{3 + j}), .A(w{j}), .B(w{j + 1}))" in v
    assert "assign d1 = w5;" in v and "assign d2 = w6;" in v


def test_expected_taps_are_symbol_spaced():
    b = B.load()
    e = B.expected(b, 40)
    s = B.reference(b, 40)
    assert "SER" not in e and sorted(e) == sorted(b.tap_ports())
    for k in range(b.taps):
        assert e[f"TAP{k}"][:k] == [None] * k
        assert e[f"TAP{k}"][k:20] == s[:20 - k]
        assert e[f"TAP{k}_N"][k:20] == [1 - x for x in s[:20 - k]]
    assert B.expected(b, 40, lead=1)["TAP2"][3:20] == s[:17]


def _mux_inputs(v: str) -> dict:
    """{instance: {pin: net}} of the latch-muxes in the generated netlist."""
    import re
    out = {}
    for name, pins in re.findall(r"^\s*gtl_sermux2_1 (\w+) \((.*)\);", v, re.M):
        out[name] = dict(re.findall(r"\.(\w+)\((\w+)\)", pins))
    return out


def test_netlist_taps_are_the_word_shifted_by_t():
    """A word-level model of the generated netlist (its history flops and each tap's three
    latch-muxes, read from the Verilog text) against expected(): tap t in period 4k + i shows muxA
    D0, muxB D0, muxA D1, muxB D1 of its word (i = 0..3), every flop reset to 0."""
    b = B.load()
    v = B.verilog(b, set())
    mux = _mux_inputs(v)
    assert len(mux) == 3 * b.taps
    words = 40
    s = _parallel_lfsr(b.seed, words)
    exp = B.expected(b, 4 * words)
    for t in range(b.taps):
        a, bb, f = mux[f"umuxa{t}"], mux[f"umuxb{t}"], mux[f"umuxf{t}"]
        assert (f["D0"], f["D1"], f["CLK"], a["CLK"], bb["CLK"]) == (f"za{t}", f"zb{t}", "c2", "c4", "c4")
        for k in range(words):
            cur = s[4 * k:4 * k + 4]
            prev = s[4 * k - 4:4 * k] if k >= 1 else [0] * 4
            pp3 = s[4 * k - 5] if k >= 2 else 0
            nets = dict(zip(B.history_nets(), [pp3] + prev + cur))
            got = [nets[a["D0"]], nets[bb["D0"]], nets[a["D1"]], nets[bb["D1"]]]
            for i in range(4):
                want = exp[f"TAP{t}"][4 * k + i]
                if want is not None:
                    assert got[i] == want, (t, k, i)
    # the history flops: p[i] <- w[i], the scan flop pp3 <- p3 with SCD/SCE from the ports
    for i in range(4):
        assert f"uhist{i} (.Q(p{i}), .CLK(c4), .D(w{i}), .RESET_B(rst));" in v
    assert "gtl_sdfrbp_1 uhist4 (.Q(pp3), .Q_N(pp3n), .CLK(c4), .D(p3), .RESET_B(rst), .SCD(SCD), .SCE(SCE));" in v


def test_only_the_last_stage_and_the_dividers_run_on_the_fast_clocks():
    """Issue 29: CLK clocks only the dividers and the reset synchroniser, c2 only udiv4 and the six
    last latch-mux stages; everything else runs on c4."""
    import re
    v = B.verilog(B.load(), set())
    on = {}
    for inst, clk in re.findall(r"^\s*gtl_\w+ (\w+) \(.*\.CLK\((\w+)\)", v, re.M):
        on.setdefault(clk, set()).add(inst)
    assert on["CLK"] == {"udiv2"} | {f"ursync{i}" for i in range(B.RESET_SYNC)}
    assert on["c2"] == {"udiv4"} | {f"umuxf{t}" for t in range(6)}
    assert set(on) == {"CLK", "c2", "c4"}


def test_scan_bit_reaches_the_last_tap_seven_periods_later():
    b = B.load()
    e = B.expected(b, 60, scan={21: 0, 25: 1})
    plain = B.expected(b, 60)
    assert e["TAP5"][28] == 0 and e["TAP5"][32] == 1
    assert e["TAP5_N"][28] == 1 and e["TAP5_N"][32] == 0
    diff = [(o, j) for o in e for j in range(60) if e[o][j] != plain[o][j]]
    assert {o for o, _ in diff} <= {"TAP5", "TAP5_N"} and {j for _, j in diff} <= {28, 32}
    with pytest.raises(B.BlockError, match="fourth period"):
        B.expected(b, 60, scan={22: 1})


def test_search_periods_are_a_count():
    b = B.load()
    p = b.periods()
    assert len(p) == b.search["steps"] and p[0] == b.search["start_ns"]
    assert all(round(x - y, 4) == b.search["step_ns"] for x, y in zip(p, p[1:]))


def test_bad_block_description_is_refused(tmp_path):
    p = tmp_path / "b.yaml"
    p.write_text((ROOT / "pnr" / "block.yaml").read_text().replace("seed: 0x01", "seed: 0"))
    with pytest.raises(B.BlockError, match="seed"):
        B.load(p)
    p.write_text("top: x\n")
    with pytest.raises(B.BlockError):
        B.load(p)


def test_sdf_rewrite(tmp_path):
    src = tmp_path / "a.sdf"
    src.write_text('(DELAYFILE\n (VOLTAGE 1.200::1.200)\n (CELL\n  (CELLTYPE "top")\n  (INSTANCE)\n  (DELAY\n'
                   '   (ABSOLUTE\n    (INTERCONNECT a b/A (0.0010:0.0020:0.0030) (0.0040::0.0050))\n   )\n  )\n )\n'
                   ' (CELL (CELLTYPE "inv") (INSTANCE u1) (DELAY (ABSOLUTE\n'
                   '    (IOPATH A Y (0.1000:0.2000:0.3000) (0.4000::0.5000))\n ))))\n')
    dst = tmp_path / "b.sdf"
    assert G.sdf_for_icarus(src, dst) == pytest.approx(0.005)
    t = dst.read_text()
    assert "INTERCONNECT" not in t and "(INSTANCE)" not in t
    assert "(0.3000:0.3000:0.3000)" in t and "(0.5000:0.5000:0.5000)" in t
    assert "1.200:1.200:1.200" in t


def test_damage_cases_are_well_formed():
    cases = {D.load(p)["check"] for p in D.cases()}
    assert cases == D.CHECKS                      # every sign-off check has a damaged copy


def test_cdl_edits():
    top = ".SUBCKT t A Y VDD VSS\nXu1 n1 n2 VDD VSS gtl_inv_4\n+ \n.ENDS\n"
    assert "Xu1 n1 n2 VDD VSS gtl_inv_8" in D._cdl_master(top, "u1", "gtl_inv_8")
    with pytest.raises(D.CaseError):
        D._cdl_master(top, "u9", "gtl_inv_8")
    cdl = ROOT / "cells" / "inv" / "gtl_inv_4.cdl"
    out = D._cdl_pins(top, "u1", "A", "Y", [str(cdl)])
    assert "Xu1 n2 n1 VDD VSS gtl_inv_4" in out


def _mk_value(path: Path, var: str) -> list[str]:
    import re
    m = re.search(rf"^(?:export\s+)?{var}\s*:?=\s*(.*)$", path.read_text(), re.M)
    assert m, f"{path.name}: no {var}"
    return m.group(1).split()


def test_pnr_corners_follow_the_corner_table():
    """pnr/config.mk (ORFS: CORNERS = typ slow) and mk/pnr.mk (the record names) name the table's
    set signoff; pnr/views.py's maps come from the table's set liberty."""
    from gtl import corners as K
    from pnr import signoff as S, views as V
    signoff = K.corner_set("signoff")
    assert _mk_value(ROOT / "pnr" / "config.mk", "CORNERS") == [K.corner(n).orfs for n in signoff]
    assert _mk_value(ROOT / "mk" / "pnr.mk", "PNR_CORNERS") == signoff
    assert list(S.STA_CORNER) == signoff
    for n in K.corner_set("liberty"):
        c = K.corner(n)
        assert V.CORNERS[c.orfs] == n and V.KIT_LIB[c.orfs] == c.kit_liberty
        assert V.INTERIM_CORNER[c.orfs][:2] == (c.vdd, c.temp)


# --- gcd (pnr/gcd.py, issue 44): "gcd means ours", the figures and NOT_MET.md's gcd keys --------------
# Made-up metrics into the verdict function, no flow run.  Each case prints the verdict it got.
import math  # noqa: E402
import re  # noqa: E402

from pnr import gcd as GCD  # noqa: E402

GSPEC = GCD.spec()


def _kit_lib_sequential(lib: Path) -> set:
    """The cells of a Liberty file with an ff, latch or statetable group (read here, not by pnr/gcd.py)."""
    text = lib.read_text()
    heads = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M)]
    out = set()
    for i, (s, name) in enumerate(heads):
        body = text[s:heads[i + 1][0] if i + 1 < len(heads) else len(text)]
        if re.search(r"^\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(", body, re.M):
            out.add(name)
    return out


def test_gcd_kit_sequential_is_every_sequential_kit_cell():
    """pnr/gcd.yaml's kit_sequential is exactly the kit's sequential cells, in ORFS's platform Liberty at
    its three corners and in the kit's own; the gtl config makes every one of them dont_use."""
    from gtl.env import flow_home
    libs = sorted((flow_home() / "platforms" / "ihp-sg13g2" / "lib").glob("sg13g2_stdcell_*.lib"))
    assert len(libs) >= 3, libs
    for lib in libs:
        assert _kit_lib_sequential(lib) == set(GSPEC["kit_sequential"]), lib.name
    assert len(GSPEC["kit_sequential"]) == len(set(GSPEC["kit_sequential"])) == 16
    views = dict(lefs=["a.lef"], gds=["a.gds"], cdls=["a.cdl"], libs={"typ": ["t"], "slow": ["s"], "fast": ["f"]})
    cfg = GCD.config_text("gtl", GSPEC, views)
    dont = {c for ln in cfg.splitlines() if ln.startswith("export DONT_USE_CELLS += ") for c in ln.split("+= ")[1].split()}
    assert set(GSPEC["kit_sequential"]) <= dont and set(GSPEC["dont_use"]) <= dont
    assert "DONT_USE" not in GCD.config_text("kit", GSPEC, None)


def test_gcd_functions_name_our_cells_and_replacements():
    """Each function of ours names our cells only; each kit sequential cell ours replaces is replaced by
    a flop the flop function counts (or the scan flop, which gcd has no use for)."""
    from gtl import cells as C
    ours = set(C.all_cells())
    for fn, d in GSPEC["ours"].items():
        assert set(d["cells"]) <= ours and d["min"] >= 1, fn
    flops = set(GSPEC["ours"]["flop"]["cells"])
    for kit in GSPEC["kit_sequential"]:
        mine = GSPEC["dont_use"].get(kit)
        assert mine is None or mine in flops or mine == "gtl_sdfrbp_1", (kit, mine)


@pytest.mark.parametrize("edit,word", [
    (lambda s: s["ours"]["flop"].update(min=0), "ours.flop.min"),
    (lambda s: s["ours"]["inv"].update(cells=["sg13g2_inv_1"]), "ours.inv.cells"),
    (lambda s: s.update(kit_sequential=[]), "kit_sequential"),
    (lambda s: s.pop("ours"), "ours"),
    (lambda s: s["limits"].pop("drc_errors"), "drc_errors")])
def test_gcd_spec_refuses_bad_functions(tmp_path, edit, word):
    import yaml
    raw = yaml.safe_load((ROOT / "pnr" / "gcd.yaml").read_text())
    edit(raw)
    p = tmp_path / "gcd.yaml"
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(GCD.GcdError, match=re.escape(word)):
        GCD.spec(p)


def _gcd_metrics(variant="gtl", **kw):
    """A finished run's metrics as pnr/gcd.py run() writes them, every figure passing."""
    masters = {"sg13g2_nand2_1": 32, "sg13g2_mux2_1": 42, "sg13g2_decap_8": 1173}
    if variant == "gtl":
        masters.update({f"gtl_{c}": n for c, n in (("dfrbpq_1", 35), ("inv_1", 10), ("xor2_1", 41))})
    else:
        masters.update(sg13g2_dfrbpq_1=35, sg13g2_inv_1=10, sg13g2_xor2_1=21)
    m = dict(variant=variant, first_iter_violations=119, violations_left=0, route_cpu_s=300.0, area_um2=5588.0,
             power_w=1.7e-3, masters=masters, flow_err="", drc_error="", lvs_error="", sta_error="",
             drc_errors=0, drc_rules={}, lvs_ok=True, lvs_reasons=[], setup_wns=0.38, hold_wns=0.29, sta_problems=[])
    m.update(kw)
    return m


def _gcd_notmet(tmp_path, *keys):
    """A NOT_MET.md of one row naming `keys` for the check gcd (none: a row of another check)."""
    p = tmp_path / "NOT_MET.md"
    cell = ("gcd: " + ", ".join(f"`{k}`" for k in keys)) if keys else "route: `gtl_inv_1/A <= 1`"
    p.write_text("# Not met\n\n| figure | target | measured | where |\n|---|---|---|---|\n"
                 f"| gcd kit DRC ({cell}) | 0 | 1 | issue 44 |\n")
    return p


def _gcd_judge(tmp_path, variant, m, *keys):
    from gtl.notmet import listed
    p = _gcd_notmet(tmp_path, *keys)
    ok, text, _ = GCD.gcd_verdict(variant, GSPEC, m, listed(p, "gcd"), p)
    print(f"\n  gcd/{variant} -> {'pass' if ok else 'FAIL'}: {text or '(all figures met)'}")
    return ok, text


@pytest.mark.parametrize("variant", ["kit", "gtl"])
def test_gcd_verdict_passes_with_every_figure_met(tmp_path, variant):
    ok, text = _gcd_judge(tmp_path, variant, _gcd_metrics(variant))
    assert ok and text == ""
    figs, fatal = GCD.figures(variant, GSPEC, _gcd_metrics(variant))
    items = {f.item for f in figs}
    assert not fatal and {"lvs", "setup_wns", "hold_wns", "sta_checks", "route_left"} <= items
    gtl_only = {"kit_seq", "kit_dont_use"} | {f"ours/{fn}" for fn in GSPEC["ours"]}
    assert (gtl_only <= items) if variant == "gtl" else not (gtl_only & items)


def _with_count(fn: str, n: int) -> dict:
    """gtl metrics whose function `fn` has n instances of ours (on its first cell)."""
    m = _gcd_metrics()
    for c in GSPEC["ours"][fn]["cells"]:
        m["masters"].pop(c, None)
    if n:
        m["masters"][GSPEC["ours"][fn]["cells"][0]] = n
    return m


@pytest.mark.parametrize("fn", sorted(GSPEC["ours"]))
def test_gcd_ours_per_function_at_the_limit_passes(tmp_path, fn):
    ok, _ = _gcd_judge(tmp_path, "gtl", _with_count(fn, GSPEC["ours"][fn]["min"]))
    assert ok


@pytest.mark.parametrize("fn", sorted(GSPEC["ours"]))
def test_gcd_ours_per_function_one_under_fails(tmp_path, fn):
    lim = GSPEC["ours"][fn]["min"]
    ok, text = _gcd_judge(tmp_path, "gtl", _with_count(fn, lim - 1))
    assert not ok and f"ours/{fn}: {lim - 1} instances of ours" in text and f">= {lim}" in text


def test_gcd_ours_drive_2_counts_for_its_function(tmp_path):
    """The resizer may swap gtl_dfrbpq_1 for gtl_dfrbpq_2: the flop count is the family's."""
    m = _gcd_metrics()
    m["masters"].update(gtl_dfrbpq_1=30, gtl_dfrbpq_2=5)
    assert _gcd_judge(tmp_path, "gtl", m)[0]


@pytest.mark.parametrize("cell", GSPEC["kit_sequential"])
def test_gcd_a_kit_sequential_instance_fails(tmp_path, cell):
    m = _gcd_metrics()
    m["masters"][cell] = 1
    ok, text = _gcd_judge(tmp_path, "gtl", m)
    assert not ok and "kit_seq: 1 kit sequential instance(s)" in text and cell in text


def test_gcd_another_dont_use_kit_cell_fails(tmp_path):
    m = _gcd_metrics()
    m["masters"]["sg13g2_inv_1"] = 1
    ok, text = _gcd_judge(tmp_path, "gtl", m)
    assert not ok and "kit_dont_use" in text and "sg13g2_inv_1" in text


def test_gcd_kit_variant_is_not_held_to_ours(tmp_path):
    ok, _ = _gcd_judge(tmp_path, "kit", _gcd_metrics("kit"))       # 35 kit flops, none of ours: right
    assert ok


# NOT_MET.md's row for the kit variant, as the issue writes it: one M1.b error
M1B = "kit/drc/M1.b <= 1"


def _kit_m1b(n=1, **kw):
    rules = {"M1.b": n} if n else {}
    return _gcd_metrics("kit", drc_errors=n, drc_rules=rules, **kw)


def test_gcd_listed_m1b_at_1_passes_as_a_listed_miss(tmp_path):
    ok, text = _gcd_judge(tmp_path, "kit", _kit_m1b(1), M1B)
    assert ok and "drc/M1.b: DRC 1 error(s) of M1.b" in text and "listed miss" in text


def test_gcd_listed_m1b_at_2_fails(tmp_path):
    ok, text = _gcd_judge(tmp_path, "kit", _kit_m1b(2), M1B)
    assert not ok and "worse than" in text


def test_gcd_listed_m1b_at_0_fails_as_met_now(tmp_path):
    ok, text = _gcd_judge(tmp_path, "kit", _kit_m1b(0), M1B)
    assert not ok and "drc/M1.b met now" in text and "remove the row" in text


def test_gcd_m1b_unlisted_fails(tmp_path):
    ok, text = _gcd_judge(tmp_path, "kit", _kit_m1b(1))                  # no gcd row
    assert not ok and "drc/M1.b" in text and "listed miss" not in text


def test_gcd_m1b_listed_for_kit_does_not_excuse_gtl(tmp_path):
    ok, text = _gcd_judge(tmp_path, "gtl", _gcd_metrics(drc_errors=1, drc_rules={"M1.b": 1}), M1B)
    assert not ok and "drc/M1.b" in text


@pytest.mark.parametrize("case,word", [
    ("crash", "flow: make exited 2"),
    ("no_gds", "flow: no merged GDS"),
    ("m1a", "drc/M1.a"),
    ("lvs", "lvs: LVS mismatch"),
    ("setup", "setup_wns: STA tt25 setup WNS -0.0010"),
    ("hold", "hold_wns: STA tt25 hold WNS -0.0010"),
    ("sta_checks", "sta_checks: STA tt25: check_setup"),
    ("left", "route_left: detailed route left 1 violations"),
    ("drc_exit", "DRC: DRC on gcd: run_drc.py exited 2"),
    ("drc_count", "DRC: DRC on gcd: no 'Number of DRC errors"),
    ("no_drc", "DRC: no result"),
    ("no_lvs", "LVS: no result"),
    ("no_sta", "STA: no result"),
    ("sta_unread", "STA tt25: sta did not finish the script"),
    ("no_slack", "setup slack nan"),
    ("missing_area", "metric area_um2 missing"),
    ("missing_masters", "metric masters missing")])
def test_gcd_listed_m1b_excuses_nothing_else(tmp_path, case, word):
    """The kit's M1.b row listed and M1.b at 1 (its listed miss): any other failure of the kit variant
    still fails, the crash and the unread report too (fatal, whatever NOT_MET.md lists)."""
    m = _kit_m1b(1)
    if case == "crash":
        m = dict(flow_err="make exited 2 at 5_2_route")
    elif case == "no_gds":
        m = dict(flow_err="no merged GDS (6_final.gds)")
    elif case == "m1a":
        m.update(drc_errors=2, drc_rules={"M1.b": 1, "M1.a": 1})
    elif case == "lvs":
        m.update(lvs_ok=False, lvs_reasons=["kit LVS status FAIL"])
    elif case in ("setup", "hold"):
        m.update({f"{case}_wns": -0.001, "sta_problems": [f"{case} slack -0.001 ns < 0"]})
    elif case == "sta_checks":
        m.update(sta_problems=["check_setup (unclocked or unconstrained): gcd/req_rdy"])
    elif case == "left":
        m.update(violations_left=1)
    elif case == "drc_exit":
        m.update(drc_errors=None, drc_rules=None, drc_error="DRC on gcd: run_drc.py exited 2; see drc.log")
    elif case == "drc_count":
        m.update(drc_errors=None, drc_rules=None,
                 drc_error="DRC on gcd: no 'Number of DRC errors for maximum rule set:' line in the log")
    elif case == "no_drc":
        m.update(drc_errors=None, drc_rules=None)
    elif case == "no_lvs":
        m.update(lvs_ok=None, lvs_reasons=None)
    elif case == "no_sta":
        m.update(setup_wns=None, hold_wns=None, sta_problems=None)
    elif case == "sta_unread":
        m.update(setup_wns=math.nan, hold_wns=math.nan, sta_problems=["sta did not finish the script", "no slack reported"])
    elif case == "no_slack":
        m.update(setup_wns=math.nan, sta_problems=[])
    elif case == "missing_area":
        m.update(area_um2=None)
    elif case == "missing_masters":
        m.update(masters=None)
    ok, text = _gcd_judge(tmp_path, "kit", m, M1B)
    assert not ok and word in text, text


def test_gcd_judge_without_notmet_names_each_failure():
    """judge(): the verdict without NOT_MET.md that run() stores (ok, problems) in metrics.json."""
    m = _gcd_metrics()
    ok, probs = GCD.judge("gtl", GSPEC, "", {"errors": 1, "rules": {"M1.b": 1}}, {"ok": True, "reasons": []},
                          {"ok": True, "problems": [], "setup": 0.3, "hold": 0.2}, m)
    assert not ok and probs == ["drc/M1.b: DRC 1 error(s) of M1.b; total 1, limit 0"]
    ok, probs = GCD.judge("gtl", GSPEC, "", {"errors": 0, "rules": {}}, {"ok": True, "reasons": []},
                          {"ok": True, "problems": [], "setup": 0.3, "hold": 0.2}, m)
    assert ok and probs == []


def test_gcd_table_states_ours_per_function():
    kit, gtl = _gcd_metrics("kit", ok=False, problems=["drc/M1.b: 1"]), _gcd_metrics(ok=True, problems=[])
    t = GCD.table(kit, gtl, GSPEC)
    assert "flop 35 (>= 35), inv 10 (>= 10), xor2 41 (>= 41); kit sequential instances 0 (0)." in t


# --- the kit DRC's answers must agree (gtl/drc.py, issue 44): exit code, logged count, report items ---
# The kit's run_drc.py planted: subprocess.run replaced by one that writes the report and returns the
# exit code and log asked for.
def _lyrdb(items) -> str:
    body = "".join(f"<item><category>'{r}'</category><cell>TOP</cell><values><value>box: (0,0;1,1)</value></values>"
                   "</item>" for r in items)
    return f"<?xml version='1.0' encoding='utf-8'?><report-database><items>{body}</items></report-database>"


MAXIMAL = ("M1.c", "M1.d", "Gat.c")           # rules the planted maximal deck logs (Gat.c twice, as the kit's)


def _drc_log(count=None, rules=None, violations=False, count_lines=1):
    rules = rules or {}
    L = ["Klayout will use 1 thread(s)"]
    L += [f"Rule {r}: {rules.get(r, 0)} error(s)" for r in MAXIMAL] + ["Rule Gat.c: 0 error(s)"]
    if count is None:
        count = sum(rules.values())
    if count is not False:
        L += [f"Number of DRC errors for maximum rule set: {count}"] * count_lines
    L.append("| ERROR   | ❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌" if violations
             else "| INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅")
    return "\n".join(L) + "\n"


def _planted_drc(tmp_path, monkeypatch, rc, items, log, report=True):
    import subprocess
    from gtl import drc
    monkeypatch.setenv("GTL_KLAYOUT_THREADS", "1")
    monkeypatch.setattr(drc, "kit_path", lambda rel: tmp_path / "run_drc.py")
    monkeypatch.setattr(drc, "kit_python", lambda: "python3")

    def fake_run(cmd, **kw):
        run_dir = Path(next(a for a in cmd if a.startswith("--run_dir=")).split("=", 1)[1])
        if report:
            (run_dir / "t_TOP_full.lyrdb").write_text(_lyrdb(items))
        return subprocess.CompletedProcess(cmd, rc, stdout=log, stderr="")

    monkeypatch.setattr(drc.subprocess, "run", fake_run)
    gds = tmp_path / "t.gds"
    gds.write_bytes(b"planted")
    return lambda: drc.run_drc(gds, "TOP", tmp_path / "run")


def _drc_case(tmp_path, monkeypatch, rc, items, log, report=True):
    from gtl.drc import DrcError
    go = _planted_drc(tmp_path, monkeypatch, rc, items, log, report)
    try:
        r = go()
    except DrcError as e:
        print(f"\n  kit DRC planted rc={rc} items={list(items)} -> DrcError: {str(e).split('; see')[0]}")
        return None, str(e)
    print(f"\n  kit DRC planted rc={rc} items={list(items)} -> {r['errors']} error(s) {dict(r['rules'])}, "
          f"logged maximal count {r['log_count']}")
    return r, ""


def test_drc_clean_run_reads(tmp_path, monkeypatch):
    r, _ = _drc_case(tmp_path, monkeypatch, 0, [], _drc_log(0))
    assert r["errors"] == 0 and r["rc"] == 0 and r["log_count"] == 0


@pytest.mark.parametrize("rc", [2, -9, 127])
def test_drc_exit_code_other_than_the_kits_fails(tmp_path, monkeypatch, rc):
    r, err = _drc_case(tmp_path, monkeypatch, rc, [], _drc_log(0))
    assert r is None and f"exited {rc}" in err


def test_drc_exit_1_with_violations_reads_as_counts(tmp_path, monkeypatch):
    """run_drc.py exits 1 when it found violations: that is an answer (the count), not a failure."""
    r, _ = _drc_case(tmp_path, monkeypatch, 1, ["M1.d"], _drc_log(rules={"M1.d": 1}, violations=True))
    assert r["errors"] == 1 and r["rules"] == {"M1.d": 1} and r["rc"] == 1


def test_drc_exit_1_without_the_kits_violation_line_fails(tmp_path, monkeypatch):
    r, err = _drc_case(tmp_path, monkeypatch, 1, ["M1.d"], _drc_log(rules={"M1.d": 1}, violations=False))
    assert r is None and "without logging 'Violations were detected'" in err


def test_drc_exit_1_with_an_empty_report_fails(tmp_path, monkeypatch):
    r, err = _drc_case(tmp_path, monkeypatch, 1, [], _drc_log(0, violations=True))
    assert r is None and "exited 1 with an empty report" in err


def test_drc_exit_0_with_items_fails(tmp_path, monkeypatch):
    r, err = _drc_case(tmp_path, monkeypatch, 0, ["M1.d"], _drc_log(rules={"M1.d": 1}))
    assert r is None and "exited 0 but its report holds 1 item" in err


def test_drc_no_report_fails(tmp_path, monkeypatch):
    r, err = _drc_case(tmp_path, monkeypatch, 0, [], _drc_log(0), report=False)
    assert r is None and "no report written" in err


@pytest.mark.parametrize("lines", [0, 2])
def test_drc_log_without_its_one_count_fails(tmp_path, monkeypatch, lines):
    log = _drc_log(False) if lines == 0 else _drc_log(0, count_lines=2)
    r, err = _drc_case(tmp_path, monkeypatch, 0, [], log)
    assert r is None and ("no 'Number of DRC errors for maximum rule set:'" in err if lines == 0
                          else "logged 2 times" in err)


@pytest.mark.parametrize("count,ok", [(1, True), (2, False), (0, False)])
def test_drc_logged_count_must_equal_the_reports_items(tmp_path, monkeypatch, count, ok):
    """One M1.d item in the report: the log's count 1 reads; 2 (one over) and 0 (one under) fail."""
    r, err = _drc_case(tmp_path, monkeypatch, 1, ["M1.d"], _drc_log(count, rules={"M1.d": 1}, violations=True))
    assert (r is not None) == ok, err
    if not ok:
        assert f"the log's total {count} is not the sum" in err


@pytest.mark.parametrize("logged,ok", [(2, True), (3, False), (1, False)])
def test_drc_per_rule_count_must_equal_the_reports_items(tmp_path, monkeypatch, logged, ok):
    """Two M1.c items in the report, the log's total consistent with its rule lines: M1.c logged 2
    reads; 3 or 1 fails."""
    r, err = _drc_case(tmp_path, monkeypatch, 1, ["M1.c", "M1.c"], _drc_log(rules={"M1.c": logged}, violations=True))
    assert (r is not None) == ok, err
    if not ok:
        assert f"holds 2 item(s) of its rules" in err


def test_drc_per_rule_counts_must_match_not_only_their_sum(tmp_path, monkeypatch):
    """Log M1.c 1 and M1.d 1 (total 2) against a report of two M1.c items: the totals agree, the rules
    do not: fails."""
    r, err = _drc_case(tmp_path, monkeypatch, 1, ["M1.c", "M1.c"], _drc_log(rules={"M1.c": 1, "M1.d": 1}, violations=True))
    assert r is None and "per-rule counts differ" in err and "'M1.c': (1, 2)" in err


def test_drc_main_deck_items_are_not_in_the_maximal_count(tmp_path, monkeypatch):
    """M1.b is a main-deck rule (the kit's ihp-sg13g2.drc, no count logged): one M1.b item with the
    maximal count 0 reads as 1 error; the maximal count 1 for it (no maximal item) fails."""
    r, _ = _drc_case(tmp_path, monkeypatch, 1, ["M1.b"], _drc_log(0, violations=True))
    assert r["errors"] == 1 and r["rules"] == {"M1.b": 1} and r["log_count"] == 0
    r, err = _drc_case(tmp_path, monkeypatch, 1, ["M1.b"], _drc_log(1, rules={"M1.d": 1}, violations=True))
    assert r is None and "report holds 0 item(s) of its rules" in err


def test_drc_log_without_per_rule_counts_fails(tmp_path, monkeypatch):
    log = "Klayout will use 1 thread(s)\nNumber of DRC errors for maximum rule set: 0\n"
    r, err = _drc_case(tmp_path, monkeypatch, 0, [], log)
    assert r is None and "no per-rule counts" in err


# --- issue 29: the rate search, the tap skew gate, the STA report readers, the GLS verdict -----------
import yaml  # noqa: E402

from pnr import rate as RT, signoff as SO  # noqa: E402

RS = yaml.safe_load((ROOT / "tests" / "cases" / "ci_pnr_rate_skew.yaml").read_text())


def _rate_periods():
    p = RS["periods"]
    return [round(p["start_ns"] - i * p["step_ns"], 4) for i in range(p["steps"])]


def _notmet_rate(tmp_path, keys):
    p = tmp_path / "NOT_MET.md"
    cell = ("pnr_rate: " + ", ".join(f"`{k}`" for k in keys)) if keys else "route: `gtl_inv_1/A <= 1`"
    p.write_text("# Not met\n\n| figure | target | measured | where |\n|---|---|---|---|\n"
                 f"| the row part's rate ({cell}) | 2.5 | 2.4 | issue 29 |\n")
    return p


@pytest.mark.parametrize("case", RS["rate"], ids=[c["name"] for c in RS["rate"]])
def test_rate_verdict(tmp_path, case):
    from gtl.notmet import listed
    b = B.load()
    targets = {c: float(b.spec["targets"]["rate_gbps"][c]) for c in ("tt25", "ss125")}
    assert targets == {"tt25": 5.0, "ss125": 2.5}          # pnr/block.yaml, issue 29 Deliver 2
    results = {}
    for c in targets:
        if "closes_at" in case:
            ok_at = {round(x, 4) for x in case["closes_at"][c]}
            fn = lambda p, ok_at=ok_at: (round(p, 4) in ok_at, "planted")
        else:
            fn = lambda p, lim=case["closes"][c]: (p >= lim - 1e-9, "planted")
        results[c] = RT.search(_rate_periods(), fn)
    path = _notmet_rate(tmp_path, case.get("keys"))
    ok, summary, rates = RT.judge(results, targets, listed(path, "pnr_rate"), path)
    print(f"{case['name']}: {'PASS' if ok else 'FAIL'} {summary}")
    assert ok is case["ok"], summary
    for w in case["says"]:
        assert w in summary, (w, summary)
    for c, p in case.get("period", {}).items():
        assert results[c]["period"] == p


def test_rate_search_takes_the_shortest_of_the_closing_run_in_either_order():
    """Shortest, not longest: the closing run 0.50..0.43 gives 0.43, whatever the step; the list must
    fall (a rising list is refused, so the order cannot turn min into max)."""
    per = _rate_periods()
    r = RT.search(per, lambda p: (p >= 0.43 - 1e-9, ""))
    assert r["period"] == 0.43 and r["fatal"] is None and len(r["rows"]) == per.index(0.42) + 1
    with pytest.raises(ValueError, match="fall"):
        RT.search(list(reversed(per)), lambda p: (True, ""))


def _edges(delta=None):
    arr = {p: {"rise": 1.0, "fall": 1.0} for p in B.load().tap_ports()}
    if delta:
        pin, edge, d = delta
        arr[pin][edge] = round(1.0 + d, 6)
    return arr


@pytest.mark.parametrize("case", RS["skew"], ids=[c["name"] for c in RS["skew"]])
def test_skew_gate(case):
    b = B.load()
    arr = _edges((case["pin"], case["edge"], case.get("delta", 0.0)) if "pin" in case else None)
    if case.get("drop"):
        del arr[case["pin"]][case["edge"]]
    r = SO.skew(arr, b.taps, RS["skew_period"], float(b.spec["limits"]["tap_skew_frac"]))
    print(f"{case['name']}: {'PASS' if r['ok'] else 'FAIL'} {r['problems'] or r['groups']}")
    assert r["ok"] is case["ok"], r
    assert r["limit"] == pytest.approx(0.2)
    if "pin" in case and not case.get("drop"):
        g = [k for k, (pins, rf) in SO.skew_groups(b.taps).items() if case["pin"] in pins and rf == case["edge"]][0]
        spread, late, early = r["groups"][g]
        assert spread == pytest.approx(abs(case["delta"]))
        assert (late if case["delta"] > 0 else early) == case["pin"]          # latest and earliest not swapped
        others = [v[0] for k, v in r["groups"].items() if k != g]
        assert others == [0.0, 0.0, 0.0]


def test_skew_limit_is_the_spec():
    assert float(B.load().spec["limits"]["tap_skew_frac"]) == 0.10        # issue 29 Deliver 3: under 10 %


_EDGE_REPORT = """GTL-STA edge_begin {p} {rf}
Startpoint: udiv2/Q (clock source 'c2')
Endpoint: {p} (output port clocked by clk)
   Delay     Time   Description
---------------------------------------------------------
   {t0:.4f}   {t0:.4f}   clock c2 ({ce} edge)
   0.0000   {t0:.4f}   clock source latency
   0.5000   {t1:.4f} ^ udiv2/Q (gtl_dfrbp_2)
   {d:.4f}   {t2:.4f} {arrow} {p} (out)
            {t2:.4f}   data arrival time
GTL-STA edge_end {p} {rf}
"""


def _report(ports, delay=lambda p, rf: 1.0, launch=lambda p, rf: 2.1 if rf == "rise" else 0.0, skip=()):
    out = []
    for p in ports:
        for rf in ("rise", "fall"):
            if (p, rf) in skip:
                continue
            t0 = launch(p, rf)
            d = delay(p, rf)
            out.append(_EDGE_REPORT.format(p=p, rf=rf, t0=t0, t1=t0 + 0.5, t2=t0 + d, d=d - 0.5,
                                           ce="fall" if rf == "rise" else "rise", arrow="^" if rf == "rise" else "v"))
    return "".join(out)


def test_edges_are_measured_from_their_launching_clock_edge():
    ports = B.load().tap_ports()
    text = _report(ports, delay=lambda p, rf: 1.0 + (0.05 if p == "TAP2" else 0.0))
    arr, problems = SO.edges(text, ports)
    assert problems == []
    assert arr["TAP2"] == {"rise": 1.05, "fall": 1.05} and arr["TAP0"] == {"rise": 1.0, "fall": 1.0}


def test_edges_missing_or_garbled_section_is_a_problem():
    ports = B.load().tap_ports()
    arr, problems = SO.edges(_report(ports, skip={("TAP4", "fall")}), ports)
    assert problems == ["no fall edge report for TAP4"]
    garbled = _report(ports).replace("data arrival time", "data arrival tim", 1)
    arr, problems = SO.edges(garbled, ports)
    assert len(problems) == 1 and "TAP0 rise: no path or an unparsed report" in problems[0]
    r = SO.skew(arr, 6, 2.0, 0.1)
    assert not r["ok"] and "TAPt rise: 1 pin(s) without an edge" in r["problems"]


_PATH = """Startpoint: {s} (clock source 'c2')
Endpoint: {e} (output port clocked by clk)
Path Group: clk
Path Type: max

     Cap     Slew    Delay     Time   Description
-----------------------------------------------------------
                     0.000    0.000   clock c2 (rise edge)
            0.050    0.331    0.331 ^ {s} (gtl_dfrbp_2)
   0.004    0.080    {d:.3f}    0.900 v umuxf3/Z (gtl_sermux2_1)
                              0.900   data arrival time
-----------------------------------------------------------
                             {sl:.3f}   slack (MET)

"""


@pytest.mark.parametrize("order", [0, 1])
def test_critical_path_is_the_least_slack_in_either_order(order):
    a = _PATH.format(s="udiv2/Q", e="TAP3_N", d=0.437, sl=0.025)
    b = _PATH.format(s="udiv2/Q", e="TAP1", d=0.300, sl=0.400)
    text = "GTL-STA hold_tns 0\n" + (a + b if order == 0 else b + a) + "Path Type: min\n"
    cp = SO.critical_path(text)
    assert cp["end"] == "TAP3_N" and cp["slack"] == 0.025
    assert max(cp["cells"], key=lambda x: x[2])[:2] == ("umuxf3/Z", "gtl_sermux2_1")


def test_gls_verdict_catches_one_wrong_bit_and_a_lost_scan_bit():
    b = B.load()
    n = 300
    scan = {269: 1, 273: 0}
    exp = B.expected(b, n, scan)
    outs = b.outputs()
    rows = [["S", str(j)] + [str(exp[o][j] if exp[o][j] is not None else 0) for o in outs] for j in range(n)]
    r = G.judge(outs, rows, exp, scan, b.taps)
    assert r["ok"], r["problems"]
    bad = [list(x) for x in rows]
    bad[150][2 + outs.index("TAP4_N")] = str(1 - exp["TAP4_N"][150])
    r = G.judge(outs, bad, exp, scan, b.taps)
    assert not r["ok"] and r["problems"] == [f"TAP4_N in bit period 150: got {bad[150][2 + outs.index('TAP4_N')]}, "
                                             f"want {exp['TAP4_N'][150]}"]
    r = G.judge(outs, rows[:278], exp, {**scan, 277: 1}, b.taps)
    assert not r["ok"] and any("scan bits reach TAP5" in p for p in r["problems"])


def test_picture_refuses_a_missing_layout(tmp_path):
    from gtl.env import EnvError
    from pnr.picture import render
    with pytest.raises(EnvError, match="layout .* missing"):
        render(tmp_path / "none.gds", tmp_path / "x.png")
    assert not (tmp_path / "x.png").exists()
