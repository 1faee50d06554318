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
