"""Issue 30: the lossy line, the far-end eye and its gate (demo/channel.py, demo/farend.py).

The line against closed forms (skin effect alone: erfc step; loss at the Nyquist frequency: the
low-loss alpha_c + alpha_d) and against ngspice's own lossy line (LTRA) for the periodic propagation;
causality, with a planted non-causal line that must fail it; the eye measurement on waveforms whose
eye is known in closed form; the coefficient search; the gate's made-up cases
(tests/cases/ci_farend_gate.yaml); bad input."""
from __future__ import annotations

import copy
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from demo import channel as CH
from demo import farend as F

ROOT = Path(__file__).resolve().parent.parent
GATE = ROOT / "tests" / "cases" / "ci_farend_gate.yaml"
LN = CH.config()["line"]


# ---------------------------------------------------------------- the line ---------------------------

def _skin_step(length, skin_scale=1.0, dt=1e-12, n=60000):
    ln = dict(LN, k_c=LN["k_c"] * skin_scale)            # a copy of the line with its skin term scaled
    h = CH.impulse(length, dt, n, ln=ln, dielectric=False, dc=False)
    t = np.arange(n) * dt
    return t, np.cumsum(h) - h / 2


def _step_error(skin_scale):
    L = CH.length_m("fr4_14in")
    t, step = _skin_step(L, skin_scale)
    cf = CH.skin_step_closed_form(t, L, LN)
    tau = L * math.sqrt(LN["dk"]) / CH.C0
    m = (t >= tau) & (t < tau + 30e-9)
    return float(np.max(np.abs(step[m] - cf[m])))


def test_skin_effect_alone_is_the_closed_form_erfc():
    """The skin-effect-only line's step response within 1 % of the step of erfc(kappa / 2 sqrt(t - tau))
    over 30 ns (measured 0.63 %); the same comparison with the skin term doubled is off by far more
    (the check catches a factor of 2 in R_s)."""
    assert _step_error(1.0) <= 0.01
    assert _step_error(2.0) > 0.05
    assert _step_error(0.5) > 0.05


@pytest.mark.parametrize("name", ["fr4_14in", "fr4_30in"])
@pytest.mark.parametrize("rate", [5.0, 10.0, 12.5])
def test_loss_at_nyquist_against_the_low_loss_formula(name, rate):
    """The printed loss (scikit-rf's line) against alpha = R/(2 Z0) + G Z0/2 from the same R(f), G(f)
    (the low-loss closed form), within 3 %; conductor and dielectric each alone likewise."""
    f = rate * 1e9 / 2
    L = CH.length_m(name)
    p = CH.rlgc(np.array([f]), LN)
    z0 = LN["z0_ohm"]
    ac = p["R"][0] / (2 * z0) * L * 20 / math.log(10)
    ad = p["G"][0] * z0 / 2 * L * 20 / math.log(10)
    got = CH.loss_parts_db(name, f)
    assert got["total"] == pytest.approx(ac + ad, rel=0.03)
    assert got["conductor"] == pytest.approx(ac, rel=0.03)
    assert got["dielectric"] == pytest.approx(ad, rel=0.03)
    # not the factor-2 or swapped readings
    assert not got["total"] == pytest.approx(2 * (ac + ad), rel=0.3)


def _precursor(name, h_of_f, dt=1e-12, n=200000):
    f = np.fft.rfftfreq(n, dt)
    return CH.precursor(np.fft.irfft(h_of_f(f), n), dt, CH.front_s(name))


@pytest.mark.parametrize("name", ["fr4_14in", "fr4_30in"])
def test_the_line_is_causal_and_a_magnitude_only_line_is_not(name):
    """Nothing of the line's impulse response arrives before length sqrt(eps_inf) / c (below 1e-4 of its
    peak; measured 4e-6 and 2e-5, the tail of the 200 ns period); the planted line with the same |S21|
    and a pure delay (linear phase, not minimum phase) puts about 0.1 of its peak there and fails."""
    L = CH.length_m(name)
    assert _precursor(name, lambda f: CH.s21(f, L)) < 1e-4
    tau = CH.delay_s(name)
    bad = _precursor(name, lambda f: np.abs(CH.s21(f, L)) * np.exp(-2j * np.pi * f * tau))
    assert bad > 1e-2


def test_propagation_against_ngspice_ltra(tmp_path):
    """demo/channel.py's propagation (Fourier series of a period times scikit-rf's S21) against ngspice's
    LTRA lossy line with the same constant R, L, G, C (14 in), driven by a 2 z0 Thevenin source through
    z0 and ended in z0: a 31-bit pattern at 10 Gb/s with 20 ps edges, +-0.2 V, then the line's tail
    (the period 60 ns, the comparison over the first 15 ns): within 2 % of the swing (a factor of 2, a
    symbol's delay or a swapped sign is far outside)."""
    from gtl import spice
    z0, dk = LN["z0_ohm"], LN["dk"]
    R, L_, G = 150.0, z0 * math.sqrt(dk) / CH.C0, 0.0
    C = math.sqrt(dk) / (CH.C0 * z0)
    length = CH.length_m("fr4_14in")
    ui, dt, edge = 100e-12, 5e-12, 20e-12
    bits = [1, 1, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0]   # PRBS5
    t = np.arange(int(60e-9 / dt)) * dt
    t_on = 1e-9
    def level(j):
        return 0.2 if 0 <= j < len(bits) and bits[j] else -0.2
    v = np.empty_like(t)
    for i, tt in enumerate(t):
        j = int(math.floor((tt - t_on) / ui))
        x = (tt - t_on) - j * ui
        a, b = level(j - 1), level(j)
        v[i] = a + (b - a) * min(1.0, x / edge)
    def h(f):
        fe = np.where(f > 0, f, 1e3)
        one = np.ones_like(fe)
        return CH.line_s21(fe, length, dict(R=R * one, L=L_ * one, G=G * one, C=C * one), z0)
    ours = CH.propagate(v, dt, h)
    t_end = 15e-9
    m = t <= t_end
    pwl = " ".join(f"{a:.6e} {2 * b:.6e}" for a, b in zip(t[m], v[m]))
    deck = (f"* LTRA check\nVs s 0 pwl({pwl})\nRs s in {z0}\nO1 in 0 out 0 lmod\n"
            f".model lmod ltra r={R} l={L_:.6e} g={G} c={C:.6e} len={length:.6e}\nRl out 0 {z0}\n"
            ".control\nset wr_singlescale\n"
            f"tran {dt/2:.4e} {t_end:.6e} 0 {dt/2:.4e}\nwrdata ltra.txt v(out)\n.endc\n.end\n")
    r = spice.run(deck, tag="ltra check", keep=tmp_path)
    a = r["data"]["ltra.txt"]
    theirs = np.interp(t[m], a[:, 0], a[:, 1])
    swing = 0.4
    err = float(np.max(np.abs(theirs - ours[m])))
    print(f"LTRA: max difference {err*1e3:.3f} mV of {swing*1e3:.0f} mV")
    assert err <= 0.02 * swing, f"max difference {err*1e3:.2f} mV"
    # the comparison would catch a symbol's delay, a factor of 2 and a swapped sign
    assert np.max(np.abs(theirs - np.roll(ours, int(ui / dt))[m])) > 0.1 * swing
    assert np.max(np.abs(theirs - 2 * ours[m])) > 0.1 * swing
    assert np.max(np.abs(theirs + ours[m])) > 0.1 * swing


def _prbs7(seed=0x01):
    s, out = seed, []
    for _ in range(127):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


# ---------------------------------------------------------------- the eye ----------------------------

def _isi_wave(bits, A, B, ui, spu, tr_samples):
    """Levels A d_j + B d_{j-1} (d = +-1) with linear edges tr_samples long at each symbol start: the
    eye is 2 (A - |B|) and the crossings spread over tr |B| / (2 A) (closed form, tr = tr_samples dt)."""
    d = 2 * np.asarray(bits) - 1
    lv = A * d + B * np.roll(d, 1)
    v = np.empty(len(bits) * spu)
    for j in range(len(bits)):
        a, b = lv[j - 1], lv[j]
        for i in range(spu):
            v[j * spu + i] = a + (b - a) * min(1.0, i / tr_samples)
    return v


@pytest.mark.parametrize("B", [0.02, -0.02, 0.05, -0.05])
def test_eye_height_and_jitter_are_the_closed_form(B):
    """Inner eye 2 (A - |B|): the least 1 and the greatest 0 (the greatest 1 would give 2 (A + |B|));
    the ISI of either sign (both orders of the unequal levels); jitter tr |B| / (2 A)."""
    A, ui, spu, trs = 0.1, 80e-12, 64, 16
    bits = _prbs7()
    e = CH.eye(_isi_wave(bits, A, B, ui, spu, trs), bits, ui, spu)
    assert e["shift"] == 0
    assert e["height"] == pytest.approx(2 * (A - abs(B)), abs=1e-12)
    tr = trs * ui / spu
    assert e["jitter_pp"] == pytest.approx(tr * abs(B) / (2 * A), abs=1e-15)
    assert e["width"] == pytest.approx(ui - tr * abs(B) / (2 * A), abs=1e-15)


def test_eye_finds_the_delay_and_a_closed_eye_has_no_width():
    A, B, ui, spu = 0.1, 0.12, 80e-12, 64
    bits = _prbs7()
    v = np.roll(_isi_wave(bits, A, 0.02, ui, spu, 16), 37 * spu + 5)
    assert CH.eye(v, bits, ui, spu)["shift"] == 37
    closed = CH.eye(_isi_wave(bits, A, B, ui, spu, 16), bits, ui, spu, shift=0)
    assert closed["height"] == pytest.approx(2 * (A - B)) and closed["height"] < 0
    assert closed["width"] == 0.0


def test_eye_1mV_under_the_target_fails_and_at_it_passes():
    """The measured eye scaled to the target less 1 mV fails the gate, to the target passes."""
    t = CH.config()["targets"]
    A, ui, spu = 0.1, 80e-12, 64
    bits = _prbs7()
    v0 = _isi_wave(bits, A, 0.02, ui, spu, 16)
    h0 = CH.eye(v0, bits, ui, spu)["height"]
    for want, ok in ((t["eye_mv"] - 1.0, False), (t["eye_mv"], True)):
        e = CH.eye(v0 * (want * 1e-3 / h0), bits, ui, spu)
        assert e["height"] * 1e3 == pytest.approx(want, abs=1e-9)
        res = _results(_base(), "fr4_14in")
        res["rates"]["12.5"]["fitted"] = dict(height=e["height"], jitter_pp=20e-12)
        got, said, _ = CH.judge(res, {}, "NOT_MET.md")
        assert got is ok, said


@pytest.mark.parametrize("bad", ["short", "one_value", "no_crossing"])
def test_eye_refuses_bad_input(bad):
    bits = _prbs7()
    v = _isi_wave(bits, 0.1, 0.02, 80e-12, 8, 2)
    with pytest.raises(CH.ChannelError):
        if bad == "short":
            CH.eye(v[:-1], bits, 80e-12, 8)
        elif bad == "one_value":
            CH.eye(v, [1] * 127, 80e-12, 8)
        else:
            CH.eye(np.abs(v) + 0.01, bits, 80e-12, 8)


# ---------------------------------------------------------------- the fit ----------------------------

def test_pd_eye_is_the_least_one_less_the_greatest_zero():
    k = np.array([-1, 0, 1, 2])
    for g in ([0.01, 1.0, 0.3, -0.1], [-0.01, 1.0, -0.3, 0.1]):
        assert CH.pd_eye(np.array(g), k) == pytest.approx(2 * (1.0 - 0.41))


def test_fit_on_a_geometric_tail():
    """A pulse 1, 0.5, 0.25, ... per mA: one post tap at -0.5 of the main cancels the whole tail, so the
    best set (whole steps, sum = total, post1 allowed 4 mA here) has post1 / main within one step of
    -0.5; it beats the main tap alone and every set of a seeded draw of 5000."""
    k = np.arange(-2, 21)
    p = np.where(k >= 0, 0.5 ** np.clip(k, 0, None), 0.0)
    caps = [2, 7.75, 4, 2, 2, 2]
    f = CH.fit(p, k, 7.75, 0.25, caps)
    c = np.array(f["ma"])
    assert abs(c).sum() == pytest.approx(7.75)
    assert np.allclose(c / 0.25, np.round(c / 0.25))
    assert (np.abs(c) <= np.array(caps) + 1e-12).all()
    assert c[1] > 0 and c[2] < 0
    assert c[2] / c[1] == pytest.approx(-0.5, abs=0.25 / c[1])
    assert f["pd_eye"] > f["pd_eye_main"] + 5.0
    sets = CH.candidate_sets(31, [8, 31, 16, 8, 8, 8])
    rng = np.random.default_rng(30)
    draw = sets[rng.choice(len(sets), 5000, replace=False)] * 0.25
    assert CH.pd_eye(CH.equalised(p, k, draw), k).max() <= f["pd_eye"] + 1e-12


def test_candidate_sets_honour_the_caps_and_the_total():
    s = CH.candidate_sets(6, [1, 6, 2, 1, 1, 1])
    assert len(s) and (np.abs(s).sum(axis=1) == 6).all()
    assert (np.abs(s) <= np.array([1, 6, 2, 1, 1, 1])).all() and (s[:, 1] > 0).all()
    assert len({tuple(r) for r in s}) == len(s)


# ---------------------------------------------------------------- the gate's cases ------------------

def _base():
    return yaml.safe_load(GATE.read_text())["base"]


def _results(base, channel, case=None):
    rates = {}
    for r in CH.rates():
        key = F.rate_key(r)
        x = copy.deepcopy(base)
        for k2, v in ((case or {}).get("set") or {}).get(key, {}).items():
            if isinstance(v, dict):
                x[k2].update(v)
            else:
                x[k2] = v
        rates[key] = dict(fitted=dict(height=x["fitted"]["height"] * 1e-3, jitter_pp=x["fitted"]["jitter"] * 1e-12),
                          main=dict(height=x["main"]["height"] * 1e-3, jitter_pp=x["main"]["jitter"] * 1e-12),
                          power_w=None if x["power"] is None else x["power"] * 1e-3)
    for key in (case or {}).get("drop", []):
        rates.pop(key)
    for key in (case or {}).get("add", []):
        rates[key] = copy.deepcopy(rates[F.rate_key(CH.rates()[0])])
    return dict(channel=channel, rates=rates)


def _gate_cases():
    return yaml.safe_load(GATE.read_text())["cases"]


@pytest.mark.parametrize("case", _gate_cases(), ids=lambda c: c["name"])
def test_gate_case(case, tmp_path):
    from gtl.notmet import listed
    nm = tmp_path / "NOT_MET.md"
    rows = "".join(f"| made-up row {i} (farend: `{k}`) | t | m | w |\n" for i, k in enumerate(case.get("listed", [])))
    nm.write_text("# Figures not met\n\n| figure | target | measured | where |\n|---|---|---|---|\n" + rows)
    table = listed(nm, "farend")
    ok, said, _ = CH.judge(_results(_base(), case["channel"], case), table, nm)
    assert ok is (case["expect"] == "pass"), said
    for s in case.get("says", []):
        assert s in said, said
    for s in case.get("not_says", []):
        assert s not in said, said


# ---------------------------------------------------------------- bad input -------------------------

def test_garbled_coefficients_fail(tmp_path):
    p = tmp_path / "c.yaml"
    for text in ("sets: [1, 2", "nothing: 1\n", "sets:\n  fr4_14in: {}\n"):
        p.write_text(text)
        with pytest.raises(F.FarEndError):
            F.load_coefs(p)
    with pytest.raises(F.FarEndError):
        F.load_coefs(tmp_path / "missing.yaml")
    good = yaml.safe_load(F.COEFS.read_text())
    good["sets"]["fr4_14in"]["12.5"][2]["ma"] = 1.9          # not a whole DAC step
    p.write_text(yaml.safe_dump(good))
    with pytest.raises(F.FarEndError, match="whole"):
        F.load_coefs(p)


def test_a_missing_run_fails_the_evaluation(tmp_path, monkeypatch):
    monkeypatch.setattr(F, "OUT", tmp_path)
    with pytest.raises(F.FarEndError, match="missing"):
        F.evaluate("fr4_14in", F.load_coefs())


def test_a_garbled_channel_description_fails(tmp_path):
    p = tmp_path / "channel.yaml"
    d = yaml.safe_load(CH.SPEC.read_text())
    d["channels"]["fr4_14in"]["length_in"] = 0
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(CH.ChannelError):
        CH.config(str(p))
    d = yaml.safe_load(CH.SPEC.read_text())
    del d["targets"]
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(CH.ChannelError):
        CH.config(str(p))


def test_least_margin_is_the_least_in_either_order():
    a = {"fitted": {"height": 0.10}, "main": {"height": 0.02}}        # margin 0.08
    b = {"fitted": {"height": 0.05}, "main": {"height": 0.04}}        # margin 0.01
    for res in ({"x": {"5": a, "10": b}}, {"x": {"5": b, "10": a}}, {"x": {"5": a}, "y": {"5": b}},
                {"y": {"5": b}, "x": {"5": a}}):
        m, ch, key = F.least_margin(res)
        assert m == pytest.approx(0.01)
        assert res[ch][key] is b
    with pytest.raises(F.FarEndError):
        F.least_margin({})


def _cons_res(rms=5.0, ref=100.0, ratio=1.1, fit=None, rates=("5", "10", "12.5")):
    s = [{"ma": 7.75, "sign": 1}]
    out = {}
    for k in rates:
        run = {"power_w": 0.01 * ratio, "p_static_w": 0.01}
        out[k] = {"fit_now": fit or s, "linear": {"rms_mv": rms, "ref_mv": ref},
                  "today": dict(run), "main": dict(run), "fitted": dict(run)}
    return out, {k: s for k in rates}


@pytest.mark.parametrize("rms,ok", [(10.0, True), (10.0001, False), (0.0, True)])
def test_linear_prediction_gate_just_inside_and_past(rms, ok):
    res, committed = _cons_res(rms=rms, ref=100.0)
    assert (F.consistency(res, committed) == []) is ok


@pytest.mark.parametrize("ratio,ok", [(1.25, True), (1.2501, False), (0.75, True), (0.7499, False), (-1.0, False),
                                      (2.0, False)])
def test_power_against_the_dc_point_just_inside_and_past_on_each_side(ratio, ok):
    res, committed = _cons_res(ratio=ratio)
    bad = F.consistency(res, committed)
    assert (bad == []) is ok, bad


def test_one_rate_failing_among_three_is_named_alone():
    res, committed = _cons_res()
    res["10"]["linear"]["rms_mv"] = 10.001
    res["12.5"]["main"]["power_w"] = 0.01 * 1.26
    bad = F.consistency(res, committed)
    assert len(bad) == 2 and bad[0].startswith("10 Gb/s: fitted levels") and bad[1].startswith("12.5 Gb/s main: power")


def test_stale_coefficients_fail():
    res, committed = _cons_res(fit=[{"ma": 7.5, "sign": 1}])
    bad = F.consistency(res, committed)
    assert len(bad) == 1 and "differs from the fit" in bad[0]
