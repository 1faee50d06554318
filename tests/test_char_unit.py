"""Unit tests of the characteriser's logic model and helpers (no simulator needed)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gtl import char, char_seq, charspec as S, lef  # noqa: E402
from gtl.liberty_read import LibertyError, parse  # noqa: E402


def test_expr_three_valued():
    e = S.Expr("(D*!SCE)+(SCD*SCE)")
    assert e.eval(dict(D=1, SCE=0, SCD=0)) == 1
    assert e.eval(dict(D=0, SCE=1, SCD=1)) == 1
    assert e.eval(dict(D=None, SCE=1, SCD=0)) == 0        # D does not matter when SCE = 1
    assert e.eval(dict(D=None, SCE=0, SCD=0)) is None
    assert S.Expr("A ^ B").eval(dict(A=1, B=1)) == 0
    assert S.Expr("A'").eval(dict(A=0)) == 1
    with pytest.raises(S.CharSpecError):
        S.Expr("A +")


def test_kit_flop_arcs_and_constraints():
    m = S.Model(S.kit_cell("sg13g2_dfrbp_1"))
    keys = {a.key for a in S.arcs(m)}
    assert keys == {"CLK_Q_rising_edge", "RESET_B_Q_clear", "CLK_Q_N_rising_edge", "RESET_B_Q_N_preset"}
    kinds = {(sc.kind, sc.x, sc.x_dir) for sc in char_seq.scenarios(m)}
    assert ("setup", "D", 1) in kinds and ("hold", "D", 0) in kinds
    assert ("recovery", "RESET_B", 1) in kinds and ("removal", "RESET_B", 1) in kinds
    assert ("recovery", "RESET_B", 0) not in kinds      # asserting a clear is an arc, not a constraint
    assert {("mpw", "CLK", 1), ("mpw", "CLK", 0), ("mpw", "RESET_B", 0)} <= kinds
    # no `when` separates the cases of a table: the clear runs from every state with Q = 1
    # (CLK and D either way), a clear pulse likewise, and the tables hold the worst
    arcs = {a.key: a for a in S.arcs(m)}
    assert len(arcs["RESET_B_Q_clear"].cases[0]) == 4 and 1 not in arcs["RESET_B_Q_clear"].cases
    assert len(arcs["CLK_Q_rising_edge"].cases[1]) == 1
    cases = [sc for sc in char_seq.scenarios(m) if sc.key == "mpw_RESET_B_f"]
    assert sorted(sc.case for sc in cases) == [0, 1, 2, 3]
    assert {sc.s0.inp[m.inputs.index("CLK")] for sc in cases} == {0, 1}


def test_when_names_the_stored_bit():
    """Leakage and pin-power `when`s name the stored value: by the output that shows it (kit
    style), else IQ (a latch-mux whose output is not the latch)."""
    m = S.Model(S.kit_cell("sg13g2_dfrbp_1"))
    st = S.State((0, 1, 1), 1)                            # CLK D RESET_B, IQ = 1
    assert m.state_when(st) == "!CLK&D&RESET_B&Q"
    assert m.state_when(st, "CLK") == "D&RESET_B&Q"
    cc = S.CharCell("mux", {"Z": "output", "D0": "input", "D1": "input", "CLK": "input"},
                    {"Z": "(CLK*IQ)+(!CLK*D0)"}, Path("x"), 1.0,
                    seq=dict(type="latch", enable="!CLK", data_in="D1"))
    mm = S.Model(cc)
    whens = [mm.state_when(s) for s in mm.stable_states()]
    assert len(whens) == len(set(whens)) == 12 and all(w.endswith("IQ") for w in whens)


def test_latch_arcs():
    m = S.Model(S.kit_cell("sg13g2_dlhq_1"))
    arcs = {a.key: a for a in S.arcs(m)}
    assert arcs["D_Q_combinational"].sense == "positive_unate"
    assert arcs["GATE_Q_rising_edge"].sense == "non_unate"
    sc = {s.key: s for s in char_seq.scenarios(m)}
    assert sc["setup_D_r"].ttype == "setup_falling" and sc["setup_D_r"].trigger == "x"
    assert sc["hold_D_r"].trigger == ""                 # the latch output must stay still


def test_paths_reach_every_state():
    m = S.Model(S.kit_cell("sg13g2_dfrbp_1"))
    for st in m.stable_states():
        assert m.run(m.initial(), m.path(m.initial(), st)) == st


def test_lin_times():
    t = char.Lin(1e-9, s=3.0) + char.Lin(0.5e-9, cl=2.0)
    assert abs(t.eval(dict(s=1e-10, cl=1e-12)) - (1.5e-9 + 3e-10 + 2e-12)) < 1e-21
    assert t.text().startswith("{") and "*s" in t.text() and "*cl" in t.text()


def test_rect_cover():
    assert lef._covered((0, 0, 10, 10), [(0, 0, 5, 10), (5, 0, 10, 10)])
    assert not lef._covered((0, 0, 10, 10), [(0, 0, 5, 10), (6, 0, 10, 10)])


def test_liberty_reader_rejects_broken_files():
    with pytest.raises(LibertyError):
        parse("library (x) { a : 1 }")                  # missing ';'
    with pytest.raises(LibertyError):
        parse("library (x) { cell (a) { area : 1; }")   # unclosed
    lib = parse('library (x) { cell (a) { area : 1; pin (Y) { direction : output; } } }')
    assert lib.group("cell", "a").group("pin", "Y").attr("direction") == "output"


def test_lib_corners_come_from_the_corner_table():
    """The characteriser's Liberty points are corners.yaml's set liberty, with the table's values."""
    from gtl import corners as K, liberty
    assert list(char.LIB_CORNERS) == K.corner_set("liberty") == ["tt25", "ss125", "ffm40"]
    for n, d in char.LIB_CORNERS.items():
        c = K.corner(n)
        assert (d["mos"], d["hbt"], d["res"], d["vdd"], d["temp"]) == (c.mos, c.hbt, c.res, c.vdd, c.temp)
        assert d["libname"] == c.liberty and d["kitlib"] == c.kit_liberty
        assert liberty.lib_path(n).name == f"gtl_stdcell_{c.liberty}.lib"
    assert set(char.SETTLE) == set(char.SETTLE_MIN) == set(char.LIB_CORNERS)


# ------------------------------------------------------------------------------------------------
# the energy window's settling gate (char.window_energy): a count of settled samples, each output
# within EPS_V of its level and each rail's internal current within EPS_I of its settled value
# ------------------------------------------------------------------------------------------------
def _window_waves(v_dev=0.0, i_dev=0.0, n_bad_from_end=None, load_in_window=True):
    """A synthetic edge sampled every 50 ps: VDD delivers 10 fC (internal) around t = 1 ns while
    the output rises into 20 fF; leakage 1 nA on each rail.  Sample n_bad_from_end (counted from
    the end, 1 = the last) carries an output deviation v_dev (V, from there to the end) or an
    internal current deviation i_dev (A, that sample alone).  The step's TAIL (0.3 ns, 6 samples)
    is shorter than N_SETTLED samples, so a deviation N_SETTLED from the end does not move the
    settled current it is compared with."""
    import numpy as np
    t = np.linspace(0.0, 4e-9, 81)
    V, cl = 1.2, 20e-15
    box = ((t >= 1e-9) & (t < 1.1e-9)).astype(float)     # integrates to 0.1 ns
    i_int = 1e-9 + 10e-15 / 0.1e-9 * box
    i_vdd = i_int + cl * V / 0.1e-9 * box                # the load's C dV/dt ...
    v = V * np.clip(np.cumsum(box) / box.sum(), 0, 1)    # ... and the output it charges
    i_vss = np.full_like(t, 1e-9)
    if n_bad_from_end is not None:
        k = len(t) - n_bad_from_end
        v = v.copy()
        v[k:] += v_dev
        i_vdd = i_vdd.copy()
        i_vdd[k] += i_dev
    q = lambda i: np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))) / 1e-15  # noqa: E731
    c = {"t": t, "q_vdd": q(i_vdd), "q_vss": q(i_vss), "i_vdd": i_vdd, "i_vss": i_vss, "v(y)": v}
    w = dict(tag="x", ts=0.9e-9, t50=1.05e-9, te=4e-9, outs={"v(y)": [cl if load_in_window else 0.0, 1]})
    return c, w, V


def test_energy_window_settled_and_its_value():
    c, w, V = _window_waves()
    e, ok, end = char.window_energy(c, w, V)
    assert ok
    assert abs(e - 0.5 * V * 10e-15) < 1e-18           # VDD's internal 12 fJ, VSS none: the mean, 6 fJ


def test_energy_window_output_just_inside_and_past_eps_v():
    # (no load in the window: the step in the output would read as a load current)
    for dev, want in ((0.99, True), (1.01, False)):
        for sign in (1, -1):
            c, w, V = _window_waves(v_dev=sign * dev * char.EPS_V * 1.2, n_bad_from_end=char.N_SETTLED + 1,
                                    load_in_window=False)
            assert char.window_energy(c, w, V)[1] is want, (dev, sign)


def test_energy_window_current_just_inside_and_past_eps_i():
    for dev, want in ((0.99, True), (1.01, False)):
        for sign in (1, -1):
            c, w, V = _window_waves(i_dev=sign * dev * char.EPS_I, n_bad_from_end=char.N_SETTLED)
            assert char.window_energy(c, w, V)[1] is want, (dev, sign)


def test_energy_window_count_of_settled_samples():
    # a disturbance N_SETTLED samples from the end leaves N_SETTLED - 1 settled samples: not
    # settled; one sample earlier leaves N_SETTLED: settled
    c, w, V = _window_waves(i_dev=1e-6, n_bad_from_end=char.N_SETTLED)
    assert not char.window_energy(c, w, V)[1]
    c, w, V = _window_waves(i_dev=1e-6, n_bad_from_end=char.N_SETTLED + 1)
    assert char.window_energy(c, w, V)[1]


def test_leakage_settled_gate():
    """reduce_leak: the last LEAK_AVG agrees with the one before within LEAK_SETTLED (2 %)."""
    cc = S.kit_cell("sg13g2_inv_1")
    st = S.State((0,), 0)
    for prev, ok in ((1.019, True), (0.981, True), (1.021, False), (0.979, False)):
        meas = {"ld0": 1e-10, "ldp0": prev * 1e-10, "li0_a": 0.0, "lip0_a": 0.0, "lv0_y": 1.2}
        if ok:
            assert char.reduce_leak(cc, "tt25", [(st, None)], meas)[0]["value"] == pytest.approx(120.0)
        else:
            with pytest.raises(char.CharError, match="not settled"):
                char.reduce_leak(cc, "tt25", [(st, None)], meas)


def test_pulse_width_is_the_50_percent_crossings_and_turns_around():
    """char_seq.pulse: the 50 % crossings are `width` apart, also where the edges overlap (the
    leading edge turns around below the rail; a narrow pulse barely crosses 50 %), and no pulse of
    a negative width."""
    import numpy as np
    slew = 0.5e-9
    for rise in (1, 0):
        for width in (2e-9, 0.6e-9, 0.3e-9):
            pts = char_seq.pulse("tt25", 5e-9, rise, width, slew)
            t = np.array([p[0] for p in pts])
            v = np.array([p[1] for p in pts])
            assert np.all(np.diff(t) > 0)
            x = (v - 0.5) * (1 if rise else -1)
            cross = [t[k] + (t[k + 1] - t[k]) * (-x[k]) / (x[k + 1] - x[k]) for k in range(len(t) - 1)
                     if (x[k] < 0) != (x[k + 1] < 0)]
            assert len(cross) == 2 and abs(cross[0] - 5e-9) < 2e-12 and abs(cross[1] - cross[0] - width) < 2e-12
            peak = v.max() if rise else 1 - v.min()
            assert (peak < 0.999) == (width < 1.0e-9)      # overlapping edges turn below the rail
        narrow = char_seq.pulse("tt25", 5e-9, rise, 0.02e-9, slew)     # barely over 50 %
        assert 0.5 < max(abs(p[1] - (1 - rise)) for p in narrow) < 0.6
        assert char_seq.pulse("tt25", 5e-9, rise, -0.01e-9, slew) is None
