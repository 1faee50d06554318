"""The lossy channel, the far-end eye and the coefficients fitted from the channel (issue 30).

Everything from demo/channel.yaml.  The line is scikit-rf's: a DistributedCircuit medium whose R, L, G
and C follow the frequency (the Djordjevic-Sarkar permittivity of scikit-rf's DefinedAEpTandZ0 for
the dielectric, the skin effect with its internal inductance for the conductor), its two-port `line`
referred to z0_ohm at both ends.  The transfer a periodic waveform sees is S21 at the harmonics of the
period (a matched source and load of z0_ohm: the incident wave at the transmitter's pads is the
voltage the demo bench computes into its ideal far-end R_L).

    python -m demo.channel           prints each channel's loss at the Nyquist frequency of each rate

Eye (`eye()`), on one period of a periodic differential waveform, sampled `spu` points a symbol, and
the bits it carries:
  * height: at each sampling phase, the least level of a 1 less the greatest level of a 0 (inner eye,
    differential); the eye height is the greatest of these over the phases, at that phase;
  * jitter: every crossing of 0 V (linear between samples), folded onto one symbol about the crossings'
    circular mean; peak-to-peak = greatest less least folded time;
  * width: one symbol less the peak-to-peak jitter (the horizontal opening at 0 V); 0 when the eye
    height is not above 0 (a closed eye).
The bit alignment (the line's delay in whole symbols) is the shift that best correlates the samples
with the bits.
"""
from __future__ import annotations

import functools
import itertools
import math
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "demo" / "channel.yaml"
INCH = 0.0254
MU0 = 4e-7 * math.pi
C0 = 299_792_458.0


class ChannelError(RuntimeError):
    pass


@functools.lru_cache(None)
def config(path: str | None = None) -> dict:
    p = Path(path) if path else SPEC
    d = yaml.safe_load(p.read_text())
    for key in ("line", "channels", "rates_gbps", "targets", "dac_lsb_ma", "samples_per_ui", "corner"):
        if key not in d:
            raise ChannelError(f"{p}: no '{key}'")
    for n, c in d["channels"].items():
        if not float(c.get("length_in", 0)) > 0:
            raise ChannelError(f"{p}: channel {n}: length_in must be > 0")
    return d


def rates() -> list[float]:
    return [float(r) for r in config()["rates_gbps"]]


def channels() -> list[str]:
    return list(config()["channels"])


def length_m(name: str) -> float:
    return float(config()["channels"][name]["length_in"]) * INCH


# ---------------------------------------------------------------- the line --------------------------

def permittivity(f: np.ndarray, ln: dict) -> np.ndarray:
    """Complex relative permittivity eps' - j eps'' (scikit-rf's Djordjevic-Sarkar model)."""
    import skrf
    from skrf.media import DefinedAEpTandZ0
    fr = skrf.Frequency.from_f(np.asarray(f, float), unit="Hz")
    m = DefinedAEpTandZ0(fr, ep_r=float(ln["dk"]), tanD=float(ln["df"]), f_low=float(ln["f_low"]),
                         f_high=float(ln["f_high"]), f_ep=float(ln["f_spec"]), model="djordjevicsvensson")
    return np.asarray(m.ep_r_f)


def rlgc(f: np.ndarray, ln: dict, *, dielectric=True, conductor=True, dc=True) -> dict:
    """Per-metre R, L, G, C of the line at frequencies f (> 0).  The switches build the partial lines
    the tests compare with closed forms (skin effect alone: dielectric=False, dc=False)."""
    f = np.asarray(f, float)
    w = 2 * math.pi * f
    z0, dk = float(ln["z0_ohm"]), float(ln["dk"])
    z_air = z0 * math.sqrt(dk)                     # the same cross-section in air
    l_ext = z_air / C0
    c_air = 1 / (z_air * C0)
    if dielectric:
        eps = permittivity(f, ln)
        C = c_air * eps.real
        G = -w * c_air * eps.imag
    else:
        C = np.full_like(f, c_air * dk)
        G = np.zeros_like(f)
    R = np.zeros_like(f)
    L = np.full_like(f, l_ext)
    if conductor:
        rs = np.sqrt(math.pi * f * MU0 * float(ln["rho_ohm_m"])) * float(ln["k_c"]) / float(ln["width_m"])
        R = R + rs
        L = L + rs / w                              # internal inductance: (1 + j) R_s, causal
        if dc:
            R = R + float(ln["rho_ohm_m"]) / (float(ln["width_m"]) * float(ln["thickness_m"]))
    return dict(R=R, L=L, G=G, C=C)


def s21(f: np.ndarray, length: float, ln: dict | None = None, **kw) -> np.ndarray:
    """S21 of `length` metres of the line, both ports referred to z0_ohm (scikit-rf DistributedCircuit
    line).  f may hold 0: the DC point is evaluated at f_low."""
    ln = ln or config()["line"]
    f = np.asarray(f, float)
    fe = np.where(f > 0, f, float(ln["f_low"]))
    return line_s21(fe, length, rlgc(fe, ln, **kw), float(ln["z0_ohm"]))


def line_s21(f: np.ndarray, length: float, p: dict, z0: float) -> np.ndarray:
    """S21 of `length` metres of a line with per-metre p = {R, L, G, C} at frequencies f (> 0), both
    ports referred to z0 (scikit-rf DistributedCircuit)."""
    import skrf
    from skrf.media import DistributedCircuit
    fr = skrf.Frequency.from_f(np.asarray(f, float), unit="Hz")
    med = DistributedCircuit(fr, z0_port=z0, C=p["C"], L=p["L"], R=p["R"], G=p["G"])
    return np.asarray(med.line(length, unit="m").s[:, 1, 0])


def loss_db(name: str, f: float) -> float:
    return float(-20 * np.log10(abs(s21(np.array([f]), length_m(name))[0])))


def loss_parts_db(name: str, f: float) -> dict:
    """Conductor and dielectric loss at f, each alone (the line without the other term)."""
    L = length_m(name)
    ln = config()["line"]
    c = -20 * np.log10(abs(s21(np.array([f]), L, ln, dielectric=False)[0]))
    d = -20 * np.log10(abs(s21(np.array([f]), L, ln, conductor=False)[0]))
    return dict(total=loss_db(name, f), conductor=float(c), dielectric=float(d))


def delay_s(name: str) -> float:
    """Propagation delay at f_spec (length x sqrt(Dk) / c)."""
    return length_m(name) * math.sqrt(float(config()["line"]["dk"])) / C0


def front_s(name_or_length) -> float:
    """The earliest any signal may arrive: length x sqrt(eps_r at infinite frequency) / c (the
    Djordjevic-Sarkar eps_inf, read at 1e14 Hz); a causal line has no response before it."""
    ln = config()["line"]
    L = length_m(name_or_length) if isinstance(name_or_length, str) else float(name_or_length)
    return L * math.sqrt(float(permittivity(np.array([1e14]), ln).real[0])) / C0


def precursor(h: np.ndarray, dt: float, front: float, wrapped: int = 5000) -> float:
    """The greatest |h| before `front` (and in the `wrapped` last samples: negative times of a periodic
    response), relative to the peak of |h|."""
    k = max(1, int(front / dt) - 5)
    return float(max(np.abs(h[:k]).max(), np.abs(h[-wrapped:]).max()) / np.abs(h).max())


# ---------------------------------------------------------------- periodic propagation --------------

def propagate(v: np.ndarray, dt: float, h) -> np.ndarray:
    """One period of a periodic waveform (uniform step dt) through a transfer h(f) -> the far-end
    period (the Fourier series of the period times h at its harmonics)."""
    v = np.asarray(v, float)
    n = len(v)
    f = np.fft.rfftfreq(n, dt)
    return np.fft.irfft(np.fft.rfft(v) * h(f), n)


def through(name: str, v: np.ndarray, dt: float) -> np.ndarray:
    return propagate(v, dt, lambda f: s21(f, length_m(name)))


def impulse(name_or_length, dt: float, n: int, **kw) -> np.ndarray:
    """The line's impulse response (periodic with n dt, as a waveform through it sees it), scaled to
    a unit-area input: samples of h(t) dt."""
    L = length_m(name_or_length) if isinstance(name_or_length, str) else float(name_or_length)
    f = np.fft.rfftfreq(n, dt)
    return np.fft.irfft(s21(f, L, **kw), n)


def skin_step_closed_form(t: np.ndarray, length: float, ln: dict) -> np.ndarray:
    """Step response of a line with the skin-effect term alone (low-loss): H = exp(-s tau -
    kappa sqrt(s)), kappa = R_s1 k_c length / (2 z0 w sqrt(pi)) with R_s1 = sqrt(pi mu0 rho):
    v(t) = erfc(kappa / (2 sqrt(t - tau))) after tau (Wigington and Nahman's form)."""
    from scipy.special import erfc
    a = math.sqrt(math.pi * MU0 * float(ln["rho_ohm_m"])) * float(ln["k_c"]) / float(ln["width_m"])
    alpha1 = a * length / (2 * float(ln["z0_ohm"]))            # Np per sqrt(Hz)
    kappa = alpha1 / math.sqrt(math.pi)
    tau = length * math.sqrt(float(ln["dk"])) / C0
    t = np.asarray(t, float)
    out = np.zeros_like(t)
    m = t > tau
    out[m] = erfc(kappa / (2 * np.sqrt(t[m] - tau)))
    return out


# ---------------------------------------------------------------- eye --------------------------------

def align(v: np.ndarray, bits: list[int], spu: int) -> int:
    """The shift s (whole symbols) such that symbol j of v carries bits[j - s]: the best correlation of
    the per-symbol samples with the bits, over every phase."""
    nb = len(bits)
    x = np.asarray(v, float).reshape(nb, spu)
    d = 2 * np.asarray(bits, float) - 1
    best, arg = -np.inf, 0
    for s in range(nb):
        c = float(np.max(np.roll(d, s) @ x))
        if c > best:
            best, arg = c, s
    return arg


def eye(v: np.ndarray, bits: list[int], ui: float, spu: int, shift: int | None = None) -> dict:
    """Eye of one period v (len(bits) * spu samples, symbol j from sample j*spu) carrying `bits`:
    height (V, at the best phase), jitter_pp (s), width (s), phase (fraction of a symbol), shift."""
    v = np.asarray(v, float)
    nb = len(bits)
    if len(v) != nb * spu:
        raise ChannelError(f"eye: {len(v)} samples for {nb} symbols of {spu}")
    b = np.asarray(bits, int)
    if b.min() == b.max():
        raise ChannelError("eye: the bits hold one value only")
    s = align(v, bits, spu) if shift is None else int(shift)
    x = v.reshape(nb, spu)
    bb = np.roll(b, s)
    ones, zeros = x[bb == 1], x[bb == 0]
    op = ones.min(axis=0) - zeros.max(axis=0)           # inner opening at each phase
    k = int(np.argmax(op))
    # zero crossings of the periodic waveform
    dt = ui / spu
    nxt = np.roll(v, -1)
    idx = np.nonzero((v < 0) & (nxt >= 0) | (v >= 0) & (nxt < 0))[0]
    if len(idx) == 0:
        raise ChannelError("eye: no crossing of 0 V in the period")
    frac = v[idx] / (v[idx] - nxt[idx])
    tc = (idx + frac) * dt
    ph = 2 * math.pi * tc / ui
    mean = math.atan2(float(np.mean(np.sin(ph))), float(np.mean(np.cos(ph)))) * ui / (2 * math.pi)
    fold = (tc - mean + ui / 2) % ui - ui / 2
    jpp = float(fold.max() - fold.min())
    return dict(height=float(op[k]), phase=k / spu, jitter_pp=jpp, width=max(0.0, ui - jpp) if op[k] > 0 else 0.0,
                shift=s, crossings=len(idx), opening=op)


# ---------------------------------------------------------------- pulse response and fit ------------

def pulse_response(v: np.ndarray, bits: list[int], spu: int, shift: int, cursors=(-2, 10)) -> dict:
    """Cursors h_k (k = lo..hi, k = 0 the main cursor) of the symbol response at every phase, by least
    squares of the samples on c0 + sum_k h_k d[j - k], d = 2 bit - 1 (a periodic PRBS: every cursor
    is resolved).  Returns {'h': array (phases, cursors), 'k': cursor numbers, 'c0': offsets,
    'phase': the phase of the greatest main cursor, 'resid': rms residual there}."""
    lo, hi = cursors
    ks = np.arange(lo, hi + 1)
    nb = len(bits)
    d = 2 * np.roll(np.asarray(bits, float), shift) - 1
    X = np.column_stack([np.ones(nb)] + [np.roll(d, k) for k in ks])
    y = np.asarray(v, float).reshape(nb, spu)
    c, *_ = np.linalg.lstsq(X, y, rcond=None)
    h = c[1:].T
    k0 = int(np.argmax(h[:, list(ks).index(0)]))
    resid = float(np.sqrt(np.mean((X @ c[:, k0] - y[:, k0]) ** 2)))
    return dict(h=h, k=ks, c0=c[0], phase=k0, resid=resid)


def pd_eye(g: np.ndarray, k: np.ndarray) -> np.ndarray:
    """Peak-distortion eye height (differential, inner) of cursors g (..., cursors): 2 (g_0 - sum
    of |g_k|, k != 0)."""
    i0 = list(k).index(0)
    return 2 * (g[..., i0] - (np.abs(g).sum(axis=-1) - np.abs(g[..., i0])))


def fir_matrix(p: np.ndarray, k: np.ndarray, ntaps: int = 6) -> np.ndarray:
    """M (taps x cursors) with M[i, j] = p_{k_j + 1 - i}: the cursors tap i adds per mA."""
    kk = list(k)
    M = np.zeros((ntaps, len(kk)))
    for j, m in enumerate(kk):
        for i in range(ntaps):
            if m + 1 - i in kk:
                M[i, j] = p[kk.index(m + 1 - i)]
    return M


def equalised(p: np.ndarray, k: np.ndarray, c: np.ndarray) -> np.ndarray:
    """Cursors of the channel pulse p (per mA of main-tap current, cursors k) after the six-tap FIR c
    (mA, signed; tap i = 0 the pre-cursor TAP0 holding the next bit, 1 the main, 2..5 the posts):
    g_m = sum_i c_i p_{m + 1 - i}.  Broadcasts over leading axes of c."""
    c = np.asarray(c, float)
    return c @ fir_matrix(p, k, c.shape[-1])


def candidate_sets(total_units: int, caps: list[int], main: int = 1):
    """Every six-tap set of whole DAC steps with sum |c| = total_units, |c_i| <= caps[i], the main tap
    positive and each other tap either sign (numpy array, rows of signed steps)."""
    others = [i for i in range(len(caps)) if i != main]
    rows = []
    for m in range(1, min(caps[main], total_units) + 1):
        rest = total_units - m
        for parts in _compositions(rest, len(others), [caps[i] for i in others]):
            nz = [j for j, p in enumerate(parts) if p]
            for signs in itertools.product((1, -1), repeat=len(nz)):
                r = [0] * len(caps)
                r[main] = m
                for j, p in enumerate(parts):
                    r[others[j]] = p
                for s, j in zip(signs, nz):
                    r[others[j]] *= s
                rows.append(r)
    return np.array(rows, dtype=int)


def _compositions(n: int, k: int, caps: list[int]):
    if k == 1:
        if n <= caps[0]:
            yield (n,)
        return
    for a in range(0, min(n, caps[0]) + 1):
        for rest in _compositions(n - a, k - 1, caps[1:]):
            yield (a,) + rest


def fit(p: np.ndarray, k: np.ndarray, total_ma: float, lsb_ma: float, caps_ma: list[float]) -> dict:
    """The six-tap set of whole DAC steps, sum |c| = total_ma, that opens the greatest peak-distortion
    eye on the channel pulse p (per mA): every such set is tried."""
    units = round(total_ma / lsb_ma)
    if abs(units * lsb_ma - total_ma) > 1e-9:
        raise ChannelError(f"fit: total {total_ma} mA is not a whole number of {lsb_ma} mA steps")
    caps = [int(math.floor(c / lsb_ma + 1e-9)) for c in caps_ma]
    sets = candidate_sets(units, caps)
    best, arg = -np.inf, None
    M = fir_matrix(p, k, len(caps))
    for a in range(0, len(sets), 200_000):
        c = sets[a:a + 200_000] * lsb_ma
        e = pd_eye(c @ M, k)
        i = int(np.argmax(e))
        if e[i] > best:
            best, arg = float(e[i]), c[i]
    main_only = np.zeros(len(caps))
    main_only[1] = total_ma
    return dict(ma=[float(x) for x in arg], pd_eye=best, tried=len(sets),
                pd_eye_main=float(pd_eye(equalised(p, k, main_only), k)))


# ---------------------------------------------------------------- the gate ---------------------------

def judge(results: dict, table: dict, path) -> tuple[bool, str, list]:
    """One channel's verdict (gtl.notmet.verdict, check 'farend'): results = {'channel': name,
    'rates': {rate: {'fitted': eye, 'main': eye, 'today': eye, 'power_w': P}}} with eye heights,
    jitter in volts and seconds.  Figures: at every rate `fit_vs_main@<rate>` = fitted eye - main-only
    eye (mV, >= 0 passes); on the target channel at the target rate `eye@<rate>` (fitted eye, mV,
    >= eye_mv), `jitter@<rate>` (ps, <= jitter_ps), `power_taps@<rate>` (mW, < power_mw: the taps,
    their tails and bias and the tap drivers as simulated; the feed, the row part, does not run at these
    rates and is not in it -- NOT_MET.md says so)."""
    from gtl.notmet import Figure, verdict
    t = config()["targets"]
    name = results["channel"]
    figs, fatal = [], []
    want = rates()
    got = results.get("rates") or {}
    for r in want:
        key = _rate_key(r)
        x = got.get(key)
        if not x or any(s not in x or x[s] is None for s in ("fitted", "main")):
            fatal.append(f"rate {key} Gb/s: no far-end eye measured")
            continue
        fe, me = x["fitted"]["height"], x["main"]["height"]
        if not all(math.isfinite(v) for v in (fe, me)):
            fatal.append(f"rate {key} Gb/s: eye height not a number")
            continue
        d = (fe - me) * 1e3
        figs.append(Figure(f"fit_vs_main@{key}", round(d, 3), d >= 0,
                           f"fitted {fe*1e3:.2f} mV vs main tap alone {me*1e3:.2f} mV ({d:+.2f} mV)"))
        if name == t["channel"] and abs(r - float(t["rate_gbps"])) < 1e-9:
            h = fe * 1e3
            j = x["fitted"]["jitter_pp"] * 1e12
            figs.append(Figure(f"eye@{key}", round(h, 3), h >= float(t["eye_mv"]),
                               f"far-end eye {h:.2f} mV (target >= {float(t['eye_mv']):g} mV)"))
            figs.append(Figure(f"jitter@{key}", round(j, 3), j <= float(t["jitter_ps"]),
                               f"jitter {j:.2f} ps p-p (target <= {float(t['jitter_ps']):g} ps)"))
            pw = x.get("power_w")
            if pw is None or not math.isfinite(pw):
                fatal.append(f"rate {key} Gb/s: transmitter power not measured")
            else:
                figs.append(Figure(f"power_taps@{key}", round(pw * 1e3, 3), pw * 1e3 < float(t["power_mw"]),
                                   f"taps, bias and tap drivers {pw*1e3:.3f} mW (target < {float(t['power_mw']):g} mW "
                                   "with the feed)"))
    extra = sorted(set(got) - {_rate_key(r) for r in want})
    if extra:
        fatal.append(f"rates not in demo/channel.yaml: {', '.join(extra)}")
    return verdict(name, figs, fatal, table, path)


def _rate_key(r: float) -> str:
    return f"{float(r):g}"


def main(argv=None) -> int:
    for n in channels():
        for r in rates():
            fn = r * 1e9 / 2
            p = loss_parts_db(n, fn)
            print(f"{n}: {config()['channels'][n]['length_in']} in, loss at {fn/1e9:g} GHz (Nyquist of {r:g} Gb/s) "
                  f"{p['total']:.2f} dB (conductor {p['conductor']:.2f}, dielectric {p['dielectric']:.2f}); "
                  f"delay {delay_s(n)*1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
