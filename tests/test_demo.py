"""Release 0.3: the six-tap pre-emphasis demonstrator's analogue proof (`make test-demo`).

CI corners (corners.yaml set ci): tt27 = 27 C typical and ss125 = 125 C slow.  Per corner one ngspice run of
the macro (six extracted BCML taps, shared extracted rppd load + far-end termination, the row
block's TAP0..TAP5 streams over one PRBS7 period; demo/bench.py), judged by:
  (1) swing: patterns 010 and 111 within demo.yaml swing_tol of the 33 mW 12.5 Gbps BiCMOS transmitter paper's formulas, generalised to
      six taps, recomputed from the simulated tap currents;
  (2) static power within power_tol of sum(I_tap) * vcc;
  (3) every npn13G2 V_CE below taps/supply.yaml vce_limit over the whole transient;
  (4) each planted fault tests/cases/demo_*.yaml fails the swing check at every CI corner, while the
      intact macro passes it at that corner.
Every run is recorded (gtl.check.record: check 'demo' per corner, 'damage' per fault case).
GTL_DEMO_PROCS sets the ngspice process count (default 2).
"""
from __future__ import annotations

import time

import pytest

from demo import bench as D
from gtl.check import record
from taps import bench as TB

CORNERS = D.ci_corners()
FAULTS = D.fault_cases()
LIM = D.config()["limits"]


@pytest.fixture(scope="session")
def runs():
    t = time.time()
    jobs = [(c,) for c in CORNERS] + [(c, p) for p in FAULTS for c in CORNERS]
    recs = D.run_many(jobs, procs=D.procs(2), log=lambda s: print(s, flush=True))
    D.write_json(D.BUILD / "ci.json", recs)
    good = {r["corner"]: r for r in recs[:len(CORNERS)]}
    bad = {(r["fault"], r["corner"]): r for r in recs[len(CORNERS):]}
    for c, r in good.items():
        record("demo", c, r.get("ok", False), D.line(r), r["log"], r.get("seconds", 0.0))
    for p in FAULTS:
        rs = [bad[(p.stem, c)] for c in CORNERS]
        chk = D.load_case(p).get("must_fail", "swing")
        caught = all("checks" in r and not r["checks"][chk]["ok"] for r in rs)
        record("damage", p.stem, caught,
               (f"caught by demo {chk} at " if caught else f"NOT caught by demo {chk}: ") + "; ".join(D.line(r) for r in rs),
               p, time.time() - t)
    return good, bad


def _rec(runs, corner):
    r = runs[0][corner]
    assert "error" not in r, f"demo {corner}: ngspice run failed: {r['error']} (log {r['log']})"
    return r


@pytest.mark.parametrize("corner", CORNERS)
def test_swing_010_111(runs, corner):
    r = _rec(runs, corner)
    m = r["meas"]
    print(D.line(r))
    assert abs(m["err010"]) <= LIM["swing_tol"], (
        f"demo {corner}: pattern 010 {m['v010']*1e3:.2f} mV vs R_L*I_tail/4 {m['f010']*1e3:.2f} mV ({m['err010']:+.1%}) "
        f"(log {r['log']})")
    assert abs(m["err111"]) <= LIM["swing_tol"], (
        f"demo {corner}: pattern 111 {m['v111']*1e3:.2f} mV vs R_L(I_tail/4-I_pre/2-I_post/2) {m['f111']*1e3:.2f} mV "
        f"({m['err111']:+.1%}) (log {r['log']})")


@pytest.mark.parametrize("corner", CORNERS)
def test_static_power(runs, corner):
    r = _rec(runs, corner)
    assert r["checks"]["power"]["ok"], f"demo {corner}: {r['checks']['power']['why']} (log {r['log']})"


@pytest.mark.parametrize("corner", CORNERS)
def test_vce(runs, corner):
    r = _rec(runs, corner)
    assert r["meas"]["vce_max"] < TB.supply()["vce_limit"], f"demo {corner}: {r['checks']['vce']['why']} (log {r['log']})"


@pytest.mark.parametrize("corner", CORNERS)
def test_tail_currents_follow_coefficients(runs, corner):
    r = _rec(runs, corner)
    assert r["checks"]["coef"]["ok"], f"demo {corner}: {r['checks']['coef']['why']} (log {r['log']})"


@pytest.mark.parametrize("case", FAULTS, ids=[p.stem for p in FAULTS])
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_fault_is_caught(runs, case, corner):
    """Each fault fails the check its case names (must_fail: swing | coef | power | vce)."""
    chk = D.load_case(case).get("must_fail", "swing")
    r = runs[1][(case.stem, corner)]
    assert "error" not in r, f"{case.stem} {corner}: the faulty macro did not simulate: {r['error']} (log {r['log']})"
    assert not r["checks"][chk]["ok"], f"{case.stem} {corner}: planted fault NOT caught by the {chk} check: {D.line(r)}"
    good = _rec(runs, corner)
    assert good["checks"][chk]["ok"], f"the intact macro fails the {chk} check at {corner} already: a catch proves nothing"


def test_there_is_a_fault_case():
    assert FAULTS, "no tests/cases/demo_*.yaml"
    for p in FAULTS:
        D.load_case(p)


# ------------------------------------------------------------------ no-simulation checks ----------

def test_streams_are_the_row_block_taps():
    """TAPk carries the PRBS7 reference (proofs/prbs7.py, the block's seed) delayed by k + tap0_latency
    symbols, 0 before the pipeline fills -- independent of pnr/block.py's expected()."""
    from proofs.prbs7 import lfsr, seed_bits
    b = D.row_block()
    n = D.n_bits()
    s = lfsr(seed_bits(b.seed), n + 8)
    lat = int(D.config()["bench"]["tap0_latency"])
    assert lat == 1          # release 0.3's streams (demo/demo.yaml)
    st = D.streams(n)
    for k in range(6):
        want = [s[j - lat - k] if j >= lat + k else 0 for j in range(n)]
        assert st[k] == want, f"TAP{k}"


def test_measured_period_holds_every_window():
    n, lead = D.n_bits(), int(D.config()["bench"]["lead_bits"])
    st = D.streams(n)
    seen = {tuple(st[k][j] for k in range(6)) for j in range(lead, n)}
    assert len(seen) == 64
    for w in D.windows().values():
        assert w in seen and tuple(1 - x for x in w) in seen


def test_six_tap_formula_reduces_to_the_backplane_paper_formulas():
    """V(w) = (R/4) sum s_k I_k d_k gives eq. (1) for the all-adding window and eq. (2), with
    I_post = the sum of the post taps, for 111111."""
    cur = [float(t["ma"]) * 1e-3 for t in D.taps()]
    R = 60.0
    it = sum(cur)
    main = D.main_index()
    pre = sum(cur[:main])
    post = sum(cur[main + 1:])
    w = D.windows()
    assert abs(D.formula(w["010"], cur, R) - R * it / 4) < 1e-12
    assert abs(D.formula(w["111"], cur, R) - R * (it / 4 - pre / 2 - post / 2)) < 1e-12
    assert D.formula(w["111"], cur, R) > 0, "coefficients give no positive 111 level"


def test_coefficients_in_one_file():
    """Every tap block named in demo.yaml is a BCML tap block of blocks.yaml; the load is a term block."""
    for t in D.taps():
        b = D.block(t["block"])
        assert b.kind == D.config()["kind"] == "bcml", t
    assert D.block(D.config()["load"]["block"]).kind == "term"
