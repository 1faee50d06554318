"""The pin access check (issue 18, gtl/pinaccess.py): its limits and grids against the platform
files, cases one grid step past each kind of limit and at it (tests/cases/pinaccess.yaml), one pin
failing among several, the least over placements and grids in both orders, the NOT_MET.md listing
both ways, and garbled or missing input.  make test-route runs the check on every row cell."""
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import pinaccess as PA, routecheck as RC  # noqa: E402
from gtl.check import record  # noqa: E402

CASES = yaml.safe_load((ROOT / "tests" / "cases" / "pinaccess.yaml").read_text())


def lef(pins: dict, obs=(), m2obs=(), w=CASES["width"], m3pins=None, name="T") -> str:
    """A LEF macro: signal pins on Metal1 (and Metal3 where given), the rails, obstructions."""
    out = [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {w} BY 3.78 ;"]
    for p, rs in pins.items():
        out += [f"  PIN {p}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT"]
        if rs:
            out += ["      LAYER Metal1 ;"] + [f"        RECT {r[0]} {r[1]} {r[2]} {r[3]} ;" for r in rs]
        if m3pins and p in m3pins:
            out += ["      LAYER Metal3 ;"] + [f"        RECT {r[0]} {r[1]} {r[2]} {r[3]} ;" for r in m3pins[p]]
        out += ["    END", f"  END {p}"]
    for p, use, r in (("VDD", "POWER", (0, 3.56, w, 4.0)), ("VSS", "GROUND", (0, -0.22, w, 0.22))):
        out += [f"  PIN {p}", f"    USE {use} ;", "    PORT", "      LAYER Metal1 ;",
                f"        RECT {r[0]} {r[1]} {r[2]} {r[3]} ;", "    END", f"  END {p}"]
    if obs or m2obs:
        out.append("  OBS")
        for layer, rs in (("Metal1", obs), ("Metal2", m2obs)):
            if rs:
                out += [f"    LAYER {layer} ;"] + [f"      RECT {r[0]} {r[1]} {r[2]} {r[3]} ;" for r in rs]
        out.append("  END")
    return "\n".join(out + [f"END {name}", ""])


@pytest.fixture(scope="module")
def pitches():
    return PA.track_pitches()


def test_grids_and_limits_are_the_platform_and_the_spec(pitches):
    # the router's Metal2 tracks (ORFS make_tracks.tcl) and the tech LEF's Metal2 pitch (the issue's
    # 0.48 um), both from offset 0; the limit is issue 18's: two access points per signal pin
    assert [(s, p, o) for s, p, o in pitches] == [("make_tracks", 0.42, 0.0), ("tech_lef", 0.48, 0.0)]
    assert PA.MIN_POINTS == 2
    tech = RC.flow_file("lef/sg13g2_tech.lef").read_text()
    for layer, value in (("Metal1", PA.M1_SPACE), ("Metal2", PA.M2_SPACE)):
        body = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}", tech, re.M | re.S).group(1)
        # the SPACINGTABLE's narrow-wire, short-run entry: M1.b 0.18 / M2.b 0.21
        assert float(re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH[\d.\s]+WIDTH 0\.00\s+([\d.]+)", body).group(1)) == value
        if layer == "Metal2":
            assert float(re.search(r"^\s*WIDTH\s+([\d.]+)", body, re.M).group(1)) == 2 * PA.M2_HALF
    pads = set()
    for v in ("Via1_XX", "Via1_YY"):
        body = re.search(rf"^Via\s+{v} DEFAULT(.*?)END {v}", tech, re.M | re.S).group(1)
        r = [float(t) for t in re.search(r"LAYER Metal1 ;\s*RECT ([-\d. ]+);", body).group(1).split()]
        pads.add((r[2], r[3]))
    assert pads == set(PA.PADS)
    assert PA.EDGE_PAD == pytest.approx(PA.M1_SPACE - 0.105)       # sg13g2_and2_1 A, 0.105 um from its edge


def test_placements_give_seven_phases_on_the_router_grid_and_one_on_the_lef_pitch():
    assert [p * PA.GRID for p in PA.phases(0.42)] == pytest.approx([0.0, 0.06, 0.12, 0.18, 0.24, 0.30, 0.36])
    assert PA.phases(0.48) == [0]


@pytest.mark.parametrize("case", CASES["cases"], ids=[c["name"] for c in CASES["cases"]])
def test_case(case, pitches):
    """Each case's counts, verdict and the pins and grid it names; recorded as a damage record (a
    just-past case is 'caught' when it fails for its own pin and grid, a just-inside one when it passes)."""
    t0 = time.time()
    r = PA.check(lef(case["pins"], case.get("obs", ()), case.get("m2obs", ()), m3pins=case.get("m3pins")), "T", pitches)
    least = {p: v["least"] for p, v in r["pins"].items()}
    failing = [p for p, n in case["least"].items() if n < PA.MIN_POINTS]
    named = [re.match(r"pin (\S+):", x).group(1) for x in r["problems"]]
    wrong = []
    if least != case["least"]:
        wrong.append(f"counts {least}, expected {case['least']}")
    if r["ok"] is not case["ok"]:
        wrong.append(f"verdict {'pass' if r['ok'] else 'fail'}, expected {'pass' if case['ok'] else 'fail'}")
    if named != failing:
        wrong.append(f"names pins {named}, expected {failing}")
    wrong += [f"pin {p} fails on {r['pins'][p]['grid']}, expected {case['grid']}" for p in failing
              if r["pins"][p]["grid"] != case["grid"]]
    summ = ("; ".join(wrong) if wrong else
            (f"caught: {'; '.join(r['problems'])}" if not case["ok"] else f"just inside passes: {r['summary']}"))
    record("damage", f"{CASES['case']}_{case['name']}", not wrong, summ, None, time.time() - t0)
    assert not wrong, summ


@pytest.mark.parametrize("side", ["left", "right"])
def test_the_via_pad_keeps_its_clearance_from_each_cell_edge(side, pitches):
    w = CASES["width"]
    bar = [0.08, 1.5, 1.2, 1.8] if side == "left" else [w - 1.2, 1.5, w - 0.08, 1.8]
    iv = PA.legal_x(PA.lef_macro(lef({"A": [bar]}), "T"), "A")
    assert len(iv) == 1
    a, b = iv[0][0] * PA.GRID, iv[0][1] * PA.GRID
    edge = PA.EDGE_PAD + min(h for h, _ in PA.PADS)                 # 0.075 + 0.105: the nearest via centre
    if side == "left":
        assert a == pytest.approx(edge) and b == pytest.approx(1.2)
    else:
        assert b == pytest.approx(w - edge) and a == pytest.approx(w - 1.2)


def test_least_over_placements_and_grids_in_both_orders(pitches):
    # a bar with 1 access point on the 0.42 grid at one phase and 2 at the others, and 2 on the 0.48
    # grid: the least is 1 whichever grid and whichever of two rectangles comes first
    rects = [[0.96, 1.5, 1.3, 1.8], [1.3, 1.5, 1.735, 1.8]]
    for order in (rects, rects[::-1]):
        for grids in (pitches, pitches[::-1]):
            r = PA.check(lef({"A": order}), "T", grids)["pins"]["A"]
            assert r["least"] == 1 and r["grid"] == "make_tracks"
            assert r["grids"]["make_tracks"]["most"] == 2 and r["grids"]["tech_lef"]["least"] == 2
    # and the grid that fails is named whichever comes first (the 0.48 grid alone here)
    for grids in (pitches, pitches[::-1]):
        r = PA.check(lef({"A": [[1.0, 1.5, 1.915, 1.8]]}), "T", grids)["pins"]["A"]
        assert (r["least"], r["grid"]) == (1, "tech_lef")


def test_tracks_hit_counts_distinct_tracks():
    # two intervals on one track count once; the phase moves the tracks
    iv = [(0, 10), (12, 20)]                       # 0 .. 0.05 and 0.06 .. 0.10 um
    assert PA.tracks_hit(iv, 0.42, 0) == 1
    assert PA.tracks_hit(iv, 0.42, 11) == 0        # a track at 0.055 um: in the gap
    assert PA.tracks_hit([(0, 84)], 0.42, 0) == 2  # 0 and 0.42 um, both ends inside


def test_garbled_platform_files_are_refused():
    tech = RC.flow_file("lef/sg13g2_tech.lef").read_text()
    mt = RC.flow_file("make_tracks.tcl").read_text()
    with pytest.raises(PA.EnvError):
        PA.parse_pitches(re.sub(r"^make_tracks Metal2 .*$", "", mt, flags=re.M), tech)
    with pytest.raises(PA.EnvError):
        PA.parse_pitches(mt.replace("Metal2 -x_offset 0.0 -x_pitch 0.42", "Metal2 -x_offset 0.0 -x_pitch 0"), tech)
    with pytest.raises(PA.EnvError):
        PA.parse_pitches(mt, re.sub(r"(LAYER Metal2\s*\n(?:.*\n)*?)\s*PITCH[^\n]*\n", r"\1", tech, count=1))


def test_garbled_lef_is_refused(pitches):
    with pytest.raises(Exception):
        PA.check("MACRO T\n  PIN A\n  END A\nEND T\n", "T", pitches)          # no SIZE
    with pytest.raises(Exception):
        PA.check(lef({"A": [[0.96, 1.5, 1.74, 1.8]]}), "U", pitches)       # no such macro
    with pytest.raises(Exception):
        PA.check(lef({}), "T", pitches)                                      # no signal pin


def run_cli(*args, env_extra=None):
    import os
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gtl.pinaccess", *args], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def test_cli_missing_lef_is_an_error_not_a_pass(tmp_path):
    p = run_cli("gtl_inv_1", "--lef", str(tmp_path / "none.lef"), "--no-record")
    assert p.returncode == 2 and "no LEF" in p.stderr and "PASS" not in p.stdout


def test_cli_unknown_cell_is_an_error(tmp_path):
    p = run_cli("gtl_nocell_1", "--no-record")
    assert p.returncode == 2


ACCESS_ROW = "| pins (access: `gtl_inv_1/A >= 1`) | 2 | 1 | here |\n"
NM_HEAD = "| figure | target | measured | where |\n|---|---|---|---|\n"


@pytest.mark.parametrize("case", yaml.safe_load((ROOT / "tests" / "cases" / "ci_listed_misses.yaml").read_text())["access"],
                         ids=lambda c: c["name"])
def test_cli_listed_miss_is_its_own_figure_only(tmp_path, case):
    """A row (access: `gtl_inv_1/A >= 1`) excuses pin A at 1 access point and nothing else
    (tests/cases/ci_listed_misses.yaml, access): A at 0 (one step worse) fails, at 1 passes as a listed
    miss, at 2 fails as met now; pin Y failing beside a listed A fails; a LEF that cannot be read
    (the listed subject's check cannot run) fails; with no row a failing pin fails."""
    from gtl import cells as C
    name = C.get("gtl_inv_1").name
    nm = tmp_path / "NOT_MET.md"
    nm.write_text(NM_HEAD + (ACCESS_ROW if case["listed"] else ""))
    f = tmp_path / "cell.lef"
    if case.get("lef") == "garbled":
        f.write_text("MACRO gtl_inv_1\n  SIZE 4.8 BY\n")
    else:
        f.write_text(lef({p: [r] for p, r in case["pins"].items()}, name=name))
    p = run_cli("gtl_inv_1", "--lef", str(f), "--not-met", str(nm), "--no-record")
    assert p.returncode == case["rc"], (case["name"], p.stdout, p.stderr)
    out = p.stdout + p.stderr
    assert all(t in out for t in case["says"]), (case["name"], out)


def test_cli_listing_a_key_twice_or_unreadable_is_an_error(tmp_path):
    from gtl import cells as C
    f = tmp_path / "cell.lef"
    f.write_text(lef({"A": [[0.96, 1.5, 1.74, 1.8]]}, name=C.get("gtl_inv_1").name))
    for rows, says in ((ACCESS_ROW + ACCESS_ROW.replace(">= 1", ">= 0"), "listed twice (lines 3 and 4)"),
                       (ACCESS_ROW.replace(">= 1", "at least 1"), "is not `<subject>/<item>")):
        nm = tmp_path / "NOT_MET.md"
        nm.write_text(NM_HEAD + rows)
        p = run_cli("gtl_inv_1", "--lef", str(f), "--not-met", str(nm), "--no-record")
        assert p.returncode == 2 and says in p.stderr, (p.stdout, p.stderr)


def test_every_row_cell_has_a_rule():
    from gtl import cells as C
    rules = RC.mk_rules()
    for n in C.all_cells():
        assert f"build/results/access/{n}.json:" in rules and f"-m gtl.pinaccess {n} " in rules
