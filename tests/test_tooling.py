"""The tooling refuses bad input clearly and writes nothing half-done."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import cells as C  # noqa: E402
from gtl import damage  # noqa: E402


def run(*args, env=None):
    e = dict(os.environ, PYTHONPATH=str(ROOT))
    if env:
        e.update(env)
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True, text=True, env=e)


def test_unknown_cell_is_named():
    p = run("gtl.build", "gtl_nosuch_1")
    assert p.returncode == 2
    assert "unknown cell 'gtl_nosuch_1'" in p.stderr and "gtl_inv_1" in p.stderr


def test_unknown_cell_in_check():
    p = run("gtl.check", "drc", "gtl_nosuch_1")
    assert p.returncode == 2 and "unknown cell" in p.stderr


def test_malformed_spec(tmp_path):
    bad = tmp_path / "cells.yaml"
    bad.write_text("family: x\ngenerator: inv.rb\ncells:\n  gtl_x_1: {sites: 2, pins: {A: sideways}}\n")
    (tmp_path / "inv.rb").write_text("")
    with pytest.raises(C.SpecError, match="unknown direction 'sideways'"):
        C._load_family(bad)
    bad.write_text("family: [unclosed\n")
    with pytest.raises(C.SpecError, match="malformed YAML"):
        C._load_family(bad)
    bad.write_text("family: x\ngenerator: inv.rb\ncells:\n  inv_x: {sites: 2, pins: {A: input}}\n")
    with pytest.raises(C.SpecError, match="must start with gtl_"):
        C._load_family(bad)


def test_missing_tool_is_named(tmp_path):
    p = run("gtl.build", "gtl_inv_1", "--out", str(tmp_path / "x.gds"), env={"PATH": "/nonexistent"})
    assert p.returncode == 2 and "tool 'klayout' is not on PATH" in p.stderr
    assert not (tmp_path / "x.gds").exists()


def test_missing_kit_is_named(tmp_path):
    p = run("gtl.build", "gtl_inv_1", "--out", str(tmp_path / "x.gds"), env={"PDK_ROOT": str(tmp_path)})
    assert p.returncode == 2 and "ihp-sg13g2" in p.stderr


def test_generator_error_leaves_no_gds(tmp_path):
    """A generator that fails (here: too many fingers for the width) names the cell and writes nothing."""
    from gtl.build import BuildError, build
    c = C.get("gtl_inv_1")
    c.params = dict(c.params, ng=8)
    out = tmp_path / "gtl_inv_1.gds"
    with pytest.raises(BuildError, match="gtl_inv_1: generator inv.rb failed: .*do not fit"):
        build(c, out)
    assert not out.exists() and not list(tmp_path.glob("*.tmp*"))


def test_empty_generator_is_an_error(tmp_path):
    """A generator that yields an empty cell is an error, not an empty GDS."""
    from gtl.build import BuildError, build
    c = C.get("gtl_inv_1")
    gen = tmp_path / "empty.rb"
    gen.write_text('# encoding: utf-8\nload "%s"\nGTL.main do\n  name, out, p = GTL.args\n'
                   '  c = GTL::RowCell.new(name, 3)\n  c.cell.clear\n  c.write(out)\nend\n'
                   % (ROOT / "klayout" / "gtl_row.rb"))
    c.generator = gen
    out = tmp_path / "e.gds"
    with pytest.raises(BuildError, match="gtl_inv_1"):
        build(c, out)
    assert not out.exists()


def test_every_case_file_is_well_formed():
    for p in (ROOT / "tests" / "cases").glob("*.yaml"):
        d = damage.load_case(p)
        assert d["case"] and d["check"]


def test_inverter_sizes_follow_the_sweep():
    """cells/inv/cells.yaml carries the sizes that reports/sizing.md chose (make sizing)."""
    import re
    rep = (ROOT / "reports" / "sizing.md").read_text()
    rows = re.findall(r"^\| gtl_inv_(\d+) \| [^|]+\| (\d+) \| ([\d.]+) \| ([\d.]+) \|", rep, re.M)
    assert len(rows) == 4
    for drive, ng, wn, wp in rows:
        c = C.get(f"gtl_inv_{drive}")
        assert int(c.params["ng"]) == int(ng)
        assert abs(float(c.params["wn"].rstrip("u")) - float(wn)) < 1e-6
        assert abs(float(c.params["wp"].rstrip("u")) - float(wp)) < 1e-6
        cdl = c.cdl.read_text()
        assert f"w={c.params['wn']}" in cdl and f"w={c.params['wp']}" in cdl


# corners.yaml --------------------------------------------------------------------------------------
# The one table of named corners: it loads, an unknown name is a clear error naming the known ones,
# and no Python file in gtl/ pnr/ taps/ demo/ proofs/ defines a corner of its own (a MOS corner and
# a temperature literal on one line, as the old per-tool tables did).

OWN_CORNER = r'mos_(tt|ss|ff)"?\s*,\s*.*(25|27|125|-40)\.0'
CORNER_DIRS = ("gtl", "pnr", "taps", "demo", "proofs")


def test_corner_table_loads():
    from gtl import corners as K
    from gtl import spice
    assert set(K.names()) >= {"tt25", "tt27", "ss125", "ffm40"}
    tt27, ss125 = K.corner("tt27"), K.corner("ss125")
    assert (tt27.mos, tt27.hbt, tt27.res, tt27.vdd, tt27.temp) == ("mos_tt", "hbt_typ", "res_typ", 1.20, 27.0)
    assert (ss125.mos, ss125.hbt, ss125.res, ss125.vdd, ss125.temp) == ("mos_ss", "hbt_wcs", "res_wcs", 1.08, 125.0)
    assert (K.corner("tt25").temp, K.corner("ffm40").temp) == (25.0, -40.0)
    assert K.corner_set("ci") == ["tt27", "ss125"]
    assert K.corner_set("liberty") == ["tt25", "ss125", "ffm40"]
    # the independent Liberty check: CI's two corners, the committed report every Liberty corner
    assert K.corner_set("libbench") == ["tt25", "ss125"]
    assert K.corner_set("libbench_all") == K.corner_set("liberty")
    for s in ("liberty", "ci", "arc", "signoff", "libbench", "libbench_all"):
        assert all(K.corner(n).name == n for n in K.corner_set(s))
    for n in K.corner_set("liberty") + K.corner_set("signoff"):
        c = K.corner(n)
        assert c.liberty and c.kit_liberty and c.orfs, n
    sw = K.sweep()
    assert tuple(sw["mos"]) == spice.MOS_CORNERS and tuple(sw["hbt"]) == spice.HBT_CORNERS
    assert tuple(sw["res"]) == spice.RES_CORNERS and sw["vdd"] and sw["temp"]
    assert all(m in spice.MOS_CORNERS and h in spice.HBT_CORNERS and r in spice.RES_CORNERS
               for m, h, r in sw["process"])
    assert all(K.corner(n) for n, _ in sw["rails_at"])
    p = run("gtl.corners")
    assert p.returncode == 0 and "tt27: mos_tt hbt_typ res_typ 1.20 V 27 C" in p.stdout


def test_unknown_corner_names_the_known_ones():
    from gtl import corners as K
    with pytest.raises(K.CornerError) as e:
        K.corner("tt")
    assert "unknown corner 'tt'" in str(e.value) and all(n in str(e.value) for n in ("tt25", "tt27", "ss125", "ffm40"))
    with pytest.raises(K.CornerError, match="unknown corner set 'nosuch'.*ci"):
        K.corner_set("nosuch")
    p = run("gtl.check", "sim", "gtl_inv_1", "tt")        # the old name is refused, with the known ones
    assert p.returncode == 2 and "unknown corner 'tt'" in p.stderr and "tt27" in p.stderr


def test_no_tool_defines_its_own_corner():
    import re
    pat = re.compile(OWN_CORNER)
    # the pattern catches the definitions the table replaced (so this test can fail) ...
    for old in ('SS125 = Corner("mos_ss", "hbt_wcs", "res_wcs", 125.0)   # the CI slow corner',
                '    "tt": dict(mos="mos_tt", vdd=1.20, temp=27.0),',
                '    "tt": dict(mos="mos_tt", hbt="hbt_typ", res="res_typ", vdd=1.20, temp=25.0),',
                'RAIL_CORNERS = ((("mos_ss", "hbt_wcs", "res_wcs"), 125.0), (("mos_ss", "hbt_wcs", "res_wcs"), 175.0),',
                '                    Corner("mos_ff", "hbt_bcs", "res_bcs", -40.0, 1.1, 1.1),'):
        assert pat.search(old), old
    # ... and finds none left: gtl/corners.py reads the table (its docstring shows a Corner)
    hits = [f"{p.relative_to(ROOT)}:{i}: {ln.strip()}"
            for d in CORNER_DIRS for p in sorted((ROOT / d).rglob("*.py")) if p != ROOT / "gtl" / "corners.py"
            for i, ln in enumerate(p.read_text().splitlines(), 1) if pat.search(ln)]
    assert not hits, "corner(s) defined outside corners.yaml; name them from gtl.corners:\n" + "\n".join(hits)


# NOT_MET.md ----------------------------------------------------------------------------------------
# The one list of figures not met: the committed file parses, --release refuses while it holds a row,
# and a malformed copy is an error naming the file and line (tests point GTL_NOT_MET at a copy).

NOT_MET_HEAD = "# Figures not met\n\ntext\n\n| figure | target | measured | where |\n|---|---|---|---|\n"
NOT_MET_ROW = "| swing | 600 mV within 10 % | 501 mV | reports/taps/corners.md |\n"


def not_met_copy(tmp_path, text):
    p = tmp_path / "NOT_MET.md"
    p.write_text(text)
    return {"GTL_NOT_MET": str(p)}


def test_not_met_committed_list_parses():
    from gtl import notmet
    rows = notmet.parse(ROOT / "NOT_MET.md")
    assert notmet.COLUMNS == ("figure", "target", "measured", "where")
    assert all(all(r[c] for c in notmet.COLUMNS) for r in rows)
    p = run("gtl.notmet")
    assert p.returncode == 0 and f"NOT_MET.md: {len(rows)} figure(s) not met" in p.stdout
    assert "| figure | target | measured | where |" in p.stdout or not rows


def test_not_met_release_refuses_a_row(tmp_path):
    p = run("gtl.notmet", "--release", env=not_met_copy(tmp_path, NOT_MET_HEAD + NOT_MET_ROW))
    assert p.returncode == 1 and "release refused: 1 figure(s) not met" in p.stdout
    assert "| swing | 600 mV within 10 % | 501 mV | reports/taps/corners.md |" in p.stdout
    assert run("gtl.notmet", env=not_met_copy(tmp_path, NOT_MET_HEAD + NOT_MET_ROW)).returncode == 0


def test_not_met_release_passes_an_empty_table(tmp_path):
    p = run("gtl.notmet", "--release", env=not_met_copy(tmp_path, NOT_MET_HEAD + "\nfooter\n"))
    assert p.returncode == 0 and "0 figure(s) not met" in p.stdout and "refused" not in p.stdout


@pytest.mark.parametrize("text, line, what", [
    (NOT_MET_HEAD.replace(" where |", "").replace("|---|---|---|---|", "|---|---|---|")
     + "| a | b | c |\n", 5, "columns"),                                  # a column missing
    (NOT_MET_HEAD + NOT_MET_ROW + "| x | 1 |  | reports/demo.md |\n", 8, "empty cell(s): measured"),
    (NOT_MET_HEAD + "| x | 1 | 2 |\n", 7, "3 cells, expected 4"),
    (NOT_MET_HEAD + "\n| figure | target | measured | where |\n|---|---|---|---|\n", 8, "second table"),
    ("# Figures not met\n\nno table here\n", None, "no table"),
])
def test_not_met_malformed_copy_names_file_and_line(tmp_path, text, line, what):
    env = not_met_copy(tmp_path, text)
    p = run("gtl.notmet", "--release", env=env)
    assert p.returncode == 2 and what in p.stderr
    assert env["GTL_NOT_MET"] + (f":{line}:" if line else ":") in p.stderr


def test_not_met_missing_file(tmp_path):
    p = run("gtl.notmet", env={"GTL_NOT_MET": str(tmp_path / "nothing.md")})
    assert p.returncode == 2 and "nothing.md: no such file" in p.stderr
