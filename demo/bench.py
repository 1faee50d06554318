"""Release 0.3 analogue proof: the six-tap BCML pre-emphasis macro on ngspice.

Circuit (one deck per corner; everything from demo/demo.yaml, rails from taps/supply.yaml):
  * six extracted BCML tap blocks (build/blocks/<block>/<block>.pex.spice, Magic RC, as `make
    test-blocks` leaves them and gtl/blockbench.py runs them), collectors on one OUTP/OUTN pair;
  * per tap the schematic tail source with bias mirror (taps/circuits/tail_reg.sp, scaled to the tap's
    coefficient by its bias current, taps/bench.py tail_instance) behind a 0 V sense source;
  * the shared on-chip load = the extracted gtl_term_rppd_5m block, an ideal far-end R_L per side to
    vcc (matched, doubly terminated, as taps/fir.py), 50 fF per output node;
  * the tap inputs as the routed row block delivers them: TAPk = the PRBS7 serial stream delayed by
    k + tap0_latency symbols (pnr/block.py expected(lead=tap0_latency), demo/demo.yaml: 1, the streams
    of release 0.3; same seed, reset state 0 before the pipeline fills), each
    through the block's own tap driver gtl_inv_{tap_drives[k]} (the tapinv model of taps/bench.py with
    the gtl_inv sizes) from ideal flop outputs Q_N (the driver's input) and, for the complementary tap
    input, a second driver of the same drive from Q.  A coefficient of sign -1 swaps DP/DN.

The six-tap swing (the generalisation of “A 33 mW 12.5 Gbps BiCMOS transmitter for high speed backplane applications” eqs. (1)/(2), taps/fir.py's reading): each output
node sees R_L/2 (on-chip || far end), so tap k adds (R_L/2) * s_k * I_k * d_k to v(outp) - v(outn),
with s_k = +-1 its sign and d_k = +1/-1 the bit it holds.  The single-ended amplitude V = vd/2 for
the six-bit window w = (TAP0..TAP5) = (b[n+1], b[n], b[n-1], ..., b[n-4]) is
        V(w) = (R_L/4) * sum_k s_k * I_k * d_k(w).
  "010"  = the window in which every tap adds (b[n] = 1, the pre bit and all four post bits 0, since
           all cursors but main are negative): V = R_L * I_tail / 4,  I_tail = sum of all six.
           (With a three-bit 010 alone the four further taps are not fixed; the window above is the
           one eq. (1) describes.)
  "111"  = all six bits 1: V = R_L * (I_main - I_pre - sum I_post,j) / 4
                            = R_L * (I_tail/4 - I_pre/2 - I_post/2),  I_post = sum of the 4 post taps.
Measured as V(w) = (vd(w) - vd(~w)) / 4 (w and its complement, mean over their occurrences in one
PRBS7 period, sample at `sample` UI), formula from the simulated tail currents and R_L,eff = 2 (R_on || R_far) with R_on read at the corner by
an independent kit rppd of the load block's size (a damaged load cannot fool it).
Tap currents: each tail's sense source read at the same sampling instants as the output (mean over
the measured symbols): the level of a settled symbol is R_L times the current steered at that moment.
The mean over the whole transient is lower for the main tap (about -3 % at 27 C): at every crossover
the common emitter dips, the large tail device drops into deeper triode and its current sags for a
few ps; that sag is not in any sampled level.  taps/fir.py used the transient mean (three small taps,
where the sag is small); the report shows both readings.
Static power: vcc*I(vcc) + vdd*I(vdd) at the DC point vs sum(I_tap,DC) * vcc (“A Low Switching Time BiCMOS CML Transmitter” eq. (1)).
V_CE: per tap max over the whole transient of v(OUTP) - v(E) and v(OUTN) - v(E) at the block pins; in
the extracted netlists the npn13G2 collectors sit on OUTP/OUTN and the emitters on E directly.
"""
from __future__ import annotations

import functools
import json
import math
import os
import re
from pathlib import Path

import numpy as np
import yaml

from gtl import corners as K
from gtl import spice
from taps import bench as TB
from gtl.num import worst_max

ROOT = Path(__file__).resolve().parent.parent
DEMO = ROOT / "demo"
BUILD = Path(os.environ.get("GTL_BUILD", ROOT / "build")) / "demo"
CASES = ROOT / "tests" / "cases"
CORNERS = {n: TB.Corner.named(n) for n in K.corner_set("ci")}     # corners.yaml set ci: tt27, ss125

TAP_PINS = ("OUTP", "OUTN", "DP", "DN", "E", "VDD", "VSS")
LOAD_PINS = ("OUTP", "OUTN", "VCC", "VDD", "VSS")


class DemoError(RuntimeError):
    pass


# ---------------------------------------------------------------- configuration --------------------

@functools.lru_cache(None)
def config() -> dict:
    d = yaml.safe_load((DEMO / "demo.yaml").read_text())
    taps = d.get("taps") or []
    if len(taps) != 6:
        raise DemoError(f"demo.yaml: six taps expected, found {len(taps)}")
    for k, t in enumerate(taps):
        if t.get("port") != f"TAP{k}":
            raise DemoError(f"demo.yaml: tap {k} must be port TAP{k} (the row block's order), not {t.get('port')}")
        if int(t["sign"]) not in (1, -1) or not float(t["ma"]) > 0:
            raise DemoError(f"demo.yaml: tap {t['port']}: sign must be +-1 and ma > 0")
    if [int(t["sign"]) for t in taps].count(1) != 1:
        raise DemoError("demo.yaml: exactly one tap (the main cursor) has sign +1")
    return d


def ci_corners() -> list[str]:
    """The demonstrator's CI corners: corners.yaml's set ci (tt27, ss125)."""
    return K.corner_set("ci")


def taps() -> list[dict]:
    return config()["taps"]


def blocks_used() -> list[str]:
    return sorted({t["block"] for t in taps()} | {config()["load"]["block"]})


def block(name: str):
    from gtl.blocks import get
    return get(name)


def main_index() -> int:
    return [int(t["sign"]) for t in taps()].index(1)


@functools.lru_cache(None)
def row_block():
    from pnr.block import load
    b = load()
    if b.taps != len(taps()):
        raise DemoError(f"pnr/block.yaml has {b.taps} taps, demo.yaml {len(taps())}")
    return b


def streams(n: int) -> list[list[int]]:
    """The bit each TAPk carries in symbol periods 0..n-1 (pnr/block.py expected(); None = pipeline
    not filled = the flops' reset state 0, and TAPk = Q)."""
    from pnr.block import expected
    e = expected(row_block(), n, lead=int(config()["bench"]["tap0_latency"]))
    return [[0 if v is None else int(v) for v in e[f"TAP{k}"]] for k in range(len(taps()))]


def n_bits() -> int:
    return int(config()["bench"]["bits"])


def pex_files() -> dict[str, str]:
    out = {}
    for name in blocks_used():
        p = block(name).pex_netlist
        if not p.is_file():
            raise DemoError(f"extracted netlist of {name} missing ({p}); it is made by `make test-blocks` "
                            f"(python -m gtl.blocks pex {name})")
        out[f"{name}.pex.spice"] = p.read_text()
    return out


# ---------------------------------------------------------------- fault cases ----------------------

def load_case(path: Path) -> dict:
    c = yaml.safe_load(Path(path).read_text())
    if not isinstance(c, dict) or c.get("check") != "demo_swing" or "instance" not in c or "pin" not in c:
        raise DemoError(f"{path}: a demo case needs check: demo_swing, instance, pin")
    return c


def fault_cases() -> list[Path]:
    return sorted(CASES.glob("demo_*.yaml"))


# ---------------------------------------------------------------- deck ------------------------------

def _inst(name: str, pins: tuple, nets: dict, model: str, fault: dict | None) -> str:
    conn = []
    for p in pins:
        n = nets[p]
        if fault and fault["instance"] == name and fault["pin"].upper() == p:
            n = f"fault_open_{p.lower()}"          # the pin left dangling
        conn.append(n)
    return f"X{name} {' '.join(conn)} {model}\n"


def deck(corner, fault: dict | None = None, setting: dict | None = None) -> tuple[str, dict]:
    """The demonstrator's deck at `corner`.  `setting` (demo/farend.py) replaces the bench's symbol
    period, symbol count and maximum step (ui, bits, step: seconds / count) and the taps' currents and
    signs (taps: six {ma, sign}, in TAP0..TAP5 order; a tap of 0 mA is left out with its driver)."""
    cfg = config()
    bc = dict(cfg["bench"])
    tap_list = taps()
    if setting:
        bc.update({k: setting[k] for k in ("ui", "bits", "step") if k in setting})
        if "taps" in setting:
            if len(setting["taps"]) != len(tap_list):
                raise DemoError(f"setting: {len(setting['taps'])} taps, demo.yaml has {len(tap_list)}")
            tap_list = [dict(t, ma=float(x["ma"]), sign=int(x["sign"])) for t, x in zip(tap_list, setting["taps"])]
            if any(not t["ma"] >= 0 or t["sign"] not in (1, -1) for t in tap_list):
                raise DemoError(f"setting: each tap needs ma >= 0 and sign +-1: {setting['taps']}")
    tap_list = [t for t in tap_list if float(t["ma"]) > 0]
    ui, t0 = TB.si(bc["ui"]), TB.si(bc["t0"])
    step = TB.si(bc["fault_step"] if fault else bc["step"])
    tr = TB.si(TB.design()["source_edge"])
    vcc, vdd = TB.rails(corner)
    nb = int(bc["bits"])
    st = streams(nb)
    rb = row_block()
    if fault:
        names = {f"tap{t['port']}" for t in taps()} | {"load"}
        if fault["instance"] not in names or fault["pin"].upper() not in (LOAD_PINS if fault["instance"] == "load" else TAP_PINS):
            raise DemoError(f"fault {fault}: instance must be one of {sorted(names)} with one of its pins")
    net = TB.header(corner)
    net += "".join(f".include {f}\n" for f in pex_files())
    for t in tap_list:
        k = int(t["port"][3:])
        p = t["port"].lower()
        drive = rb.tap_drives[k]
        inv = TB.inv_params(f"gtl_inv_{drive}")
        # ideal flop outputs Q (= the bit) and Q_N, each through a tap driver of the row block's drive
        net += (f"Vq_{p} q_{p} 0 {TB.pwl(st[k], ui, t0, tr, vdd)}\n"
                f"Vqn_{p} qn_{p} 0 {TB.pwl(st[k], ui, t0, tr, vdd, invert=True)}\n"
                f"Xdrv_{p} qn_{p} {p} vdd 0 tapinv {inv}\n"          # the block's TAPk = inv(Q_N)
                f"Xdrvb_{p} q_{p} {p}_b vdd 0 tapinv {inv}\n")        # the block's TAPk_N = inv(Q)
        dp, dn = (p, f"{p}_b") if int(t["sign"]) > 0 else (f"{p}_b", p)
        b = block(t["block"])
        net += _inst(f"tap{t['port']}", TAP_PINS,
                     dict(OUTP="outp", OUTN="outn", DP=dp, DN=dn, E=f"e_{p}", VDD="vdd", VSS="0"), b.name, fault)
        net += f"Vsense_{p} e_{p} et_{p} 0\n"
        net += TB.tail_instance(int(b.itail_ma), f"tail_{p}", f"et_{p}", f"ib_{p}", scale=float(t["ma"]) / int(b.itail_ma),
                                fingers=cfg["bench"].get("tail_scaling", "bias") == "fingers")
    ld = cfg["load"]
    lb = block(ld["block"])
    rfar = float(ld["far_end_ohm"])
    net += _inst("load", LOAD_PINS, dict(OUTP="outp", OUTN="outn", VCC="vcc", VDD="vdd", VSS="0"), lb.name, fault)
    net += f"Rfarp outp vcc {TB.fmt(rfar)}\nRfarn outn vcc {TB.fmt(rfar)}\n"
    cpad = TB.si(ld["c_pad"])
    net += f"Cpadp outp 0 {TB.fmt(cpad)}\nCpadn outn 0 {TB.fmt(cpad)}\n"
    # the bench's own ohmmeter: one kit rppd of the load block's size at this corner
    w, l = TB.si(lb.params["w"]), TB.si(lb.params["l"])
    net += f"Vrlprobe rlprobe 0 0.3\nXrlprobe rlprobe 0 0 rppd w={TB.fmt(w)} l={TB.fmt(l)}\n"
    for t in tap_list:
        p = t["port"].lower()
        net += (f".meas tran vce_{p}_p max par('v(outp)-v(e_{p})')\n"
                f".meas tran vce_{p}_n max par('v(outn)-v(e_{p})')\n")
    tstop = t0 + nb * ui
    ps = [t["port"].lower() for t in tap_list]
    ctl = [".control", "set wr_singlescale", "option noinit"] + [f"option {o}" for o in bc.get("options", [])] + ["op",
           "let p_static = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))", "print p_static",
           "let i_rl = -i(vrlprobe)", "print i_rl"]
    ctl += [f"let idc_{p} = i(vsense_{p})\nprint idc_{p}" for p in ps]
    ctl += [f"tran {TB.fmt(step)} {TB.fmt(tstop)} 0 {TB.fmt(step)}",
            "wrdata demo.txt v(outp) v(outn) " + " ".join(f"i(vsense_{p})" for p in ps) + " i(vcc) i(vdd)",
            ".endc", ".end"]
    files = TB.circuit_files()
    files.update(pex_files())
    info = dict(ui=ui, t0=t0, nb=nb, streams=st, rfar=rfar, vcc=vcc, vdd=vdd, tstop=tstop)
    return net + "\n".join(ctl) + "\n", dict(info, files=files)


# ---------------------------------------------------------------- measurement -----------------------

def formula(w: tuple, cur: list[float], r_eff: float) -> float:
    """V(w) = (R_L/4) sum_k s_k I_k d_k(w): the six-tap single-ended amplitude of window w."""
    return r_eff / 4 * sum(int(t["sign"]) * i * (2 * b - 1) for t, i, b in zip(taps(), cur, w))


def windows() -> dict[str, tuple]:
    s = [int(t["sign"]) for t in taps()]
    return {"010": tuple(1 if x > 0 else 0 for x in s), "111": (1,) * len(s)}


def measure(a: np.ndarray, meas: dict, info: dict, corner) -> dict:
    cfg = config()
    t, vd = a[:, 0], a[:, 1] - a[:, 2]
    ui, t0, nb = info["ui"], info["t0"], info["nb"]
    lead = int(cfg["bench"]["lead_bits"])
    ph = float(cfg["bench"]["sample"])
    ps = [x["port"].lower() for x in taps()]
    m_tr = t > t0 + lead * ui
    js = np.arange(lead, nb)
    ts = t0 + (js + ph) * ui
    # the tap currents that set the sampled levels: each tail's sense current at the same instants
    cur = [float(np.mean(np.abs(np.interp(ts, t, a[:, 3 + k])))) for k in range(len(ps))]
    # for the report only: the mean over the whole measured transient (includes the crossover dips)
    cur_mean = [float(np.mean(np.abs(a[m_tr, 3 + k]))) for k in range(len(ps))]
    cur_dc = [abs(meas.get(f"idc_{p}", float("nan"))) for p in ps]
    r_on = 0.3 / abs(meas["i_rl"])
    r_eff = 2 * r_on * info["rfar"] / (r_on + info["rfar"])
    samples = np.interp(ts, t, vd)
    st = info["streams"]
    win = [tuple(st[k][j] for k in range(len(ps))) for j in js]
    by = {}
    for w, v in zip(win, samples):
        by.setdefault(w, []).append(float(v))
    mean = {w: float(np.mean(v)) for w, v in by.items()}
    allw = {}
    for w in mean:
        c = tuple(1 - b for b in w)
        if c in mean:
            allw[w] = dict(meas=(mean[w] - mean[c]) / 4, formula=formula(w, cur, r_eff), n=len(by[w]))
    res = dict(corner=corner.name, currents=cur, currents_mean=cur_mean, currents_dc=cur_dc, i_tail=sum(cur),
               r_on=r_on, r_eff=r_eff, windows_seen=len(mean))
    for name, w in windows().items():
        if w not in allw:
            raise DemoError(f"window {name} = {w} not in the measured PRBS7 period")
        res[f"v{name}"] = allw[w]["meas"]
        res[f"f{name}"] = allw[w]["formula"]
        res[f"err{name}"] = allw[w]["meas"] / allw[w]["formula"] - 1
        res[f"n{name}"] = allw[w]["n"]
    # the same formulas with the transient-mean currents (reported, not judged; see the module doc)
    for name, w in windows().items():
        res[f"f{name}_mean"] = formula(w, cur_mean, r_eff)
        res[f"err{name}_mean"] = res[f"v{name}"] / res[f"f{name}_mean"] - 1
    v010 = res["f010"]
    res["allwin_max_dev"] = worst_max(abs(v["meas"] - v["formula"]) for v in allw.values())
    res["allwin_max_dev_rel"] = res["allwin_max_dev"] / v010
    res["allwin_rms_dev"] = float(np.sqrt(np.mean([(v["meas"] - v["formula"]) ** 2 for v in allw.values()])))
    # least-squares tap weights from the waveform: vd = c0 + sum c_k d_k -> I_eff,k = 2 |c_k| / R_L,eff
    X = np.column_stack([np.ones(len(win))] + [[2 * w[k] - 1 for w in win] for k in range(len(ps))])
    c, *_ = np.linalg.lstsq(X, samples, rcond=None)
    res["i_fit"] = [float(2 * c[1 + k] * int(taps()[k]["sign"]) / r_eff) for k in range(len(ps))]
    res["offset_fit"] = float(c[0])
    # static power
    res["p_static"] = float(meas["p_static"])
    res["p_taps"] = float(sum(cur_dc) * info["vcc"])
    res["err_p"] = res["p_static"] / res["p_taps"] - 1
    # V_CE
    vce = {p: worst_max(meas.get(f"vce_{p}_p"), meas.get(f"vce_{p}_n")) for p in ps}
    res["vce"] = vce
    res["vce_max"] = worst_max(vce.values())
    res["vcc"], res["vdd"] = info["vcc"], info["vdd"]
    return res


def judge(r: dict) -> dict:
    lim = config()["limits"]
    vl = TB.supply()["vce_limit"]
    ch = {}
    bad = [f"{n} {r[f'v{n}']*1e3:.2f} mV vs formula {r[f'f{n}']*1e3:.2f} mV ({r[f'err{n}']:+.1%})"
           for n in ("010", "111") if not abs(r[f"err{n}"]) <= lim["swing_tol"]]
    ch["swing"] = dict(ok=not bad, why="; ".join(bad) + (f" (limit +-{lim['swing_tol']:.0%})" if bad else ""))
    okp = abs(r["err_p"]) <= lim["power_tol"]
    ch["power"] = dict(ok=bool(okp), why="" if okp else
                       f"P {r['p_static']*1e3:.3f} mW vs sum(I)*vcc {r['p_taps']*1e3:.3f} mW ({r['err_p']:+.1%}, limit +-{lim['power_tol']:.0%})")
    badv = [f"{p.upper()} {v:.3f} V" for p, v in r["vce"].items() if not v < vl]
    ch["vce"] = dict(ok=not badv, why=("max V_CE >= %g V: " % vl + ", ".join(badv)) if badv else "")
    badc = [f"{t['port']} {i*1e3:.3f} mA vs {float(t['ma']):.3f} mA" for t, i in zip(taps(), r["currents"])
            if not abs(i / (float(t["ma"]) * 1e-3) - 1) <= lim["coef_tol"]]
    ch["coef"] = dict(ok=not badc, why=("tail currents off their coefficients: " + ", ".join(badc)
                                        + f" (limit +-{lim['coef_tol']:.0%})") if badc else "")
    return ch


def slug(s: str) -> str:
    return re.sub(r"[^A-Za-z0-9.+-]+", "_", s).strip("_")


def run(corner_name: str, fault_path: Path | None = None, keep: Path | None = None, want_wave: bool = False) -> dict:
    """One corner (a name of corners.yaml, e.g. tt27, or a Corner), optionally with a fault case.
    Returns a JSON-able record (plus 'wave' arrays when want_wave)."""
    corner = TB.Corner.named(corner_name) if isinstance(corner_name, str) else corner_name
    cname = corner_name if isinstance(corner_name, str) else slug(corner.name)
    fault = load_case(fault_path) if fault_path else None
    tag = f"demo {cname}" + (f" fault {Path(fault_path).stem}" if fault_path else "")
    keep = keep or BUILD / "logs" / slug(tag)
    rec = dict(tag=tag, corner=cname, corner_full=corner.name, fault=Path(fault_path).stem if fault_path else None,
               log=str(keep))
    import time
    t_start = time.time()
    try:
        text, info = deck(corner, fault)
        r = spice.run(text, files=info.pop("files"), tag=tag, keep=keep)
        a = r["data"]["demo.txt"]
        m = measure(a, r["meas"], info, corner)
    except Exception as e:                      # a failed run is a failed check, with its log
        rec.update(ok=False, error=f"{type(e).__name__}: {e}".strip()[:2000], seconds=round(time.time() - t_start, 1))
        return rec
    rec["meas"] = m
    rec["checks"] = judge(m)
    rec["ok"] = all(c["ok"] for c in rec["checks"].values())
    rec["seconds"] = round(time.time() - t_start, 1)
    if want_wave:
        rec["wave"] = dict(t=a[:, 0], outp=a[:, 1], outn=a[:, 2], ui=info["ui"], t0=info["t0"],
                           lead=int(config()["bench"]["lead_bits"]), main=info["streams"][main_index()])
    # the on-disk copy of the waveform is large; the kept folder holds the deck and log
    try:
        (keep / "demo.txt").unlink()
    except OSError:
        pass
    return rec


def _job(a):
    return a[0], run(*a[1])


def run_many(jobs: list[tuple], procs: int | None = None, log=print) -> list[dict]:
    """jobs: argument tuples for run(), at most `procs` at once (gtl.jobs: within make's job slots;
    ngspice is single-threaded)."""
    from gtl import jobs as J
    TB.calibration()                            # once in the parent; children inherit it on fork
    row_block()
    out = [None] * len(jobs)
    for k, (i, rec) in enumerate(J.imap(_job1, jobs, procs), 1):
        out[i] = rec
        if log:
            log(f"[{k}/{len(jobs)}] {line(rec)}")
    return out


def _job1(a):
    return run(*a)


def procs(default: int | None = None) -> int:
    """GTL_DEMO_PROCS, else `default`, else NPROC (gtl.jobs.workers)."""
    from gtl import jobs as J
    v = os.environ.get("GTL_DEMO_PROCS")
    return max(1, int(v)) if v else J.workers(default)


def line(rec: dict) -> str:
    if "error" in rec:
        return f"ERROR {rec['tag']}: {rec['error'].splitlines()[0]} (log {rec['log']})"
    m = rec["meas"]
    return (f"{'ok  ' if rec['ok'] else 'FAIL'} {rec['tag']} ({rec['seconds']:.0f} s): "
            f"V010 {m['v010']*1e3:.2f}/{m['f010']*1e3:.2f} mV ({m['err010']:+.1%}), "
            f"V111 {m['v111']*1e3:.2f}/{m['f111']*1e3:.2f} mV ({m['err111']:+.1%}), "
            f"P {m['p_static']*1e3:.2f}/{m['p_taps']*1e3:.2f} mW ({m['err_p']:+.1%}), "
            f"max VCE {m['vce_max']:.3f} V, I_tail {m['i_tail']*1e3:.3f} mA"
            + "".join(f"; {k}: {c['why']}" for k, c in rec["checks"].items() if not c["ok"]))


def write_json(path: Path, obj) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(obj, indent=1, default=lambda x: x.tolist() if hasattr(x, "tolist") else str(x)))
    tmp.replace(path)


def strip_wave(rec: dict) -> dict:
    return {k: v for k, v in rec.items() if k != "wave"}


if __name__ == "__main__":
    import sys
    for c in (sys.argv[1:] or ["tt27"]):
        r = run(c)
        print(line(r))
        print(json.dumps(strip_wave(r), indent=1, default=str)[:3000])
