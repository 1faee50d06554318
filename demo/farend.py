"""The transmitter's far-end eye through the lossy channels of demo/channel.yaml (issue 30).

    python -m demo.farend sims [--procs N]     the transmitter runs (demo/bench.py's deck at the corner of
                                               demo/channel.yaml) at every rate: today's coefficients
                                               (demo/demo.yaml), the main tap alone at the same total
                                               current, and each channel's fitted set (demo/channel_coefs.yaml)
    python -m demo.farend fit                  the fitted sets from the main-tap-only runs ->
                                               demo/channel_coefs.yaml (written only when every run is there)
    python -m demo.farend check                one record per channel (check 'farend', gtl/check.py) from
                                               the runs: the eyes judged (demo/channel.py judge, NOT_MET.md)
                                               and the committed fitted sets equal to the ones the runs give
    python -m demo.farend report --out PATH    reports/farend.md and its eye pictures beside it

A run: the six extracted taps into the shared load as the demonstrator builds them, PRBS7 from the
routed row block's streams, `lead_bits` + 128 symbols; the measured period is the 127 symbols from
`lead_bits` on, resampled at samples_per_ui, its transmitter power the mean of vcc i(vcc) + vdd i(vdd)
over it.  Every run writes build/demo/farend/<rate>_<set>.npz (waveform, bits, power) and its log folder.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from demo import bench as DB
from demo import channel as CH

ROOT = Path(__file__).resolve().parent.parent
OUT = DB.BUILD / "farend"
COEFS = ROOT / "demo" / "channel_coefs.yaml"
PERIOD = 127


class FarEndError(RuntimeError):
    pass


def cfg() -> dict:
    return CH.config()


def rate_key(r: float) -> str:
    return f"{float(r):g}"


def total_ma() -> float:
    return sum(float(t["ma"]) for t in DB.taps())


def today() -> list[dict]:
    return [dict(ma=float(t["ma"]), sign=int(t["sign"])) for t in DB.taps()]


def main_only() -> list[dict]:
    m = DB.main_index()
    return [dict(ma=total_ma() if k == m else 0.0, sign=1 if k == m else -1) for k in range(len(DB.taps()))]


def caps_ma() -> list[float]:
    """Each tap's greatest coefficient: its block's design current; the main tap's block the total."""
    m = DB.main_index()
    return [total_ma() if k == m else float(DB.block(t["block"]).itail_ma) for k, t in enumerate(DB.taps())]


def load_coefs(path: Path | None = None) -> dict:
    """{channel: {rate: [six {ma, sign}]}} from demo/channel_coefs.yaml; every channel and rate of
    demo/channel.yaml must be there, each set whole DAC steps summing to the total."""
    path = Path(path) if path else COEFS
    if not path.is_file():
        raise FarEndError(f"{path}: missing (python -m demo.farend fit writes it)")
    try:
        d = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as e:
        raise FarEndError(f"{path}: not YAML: {e}") from None
    sets = d.get("sets") if isinstance(d, dict) else None
    if not isinstance(sets, dict):
        raise FarEndError(f"{path}: no 'sets'")
    lsb = float(cfg()["dac_lsb_ma"])
    out = {}
    for ch in CH.channels():
        for r in CH.rates():
            key = rate_key(r)
            s = (sets.get(ch) or {}).get(key)
            if not isinstance(s, list) or len(s) != len(DB.taps()):
                raise FarEndError(f"{path}: no six-tap set for {ch} at {key} Gb/s")
            tot = sum(float(x["ma"]) for x in s)
            if any(abs(float(x["ma"]) / lsb - round(float(x["ma"]) / lsb)) > 1e-9 for x in s) or abs(tot - total_ma()) > 1e-9:
                raise FarEndError(f"{path}: {ch} {key} Gb/s: not whole {lsb} mA steps summing to {total_ma()} mA: {s}")
            if any(int(x["sign"]) not in (1, -1) for x in s) or int(s[DB.main_index()]["sign"]) != 1:
                raise FarEndError(f"{path}: {ch} {key} Gb/s: signs must be +-1, the main tap's +1: {s}")
            out.setdefault(ch, {})[key] = [dict(ma=float(x["ma"]), sign=int(x["sign"])) for x in s]
    return out


def sets_for(rate: float, coefs: dict | None) -> dict:
    """{set name: taps} run at one rate: today, main, and each channel's fitted set (runs shared when
    two channels' sets are equal)."""
    out = {"today": today(), "main": main_only()}
    for ch, by in (coefs or {}).items():
        s = by[rate_key(rate)]
        out[f"fit_{ch}"] = s
    return out


def npz(rate: float, name: str) -> Path:
    return OUT / f"{rate_key(rate)}_{name}.npz"


def sim(args) -> dict:
    """One transmitter run -> {'ok', 'file' | 'error', 'seconds'}."""
    rate, name, taps_ = args
    c = cfg()
    ui = 1e-9 / float(rate)
    lead = int(c["lead_bits"])
    spu = int(c["samples_per_ui"])
    step = min(2e-12, ui / 40)
    setting = dict(ui=ui, bits=lead + PERIOD + 1, step=step, taps=taps_)
    corner = DB.TB.Corner.named(c["corner"])
    tag = f"farend {rate_key(rate)} {name}"
    keep = OUT / "logs" / DB.slug(tag)
    t_start = time.time()
    try:
        text, info = DB.deck(corner, None, setting)
        r = DB.spice.run(text, files=info.pop("files"), tag=tag, keep=keep)
        a = r["data"]["demo.txt"]
        t = a[:, 0]
        vd = a[:, 1] - a[:, 2]
        t_a = info["t0"] + lead * ui
        tw = t_a + np.arange(PERIOD * spu) * ui / spu
        if t[-1] < tw[-1]:
            raise FarEndError(f"{tag}: the run ends at {t[-1]:.4g} s, before the period's end {tw[-1]:.4g} s")
        v = np.interp(tw, t, vd)
        m = (t >= t_a) & (t <= t_a + PERIOD * ui)
        p_inst = -(info["vcc"] * a[:, -2] + info["vdd"] * a[:, -1])
        power = float(np.trapezoid(p_inst[m], t[m]) / (t[m][-1] - t[m][0]))
        bits = [int(b) for b in info["streams"][DB.main_index()][lead:lead + PERIOD]]
        OUT.mkdir(parents=True, exist_ok=True)
        f = npz(rate, name)
        tmp = f.with_name(f.name + ".tmp.npz")
        np.savez(tmp, v=v, bits=np.array(bits), ui=ui, spu=spu, power=power, taps=json.dumps(taps_),
                 p_static=float(r["meas"].get("p_static", float("nan"))))
        tmp.replace(f)
        try:
            (keep / "demo.txt").unlink()
        except OSError:
            pass
        return dict(ok=True, tag=tag, file=str(f), seconds=round(time.time() - t_start, 1), power=power)
    except Exception as e:
        return dict(ok=False, tag=tag, error=f"{type(e).__name__}: {e}"[:1500], seconds=round(time.time() - t_start, 1))


def load_run(rate: float, name: str, taps_: list | None = None) -> dict:
    f = npz(rate, name)
    if not f.is_file():
        raise FarEndError(f"{f}: missing (python -m demo.farend sims)")
    z = np.load(f)
    if taps_ is not None and json.loads(str(z["taps"])) != taps_:
        raise FarEndError(f"{f}: made with other coefficients than {name}'s now (re-run the sims)")
    return dict(v=z["v"], bits=[int(b) for b in z["bits"]], ui=float(z["ui"]), spu=int(z["spu"]),
                power=float(z["power"]), p_static=float(z["p_static"]))


def jobs(coefs: dict | None) -> list[tuple]:
    out = []
    for r in CH.rates():
        for name, s in sets_for(r, coefs).items():
            out.append((r, name, s))
    return out


def do_sims(procs: int | None, only_main: bool = False) -> int:
    from gtl import jobs as J
    DB.TB.calibration()
    DB.row_block()
    coefs = None if only_main else load_coefs()
    js = [j for j in jobs(coefs) if not only_main or j[1] == "main"]
    bad = 0
    for k, (i, rec) in enumerate(J.imap(sim, js, procs), 1):
        print(f"[farend {k}/{len(js)}] {'ok  ' if rec['ok'] else 'FAIL'} {rec['tag']} ({rec['seconds']:.0f} s)"
              + (f": P {rec['power']*1e3:.3f} mW" if rec["ok"] else f": {rec['error']}"), flush=True)
        bad += not rec["ok"]
    return 1 if bad else 0


# ---------------------------------------------------------------- far end -----------------------------

def far(ch: str, run: dict) -> np.ndarray:
    return CH.through(ch, run["v"], run["ui"] / run["spu"])


def channel_pulse(ch: str, rate: float) -> dict:
    """The channel's pulse response per mA of main-tap current, from the main-tap-only run."""
    run = load_run(rate, "main", main_only())
    v = far(ch, run)
    e = CH.eye(v, run["bits"], run["ui"], run["spu"])
    pr = CH.pulse_response(v, run["bits"], run["spu"], e["shift"], tuple(cfg()["pulse_cursors"]))
    k0 = pr["phase"]
    return dict(p=pr["h"][k0] / total_ma(), k=pr["k"], phase=k0, shift=e["shift"], resid=pr["resid"],
                c0=float(pr["c0"][k0]), eye=e)


def fit_set(ch: str, rate: float) -> dict:
    pc = channel_pulse(ch, rate)
    f = CH.fit(pc["p"], pc["k"], total_ma(), float(cfg()["dac_lsb_ma"]), caps_ma())
    taps_ = [dict(ma=abs(x), sign=1 if x > 0 else -1) for x in f["ma"]]
    return dict(f, taps=taps_, pulse=pc)


def write_coefs() -> int:
    sets, lines = {}, []
    for ch in CH.channels():
        for r in CH.rates():
            f = fit_set(ch, r)
            sets.setdefault(ch, {})[rate_key(r)] = [dict(ma=t["ma"], sign=t["sign"]) for t in f["taps"]]
            lines.append(f"{ch} {rate_key(r)} Gb/s: " + " ".join(f"{x:+.2f}" for x in f["ma"])
                         + f" mA; peak-distortion eye {f['pd_eye']*1e3:.2f} mV (main alone {f['pd_eye_main']*1e3:.2f}); "
                         f"{f['tried']} sets tried")
    head = ("# Written by `python -m demo.farend fit` (issue 30) from the main-tap-only runs: per channel and rate the\n"
            "# six-tap set (TAP0 pre, TAP1 main, TAP2..TAP5 post1..post4; tail mA and sign) of whole DAC steps\n"
            "# (demo/channel.yaml dac_lsb_ma), summing to the total of demo/demo.yaml, that opens the greatest\n"
            "# peak-distortion eye on the channel's pulse response (demo/channel.py fit).  Do not edit.\n")
    for l in lines:
        print(l)
    tmp = COEFS.with_name(COEFS.name + ".tmp")
    tmp.write_text(head + yaml.safe_dump(dict(sets=sets), sort_keys=False, default_flow_style=None))
    tmp.replace(COEFS)
    print(f"wrote {COEFS.relative_to(ROOT)}")
    return 0


def evaluate(ch: str, coefs: dict) -> dict:
    """Every rate of one channel: the far-end eye of today's, the main-only and the fitted set; the fit
    the runs give now; the linear prediction of the fitted set's levels from the main-only pulse."""
    out = {}
    for r in CH.rates():
        key = rate_key(r)
        pc = channel_pulse(ch, r)
        x = dict(pulse=dict(p=pc["p"].tolist(), k=pc["k"].tolist(), phase=pc["phase"], resid=pc["resid"]))
        for name, s in (("today", today()), ("main", main_only()), ("fitted", coefs[ch][key])):
            run = load_run(r, "main" if name == "main" else ("today" if name == "today" else f"fit_{ch}"), s)
            v = far(ch, run)
            e = CH.eye(v, run["bits"], run["ui"], run["spu"], shift=pc["shift"])
            x[name] = dict(height=e["height"], width=e["width"], jitter_pp=e["jitter_pp"], phase=e["phase"],
                           taps=s, power_w=run["power"], p_static_w=run["p_static"],
                           tx_eye=CH.eye(run["v"], run["bits"], run["ui"], run["spu"])["height"])
            if name == "fitted":
                x["power_w"] = run["power"]
                c = np.array([t["ma"] * t["sign"] for t in s])
                g = CH.equalised(pc["p"], pc["k"], c)
                bits = np.roll(np.asarray(run["bits"]), pc["shift"])
                d = 2 * bits - 1
                lin = pc["c0"] + sum(g[j] * np.roll(d, int(kk)) for j, kk in enumerate(pc["k"]))
                y = v.reshape(len(bits), run["spu"])[:, pc["phase"]]
                x["linear"] = dict(rms_mv=float(np.sqrt(np.mean((lin - y) ** 2))) * 1e3,
                                   ref_mv=float(2 * pc["p"][list(pc["k"]).index(0)] * total_ma()) * 1e3,
                                   height_mv=float((lin[bits == 1].min() - lin[bits == 0].max()) * 1e3),
                                   pd_mv=float(CH.pd_eye(g, pc["k"]) * 1e3))
        f = CH.fit(pc["p"], pc["k"], total_ma(), float(cfg()["dac_lsb_ma"]), caps_ma())
        x["fit_now"] = [dict(ma=abs(v), sign=1 if v > 0 else -1) for v in f["ma"]]
        out[key] = x
    return out


def check(procs=None, sims: bool = True) -> int:
    """Every run (unless sims=False: the runs on disk), then one record per channel."""
    from gtl.check import exit_code, record
    from gtl.notmet import NotMetError, listed
    path = Path(os.environ.get("GTL_NOT_MET", ROOT / "NOT_MET.md"))
    bad = 0
    try:
        coefs = load_coefs()
        table = listed(path, "farend")
        if sims and do_sims(procs):
            raise FarEndError("a transmitter run failed (its line above, its log under build/demo/farend/logs)")
    except (FarEndError, NotMetError, OSError) as e:
        for ch in CH.channels():
            record("farend", ch, False, f"did not run: {e}"[:700])
        return exit_code(False)
    allres = {}
    for ch in CH.channels():
        t0 = time.time()
        try:
            res = evaluate(ch, coefs)
        except Exception as e:
            record("farend", ch, False, f"did not run: {type(e).__name__}: {e}"[:700], None, time.time() - t0)
            bad += 1
            continue
        allres[ch] = res
        ok, said, lines = CH.judge(dict(channel=ch, rates=res), table, path)
        bad_more = consistency(res, coefs[ch])
        if bad_more:
            ok = False
            said = (said + "; " if said else "") + "; ".join(bad_more)
        eyes = "; ".join(f"{k} Gb/s fitted {x['fitted']['height']*1e3:.1f} / today {x['today']['height']*1e3:.1f} / "
                         f"main {x['main']['height']*1e3:.1f} mV" for k, x in res.items())
        record("farend", ch, ok, eyes + (f"; {said}" if said else ""), None, time.time() - t0, results=res)
        bad += not ok
    return exit_code(not bad)


# the independent check of the fitted set's far-end eye: its sampled levels against the levels the
# main-only run's pulse response predicts for the fitted FIR (linear superposition, demo/channel.py
# equalised), rms within LIN_TOL of the main-only far-end main cursor (2 p_0 I_total, differential):
# a factor of 2 or a sign in the levels is 50 % or more; the transmitter itself is not linear (the
# main-only run's own residual on its pulse fit is up to 6 % of that cursor at 12.5 Gb/s, tt27)
LIN_TOL = 0.10


# the independent check of each run's power (the mean of vcc i(vcc) + vdd i(vdd) over the period): against
# the same deck's DC operating point; the tap drivers' switching adds up to 17 % at 12.5 Gb/s (issue 30's
# runs), a factor of 2 or a sign is 50 % or more
POWER_TOL = 0.25


def consistency(res: dict, committed: dict) -> list[str]:
    """The checks of one channel's results beside the eye gate: the committed fitted sets equal the fit
    the runs give; the fitted levels within LIN_TOL of the main-only pulse's prediction; each run's
    power within POWER_TOL of its DC point.  Returns the failures (empty: all pass)."""
    bad = []
    stale = [k for k, x in res.items() if x["fit_now"] != committed.get(k)]
    if stale:
        bad.append("demo/channel_coefs.yaml differs from the fit these runs give at "
                   + ", ".join(f"{k} Gb/s ({_fmt(res[k]['fit_now'])})" for k in stale) + ": python -m demo.farend fit")
    for k, x in res.items():
        li = x["linear"]
        if not li["rms_mv"] <= LIN_TOL * li["ref_mv"]:
            bad.append(f"{k} Gb/s: fitted levels {li['rms_mv']:.2f} mV rms from the linear prediction "
                       f"(limit {LIN_TOL:.0%} of {li['ref_mv']:.1f} mV)")
        for n in ("today", "main", "fitted"):
            r = x[n]["power_w"] / x[n]["p_static_w"] - 1
            if not abs(r) <= POWER_TOL:
                bad.append(f"{k} Gb/s {n}: power {x[n]['power_w']*1e3:.3f} mW vs {x[n]['p_static_w']*1e3:.3f} mW "
                           f"at the DC point ({r:+.1%}, limit +-{POWER_TOL:.0%})")
    return bad


def least_margin(results: dict) -> tuple[float, str, str]:
    """(least fitted - main-only eye height in V, its channel, its rate) over {channel: {rate: ...}}."""
    best = None
    for ch, by in results.items():
        for key, x in by.items():
            m = x["fitted"]["height"] - x["main"]["height"]
            if best is None or m < best[0]:
                best = (m, ch, key)
    if best is None:
        raise FarEndError("least_margin: no results")
    return best


def _fmt(s: list) -> str:
    return " ".join(f"{t['sign']*t['ma']:+.2f}" if t["ma"] else "0" for t in s)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m demo.farend")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("sims")
    s.add_argument("--procs", type=int)
    s.add_argument("--main-only", action="store_true")
    sub.add_parser("fit")
    c = sub.add_parser("check")
    c.add_argument("--procs", type=int)
    c.add_argument("--no-sims", action="store_true", help="judge the runs on disk")
    r = sub.add_parser("report")
    r.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    if a.cmd == "sims":
        return do_sims(a.procs, a.main_only)
    if a.cmd == "fit":
        return write_coefs()
    if a.cmd == "check":
        return check(a.procs, not a.no_sims)
    from demo import farend_report
    return farend_report.write(a.out)


if __name__ == "__main__":
    sys.exit(main())
