"""CI checks of the release-0.2 tap circuits (issue 7): `make test-taps`.

Corners: corners.yaml's set ci, tt27 = 27 C typical (nominal rails) and ss125 = 125 C slow
(mos_ss / hbt_wcs / res_wcs) at nominal rails and
at every independent +-10 % crossing of vcc and vdd.  Checks: V_CE (max over the transient, .meas),
swing (spec window, R_L*I_tail consistency, symmetry), the planted cut load, the 33 mW 12.5 Gbps BiCMOS transmitter paper's formulas.
The simulations run once per session, at most GTL_TAPS_PROCS (default NPROC) at once within make's
job slots (gtl/jobs.py); each test reads its record.
"""
from __future__ import annotations

import json
import os
import re

import pytest

from gtl.corners import corner_set
from taps import bench, checks, fir

PROCS = int(os.environ.get("GTL_TAPS_PROCS", "0")) or None      # None: gtl.jobs.workers() (NPROC)
CASES = checks.ci_cases()
CUT_CORNERS = [bench.Corner.named(n) for n in corner_set("ci")]     # tt27, ss125


@pytest.fixture(scope="session")
def records():
    recs = checks.run_many(CASES, procs=PROCS, log=lambda s: print(s, flush=True))
    out = bench.BUILD / "ci.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(recs, indent=1))
    tmp.replace(out)
    return {r["case"]: r for r in recs}


@pytest.fixture(scope="session")
def cut_records():
    cases = [bench.Case("bcml", ma, 50e-15, c) for ma in bench.design()["tails"] for c in CUT_CORNERS]
    return checks.run_many(cases, procs=PROCS, override=checks.cut_load_override(),
                           logroot=bench.BUILD / "logs_cut_load",
                           log=lambda s: print("planted cut load: " + s, flush=True))


def _ids(cases):
    return [c.name for c in cases]


@pytest.mark.parametrize("case", [c for c in CASES if c.kind == "bcml"], ids=_ids([c for c in CASES if c.kind == "bcml"]))
def test_vce(records, case):
    rec = records[case.name]
    assert "error" not in rec, checks.describe_failure(rec)
    assert rec["checks"]["vce"]["ok"], checks.describe_failure(rec)


@pytest.mark.parametrize("case", CASES, ids=_ids(CASES))
def test_swing(records, case):
    rec = records[case.name]
    assert "error" not in rec, checks.describe_failure(rec)
    assert rec["checks"]["swing"]["ok"], checks.describe_failure(rec)


def test_cut_load_fails_swing(cut_records, records):
    """The planted fault: one collector load cut must fail the swing check at both CI corners,
    while the intact tap at the same corner passes."""
    for rec in cut_records:
        assert "error" not in rec, f"planted cut load did not simulate: {rec.get('error')} (log: {rec['log']})"
        assert not rec["checks"]["swing"]["ok"], (
            f"planted cut load NOT caught by the swing check: {rec['case']} (log: {rec['log']})")
        good = records[rec["case"]]
        assert good["checks"]["swing"]["ok"], checks.describe_failure(good)


def test_cut_load_case_is_one_cut():
    """The damaged copy differs from the good load netlist only by XRn's outn end."""
    good = [l for l in (bench.CIRCUITS / "term_rppd.sp").read_text().splitlines() if not l.startswith("*")]
    bad = [l for l in checks.cut_load_override()["term_rppd.sp"].splitlines() if not l.startswith("*")]
    assert len(good) == len(bad)
    diff = [(g, b) for g, b in zip(good, bad) if g != b]
    assert diff == [("XRn vcc outn vss rppd w={w} l={l}", "XRn vcc cut vss rppd w={w} l={l}")], diff


@pytest.mark.parametrize("corner", CUT_CORNERS, ids=[c.name for c in CUT_CORNERS])
def test_backplane_paper_formulas(corner):
    r = fir.run_fir(corner, keep=bench.BUILD / "logs" / re.sub(r"[^A-Za-z0-9.+-]+", "_", "fir3 " + corner.name))
    print(fir.line(r))
    assert abs(r["err010"]) <= 0.10, f"fir3 {corner.name}: pattern 010 {r['err010']:+.1%} from R_L*I_tail/4"
    assert abs(r["err111"]) <= 0.10, f"fir3 {corner.name}: pattern 111 {r['err111']:+.1%} from the formula"
    assert abs(r["err_p"]) <= 0.05, f"fir3 {corner.name}: static power {r['err_p']:+.1%} from sum(I_tap)*supply"
    assert r["vce_max"] < bench.supply()["vce_limit"], f"fir3 {corner.name}: max VCE {r['vce_max']:.3f} V"


def test_supply_is_read_from_one_file():
    """Every bench takes its rails from taps/supply.yaml; the circuits hold no rail value."""
    s = bench.supply()
    deck = bench.header(bench.TT27)
    assert f"Vcc vcc 0 {bench.fmt(s['vcc'])}" in deck and f"Vdd vdd 0 {bench.fmt(s['vdd'])}" in deck
    for p in bench.CIRCUITS.glob("*.sp"):
        body = [l for l in p.read_text().splitlines() if l.strip() and not l.startswith("*")]
        assert not any(re.match(r"^\s*V", l, re.I) for l in body), f"{p.name} contains a voltage source"
