"""gtl/macrosim.py (issue 47): its gates at their limits, the parts that read the flow's output, and
what it does with bad input.  No simulation runs here: the runs are the records macro_sim_<corner>
(make test); these tests feed the functions made-up numbers and files.

Every gate of the record (demo/bench.py judge() as gtl/macrosim.py judge() applies it, plus the PRBS
gate) has a case just past its limit on each side and one just inside."""
from __future__ import annotations

import math

import numpy as np
import pytest

from demo import bench as D
from gtl import macrosim as S
from taps import bench as TB

LIM = D.config()["limits"]
VCE = TB.supply()["vce_limit"]
EPS = 1e-6


def good() -> dict:
    """A made-up measurement in which every gate passes with room."""
    taps = D.taps()
    cur = [float(t["ma"]) * 1e-3 for t in taps]
    return dict(v010=0.116, f010=0.116, err010=0.0, v111=0.034, f111=0.034, err111=0.0,
                p_static=9.3e-3, p_taps=9.3e-3, err_p=0.0, vce={f"tap{k}": 1.2 for k in range(len(taps))},
                vce_max=1.2, currents=cur, prbs_mismatches=0, prbs_checked=700, complement_bad=[])


def failed(r: dict) -> set[str]:
    return {k for k, c in S.judge(r).items() if not c["ok"]}


def test_good_passes_every_gate():
    assert failed(good()) == set()


@pytest.mark.parametrize("name", ["010", "111"])
@pytest.mark.parametrize("side", [1, -1])
def test_swing_gate_each_window_each_side(name, side):
    for err, want in ((side * (LIM["swing_tol"] + EPS), {"swing"}), (side * (LIM["swing_tol"] - EPS), set())):
        r = good()
        r[f"err{name}"] = err
        r[f"v{name}"] = r[f"f{name}"] * (1 + err)
        assert failed(r) == want, (name, err)


@pytest.mark.parametrize("side", [1, -1])
def test_power_gate_each_side(side):
    for err, want in ((side * (LIM["power_tol"] + EPS), {"power"}), (side * (LIM["power_tol"] - EPS), set())):
        r = good()
        r["err_p"] = err
        assert failed(r) == want, err


@pytest.mark.parametrize("k", [0, 1, 5])
def test_vce_gate_one_tap_past_the_rest_inside(k):
    for v, want in ((VCE, {"vce"}), (VCE + EPS, {"vce"}), (VCE - EPS, set())):
        r = good()
        r["vce"][f"tap{k}"] = v
        r["vce_max"] = max(r["vce"].values())
        assert failed(r) == want, (k, v)


@pytest.mark.parametrize("k", [0, 1, 4])
@pytest.mark.parametrize("side", [1, -1])
def test_coefficient_gate_one_tap_each_side(k, side):
    ma = float(D.taps()[k]["ma"]) * 1e-3
    for rel, want in ((side * (LIM["coef_tol"] + EPS), {"coef"}), (side * (LIM["coef_tol"] - EPS), set())):
        r = good()
        r["currents"][k] = ma * (1 + rel)
        assert failed(r) == want, (k, rel)


def test_prbs_gate():
    r = good()
    r["prbs_mismatches"] = 1
    assert failed(r) == {"prbs"}
    r = good()
    r["prbs_checked"] = 0
    assert failed(r) == {"prbs"}, "nothing decoded is not a pass"
    r = good()
    r["complement_bad"] = ["TAP3_N"]
    assert failed(r) == {"prbs"}


def test_phase_is_circular():
    per = 1.0
    assert S.phase(np.array([0.95, 1.05, 2.98, 3.02]), 0.0, per) == pytest.approx(0.0, abs=1e-9) or \
        S.phase(np.array([0.95, 1.05, 2.98, 3.02]), 0.0, per) == pytest.approx(per, abs=1e-9)
    assert S.phase(np.array([0.3, 1.3, 2.3]), 0.0, per) == pytest.approx(0.3)
    with pytest.raises(S.SimError):
        S.phase(np.array([]), 0.0, per)


def test_eye_height_and_width():
    per = 1.0
    t = np.linspace(0, 20, 20001)
    bits = [(j * 7 + 3) % 2 for j in range(20)]
    vd = np.array([(1 if bits[min(int(x), 19)] else -1) * min(1.0, 4 * min(x % 1, 1 - x % 1)) for x in t])
    centres = np.arange(2, 18) + 0.5
    sign = np.array([1 if bits[int(c)] else -1 for c in centres])
    e = S.eye(t, vd, centres, sign, per)
    assert e["height"] == pytest.approx(2.0, abs=0.01)
    # open wherever |v| > 0 on both sides, i.e. everywhere but the crossing: the whole UI less a sliver
    assert 0.95 * per <= e["width"] <= per
    # an eye shut at the centre has no width
    vd2 = vd * 0.0
    assert S.eye(t, vd2, centres, sign, per)["width"] == 0.0


SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "txrow"
*DIVIDER /
*DELIMITER :
*NAME_MAP
*1 TAP0
*2 TAP0_N
*3 net7
*4 output1
*5 output2

*D_NET *1 0.01
*CONN
*P TAP0 O
*I *4:X O *D sg13g2_buf_2
*CAP
1 TAP0 0.001
2 *4:X 0.002
3 *1:3 0.003
4 *1:3 *2:2 0.0005
5 *1:3 *3:7 0.0004
*RES
1 *4:X *1:3 10.5
2 *1:3 TAP0 20.25
*END

*D_NET *2 0.01
*CONN
*P TAP0_N O
*I *5:X O *D sg13g2_buf_2
*CAP
1 TAP0_N 0.001
2 *2:2 *1:3 0.0005
*RES
1 *5:X *2:2 5
2 *2:2 TAP0_N 6
*END
"""


def test_spef_rc_reads_every_element():
    rc, pins = S.spef_rc(SPEF, ["TAP0", "TAP0_N"])
    assert pins == {("output1", "X"): "TAP0_output1_X", ("output2", "X"): "TAP0_N_output2_X"}
    r = sorted(x for x in rc if x.startswith("R"))
    assert r == ["RTAP0_1 TAP0_output1_X TAP0_s3 10.5", "RTAP0_2 TAP0_s3 TAP0 20.25",
                 "RTAP0_N_1 TAP0_N_output2_X TAP0_N_s2 5", "RTAP0_N_2 TAP0_N_s2 TAP0_N 6"]
    c = [x for x in rc if x.startswith("C")]
    # the coupling between the two TAP nets once (from the first in order), a coupling to another
    # net grounded, every ground capacitance
    assert "CTAP0_4 TAP0_s3 TAP0_N_s2 0.0005p" in c
    assert not any(x.startswith("CTAP0_N_2") for x in c)
    assert "CTAP0_5 TAP0_s3 VSS 0.0004p" in c
    assert len(c) == 6


def test_spef_rc_missing_net_fails():
    with pytest.raises(S.SimError, match="TAP1"):
        S.spef_rc(SPEF, ["TAP0", "TAP1"])


def _fake_run(lag: int, flip: int | None = None):
    """A made-up waveform of the twelve TAP nets carrying the PRBS7 reference `lag` periods late."""
    from gtl import macro as M
    from pnr import block as PB
    m = M.load()
    per, vdd = 1e-9, 1.2
    info = dict(per=per, vdd=vdd, t_rel=4 * per, taps=[p for t in m.taps for p in (t.port, f"{t.port}_N")])
    n = 40
    ref = PB.reference(PB.load(), n + 20)
    e0 = info["t_rel"] + per / 2
    t = np.arange(0, e0 + (n + 1) * per, 5e-12)
    cols = []
    for t_ in m.taps:
        k = t_.k
        bits = [ref[j - lag - k] if j - lag - k >= 0 else 0 for j in range(n + 1)]
        if flip is not None and k == 0:
            bits[flip] ^= 1
        idx = np.clip(((t - e0 - 0.3 * per) // per).astype(int), 0, n)
        v = np.array([bits[i] for i in idx]) * vdd * (t > e0 + 0.3 * per)
        cols += [v, vdd - v]
    a = np.column_stack([t] + [np.zeros_like(t)] * (2 + len(m.taps)) + cols)
    return a, info, m


def test_decode_finds_the_lag_and_every_bit():
    a, info, m = _fake_run(lag=2)
    d = S.decode(a, info, m)
    assert d["lag"] == 2 and d["mismatches"] == 0 and d["checked"] > 100 and not d["complement_bad"]


def test_decode_counts_a_wrong_bit():
    a, info, m = _fake_run(lag=2, flip=20)
    d = S.decode(a, info, m)
    assert d["mismatches"] == 1


def test_bad_case_file_is_an_error(tmp_path):
    p = tmp_path / "macrosim_bad.yaml"
    p.write_text("case: x\ncheck: macro_sim\ninstance: load\n")
    with pytest.raises(S.SimError, match="must_fail"):
        S.load_case(p)


def test_fault_cases_exist_for_each_kind():
    kinds = {S.load_case(p)["must_fail"] for p in S.fault_cases()}
    assert {"swing", "coef"} <= kinds


def test_corner_outside_the_ci_set_is_an_error():
    with pytest.raises(S.SimError):
        S.corner_of("ffm40")


def test_rates_follow_the_signoff_corners():
    from gtl import corners as K
    assert set(S.RATE_OF) == set(K.corner_set("ci"))
    assert set(S.RATE_OF.values()) <= set(K.corner_set("signoff"))


@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_is_the_least_opening_in_either_order(order):
    """The eye height takes the lowest '1' and the highest '0', wherever they come in the run."""
    per = 1.0
    levels = [0.9, 0.3, 0.6, -0.5, -0.2, -0.8][::order]
    t = np.linspace(0, len(levels), 100 * len(levels) + 1)
    vd = np.array([levels[min(int(x), len(levels) - 1)] for x in t])
    centres = np.arange(len(levels)) + 0.5
    sign = np.sign(np.array(levels))
    assert S.eye(t, vd, centres, sign, per)["height"] == pytest.approx(0.3 - (-0.2))


def test_flat_points_keep_the_wave():
    t = np.arange(0, 10e-9, 10e-12)
    v = np.where((t > 3e-9) & (t < 6e-9), 1.2, 0.0) + 0.0
    v = np.convolve(v, np.ones(5) / 5, mode="same")
    tt, vv = S.flat_points(t, v)
    assert len(tt) < len(t) / 20
    assert np.all(np.diff(tt) > 0)
    assert np.max(np.abs(np.interp(t, tt, vv) - v)) < 1e-3
