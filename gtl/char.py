"""GoTapLink's compact NLDM characteriser: ngspice (kit models, kit .spiceinit via gtl/spice.py) on
a cell's netlist -> delay / transition / internal-power tables, pin capacitance, leakage per
state and (gtl/char_seq.py) sequential constraints, at the kit's Liberty points.

    python -m gtl.char CELL [CELL ...] --corner tt25|ss125|ffm40 (corners.yaml set liberty) [--jobs N] [--kit] [--out DIR]

Method (stated once, used everywhere):
  * Input waveform: not a linear ramp but the shape of a real CMOS edge, taken from a two-stage
    inverter of sg13_lv devices (our gtl_inv_1 sizes) driving 20 fF at the same corner, and
    stretched in time so that its 20-80 % time equals the table's slew (slew_derate 1, 20/80 %
    thresholds, as the kit Liberty states).  Measured against the kit's own Liberty this shape
    gets within ~1-2 % where a linear ramp is 5-12 % fast (reports/char_accuracy.md).
  * Tables: index_1 = input slew, index_2 = output load, 7 x 7, the kit's indices: the slew
    index of the kit's TIMING_DELAY_7x7ds1 template and, per cell, the load index of the kit cell
    it is compared with (read from the kit Liberty, so tables compare one to one).
  * Delay 50 % -> 50 %, transition 20-80 %, on the extracted netlist with an ideal C load on the
    measured output and the smallest table load on any other output.  ngspice's truncation-error
    tolerance is tightened (TRTOL 0.1; default 7) so that an output edge is read with enough time
    steps: a 25 ps edge read 20-45 % long at the default, < 2 % at 0.1, for ~20 % more run time.
  * Cases: an arc covers every state from which its pin's edge moves its output (a clear with the
    clock low or high, a scan flop's clock edge whatever SCD is, a latch-mux's clock edge that
    does or does not flip the reopened latch); every case runs at every table point.  Cases whose
    tables agree within CLUSTER_REL share one group holding the worst of them; where they do not,
    the arc splits into groups (per output direction) whose `when`s separate them (arc_groups()).
  * Internal energy of an edge, from the waveforms of its window (window_energy()): per rail, the
    charge the rail delivers times VDD, less its leakage (the mean current before the edge up to
    the input's 50 % point, the settled current after it), less V x C_L x the actual swing of each
    output's load (the switching energy a tool books apart); the mean of the VDD and VSS rails
    (it cancels the gate charge an input edge pushes into one rail and pulls from the other).
    The window ends when the outputs have settled, judged by a count of samples (N_SETTLED
    samples up to the step's end with every output within EPS_V of its level and the rails'
    internal currents within EPS_I of their settled value); a point that has not settled by the
    end of its step runs again with its quiet times doubled (SETTLE_TRIES).  When several outputs
    move on one edge the energy is split evenly between their internal_power groups.  Unit: pJ
    (Liberty: voltage_unit^2 * capacitive_load_unit).
  * Input pins: one deck per pin and state the cell can rest in, at each table slew: a fresh
    instance brought into the state by the shortest input sequence from power-up, then the pin
    flipped (nodes that float between stacked transistors keep what the way there left them: a
    walk through every state in one run measured some edges 1-2 fJ away from a fresh instance).  An edge that moves no output gives the pin's own internal
    power in that state (a group per state, `when` = the other inputs and the stored bit, named by
    the output that shows it as the kit does, else IQ; 0 where the edge moves an output, which the
    output's group charges; plus a default group, the mean over the states).
  * Input capacitance: the charge the input source delivers from the start of its edge until the
    input crosses 50 %, divided by VDD/2 (the capacitance a driver sees up to its delay threshold),
    rise and fall separately, in every state, at every slew and (for pins that drive an arc) every
    load; the rise/fall capacitance is the middle of their span at the typical (2nd) slew (the
    charge to 50 % grows with the slew, by up to 15 % over the table), its range their span over
    every slew, `capacitance` the mean of the two.
  * Leakage: one instance walks through every reachable (inputs, stored bit) state; per state the
    mean supply power over the last LEAK_AVG of a LEAK_DWELL hold (stack and pass-gate nodes
    settle over ~20 us; Gear integration), VDD*I(VDD) plus the power the input sources deliver
    (gate leakage); it must agree with the LEAK_AVG before within LEAK_SETTLED, or the run fails.
    `when` names the inputs and the stored bit.
  * Every point's output must reach the rail the logic model predicts by the end of its window,
    or the run fails naming the cell, corner, arc and point.
  * Many points per ngspice run: all 49 (slew, load) points of an arc are instances of one deck;
    decks run in a process pool (GTL_JOBS, default 2) and are cached by the SHA-256 of the deck
    text (which contains the netlist and the whole bench) plus the kit model files (and, for a
    deck with energy windows, the windows and the code that evaluates them).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import charspec as S
from . import corners as K
from . import spice
from .env import BUILD, kit_path

CACHE = BUILD / "char_cache"
OUT = BUILD / "char"

# The kit's Liberty points: the corner table's set 'liberty' (corners.yaml), with the file names
# in the kit's style.
LIB_CORNERS = {n: dict(K.corner(n).as_dict(), libname=K.corner(n).liberty, kitlib=K.corner(n).kit_liberty)
               for n in K.corner_set("liberty")}
SETTLE = {"tt25": 12e-9, "ss125": 20e-9, "ffm40": 10e-9}   # quiet time after an edge that moves the
SETTLE_MIN = {"tt25": 2e-9, "ss125": 3e-9, "ffm40": 2e-9}  # largest table load ... the smallest (first try)
SHORT = 2e-9                                       # quiet time after an edge that moves no output
SETTLE_TRIES = 3                                   # quiet times double until every energy window settles
EPS_V = 0.002                                      # settled: outputs within 0.2 % of VDD of their level,
EPS_I = 50e-9                                      # internal rail currents within 50 nA of the settled one,
N_SETTLED = 10                                     # for this many samples up to the step's end
PRE = 0.5e-9                                       # leakage before an edge: mean over this long
TAIL = 0.3e-9                                      # settled current: mean over the step's last TAIL
LEAK_DWELL = 60e-6                                 # leakage: a state is held 60 us (stack and pass-gate
LEAK_AVG = 10e-6                                   # nodes settle over ~20 us); the mean of the last 10 us
LEAK_SETTLED = 0.02                                # must agree with the 10 us before within 2 %
LEAK_TMAX = 1e-6                                   # (Gear integration, steps up to 1 us while held)
SEQ_START = 1e-9                                   # settling time before the first edge (uic start)
TMAX = 100e-12                                     # transient max step
TRTOL = 0.1                                        # ngspice truncation-error tolerance (default 7): an
                                                   # output edge is read with enough steps (a 25 ps edge
                                                   # read 20-45 % long at the default, < 2 % at 0.1)
EDGE_LEAD = 50e-12                                 # edge starts this long after its step starts
DEFAULT_SLEW_INDEX = 1                             # other pins switch with the 2nd table slew
ARC_SPLIT = 2                                      # an arc with more cases: one deck per slew row
CLUSTER_REL = 0.02                                 # cases of an arc share a table within 2 % ...
CLUSTER_ABS = {"time": 0.0005, "power": 0.00005}   # ... + 0.5 ps / 0.05 fJ, else `when`s separate them
LEVEL_TOL = 0.05                                   # end-of-window output within 5 % of its rail


class CharError(RuntimeError):
    pass


def jobs() -> int:
    return max(1, int(os.environ.get("GTL_JOBS", "2")))


# ------------------------------------------------------------------------------------------------
# kit indices
# ------------------------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def kit_lib(corner: str):
    from .liberty_read import parse_file
    return parse_file(kit_path(f"libs.ref/sg13g2_stdcell/lib/{LIB_CORNERS[corner]['kitlib']}"))


@lru_cache(maxsize=None)
def slew_index() -> tuple:
    lib = kit_lib("tt25")
    t = lib.group("lu_table_template", "TIMING_DELAY_7x7ds1")
    return tuple(t.floats("index_1"))


@lru_cache(maxsize=None)
def constraint_index() -> tuple:
    t = kit_lib("tt25").group("lu_table_template", "CONSTRAINT_4x4")
    return tuple(t.floats("index_1"))


@lru_cache(maxsize=None)
def load_index(kit_ref: str | None, drive: int | None = None) -> tuple:
    """The kit cell's load index (index_2 of its first delay table); without a kit cell the
    kit's inv_1 index scaled by the drive."""
    lib = kit_lib("tt25")
    if kit_ref:
        c = lib.group("cell", kit_ref)
        if c is not None:
            for t in c.walk("cell_rise"):
                return tuple(t.floats("index_2"))
    base = tuple(lib.group("lu_table_template", "TIMING_DELAY_7x7ds1").floats("index_2"))
    k = drive or 1
    return tuple([base[0]] + [round(x * k, 6) for x in base[1:]])


# ------------------------------------------------------------------------------------------------
# input waveform shape
# ------------------------------------------------------------------------------------------------
DRIVER = """* input-shape driver: two inverters of sg13_lv devices (gtl_inv_1 sizes), 20 fF load
{models}.temp {temp}
.option reltol=1e-4
V1 vdd 0 {vdd}
Vin a 0 pwl(0 0 100p 0 150p {vdd} 2n {vdd} 2.05n 0)
XN1 b a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 b a vdd vdd sg13_lv_pmos w=1.18u l=0.13u ng=1
XN2 y b 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 y b vdd vdd sg13_lv_pmos w=1.18u l=0.13u ng=1
C1 y 0 20f
.control
set wr_singlescale
tran 0.5p 4n
wrdata shape.txt v(y)
.endc
.end
"""


@lru_cache(maxsize=None)
def shape(corner: str) -> dict:
    """{'rise': [(t, v)], 'fall': [(t, v)]}: t in units of the 20-80 % time, v in 0..1, starting
    at 0.2 % of the swing and ending at 99.8 %."""
    import numpy as np
    cor = LIB_CORNERS[corner]
    deck = DRIVER.format(models=spice.model_lines(cor["mos"]), temp=cor["temp"], vdd=cor["vdd"])
    key = _hash(deck)
    f = CACHE / f"shape_{key}.json"
    if f.is_file():
        return json.loads(f.read_text())
    r = spice.run(deck, tag=f"char input shape {corner}")
    d = r["data"]["shape.txt"]
    t, v = d[:, 0], d[:, 1] / cor["vdd"]
    out = {}
    for name, sl in (("rise", t < 1.9e-9), ("fall", t >= 1.9e-9)):
        tt, vv = t[sl], v[sl]
        if name == "fall":
            vv = 1 - vv
        i0 = int(np.argmax(vv > 0.002))
        i1 = int(np.argmax(vv > 0.998))
        tt, vv = tt[i0:i1 + 1], vv[i0:i1 + 1]
        t20, t80 = np.interp(0.2, vv, tt), np.interp(0.8, vv, tt)
        u = (tt - tt[0]) / (t80 - t20)
        # resample to 40 points evenly in voltage (monotonic edge), ends kept
        vs = np.linspace(vv[0], vv[-1], 40)
        us = np.interp(vs, vv, u)
        vs = (vs - vs[0]) / (vs[-1] - vs[0])
        pts = [(round(float(a), 5), round(float(b), 5)) for a, b in zip(us, vs)]
        out[name] = pts if name == "rise" else [(a, round(1 - b, 5)) for a, b in pts]
    _atomic_json(f, out)
    return out


def u50(corner: str, rising: int) -> float:
    """Time (in 20-80 % units) from the start of an edge to its 50 % point."""
    pts = shape(corner)["rise" if rising else "fall"]
    for (u0, v0), (u1, v1) in zip(pts, pts[1:]):
        a, b = (v0, v1) if rising else (1 - v0, 1 - v1)
        if a <= 0.5 <= b:
            return u0 + (u1 - u0) * (0.5 - a) / (b - a)
    raise CharError("input shape has no 50 % point")


def shape_len(corner: str) -> float:
    sh = shape(corner)
    return max(sh["rise"][-1][0], sh["fall"][-1][0])


def edge_len(corner: str, slew: float) -> float:
    return shape_len(corner) * slew


# ------------------------------------------------------------------------------------------------
# deck running: cache + pool
# ------------------------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _kit_fingerprint() -> str:
    h = hashlib.sha256()
    for rel in ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                "libs.tech/ngspice/.spiceinit"):
        try:
            h.update(kit_path(rel).read_bytes())
        except Exception:  # noqa: BLE001 - a missing file only weakens the cache key
            h.update(rel.encode())
    return h.hexdigest()


@lru_cache(maxsize=None)
def _energy_method() -> str:
    """The energy evaluation's code and limits: part of the cache key of a deck with windows."""
    import inspect
    src = inspect.getsource(window_energy) + inspect.getsource(energies) + inspect.getsource(_mean)
    return src + repr((EPS_V, EPS_I, N_SETTLED, PRE, TAIL))


def _hash(deck: str, post=None) -> str:
    extra = "" if not post else "\n" + _energy_method() + json.dumps(post, sort_keys=True)
    return hashlib.sha256((_kit_fingerprint() + "\n" + deck + extra).encode()).hexdigest()[:24]


def _atomic_json(path: Path, obj):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(obj, indent=0, sort_keys=True))
    tmp.replace(path)


def _run_one(args):
    key, deck, tag, post = args
    f = CACHE / f"{key}.json"
    if f.is_file():
        return key, json.loads(f.read_text()), True, 0.0
    t0 = time.time()
    try:
        r = spice.run(deck, tag=tag)
        meas = r["meas"]
        if post:
            meas.update(energies(r["data"], post))
    except (spice.SpiceError, CharError) as e:
        keep = BUILD / "char" / "failed"
        keep.mkdir(parents=True, exist_ok=True)
        (keep / f"{key}.sp").write_text(deck)
        return key, {"__error__": f"{e} (deck kept in {keep / (key + '.sp')})"}, False, time.time() - t0
    _atomic_json(f, meas)
    return key, meas, False, time.time() - t0


def run_decks(decks: list[tuple], label: str = "char") -> dict:
    """decks: [(tag, deck_text[, post])] -> {tag: meas dict}.  `post` (Bench.post()) names the
    energy windows evaluated from the deck's waveforms (energies()).  Cached by content hash;
    GTL_JOBS workers."""
    work, seen = [], {}
    for d in decks:
        tag, deck, post = (tuple(d) + (None,))[:3]
        k = _hash(deck, post)
        seen[tag] = k
        work.append((k, deck, tag, post))
    uniq = list({w[0]: w for w in work}.values())
    res = {}
    t0 = time.time()
    n = len(uniq)
    done = 0
    hits = 0
    if n == 0:
        return {}
    def note(k, meas, hit, sec, tag):
        nonlocal done, hits
        done += 1
        hits += hit
        if "__error__" in meas:
            raise CharError(f"{tag}: {meas['__error__']}")
        res[k] = meas
        if not hit:
            print(f"  [{label}] {done}/{n} {tag} {sec:.1f}s (elapsed {time.time() - t0:.0f}s)", flush=True)
    nj = min(jobs(), n)
    if nj <= 1:
        for w in uniq:
            k, meas, hit, sec = _run_one(w)
            note(k, meas, hit, sec, w[2])
    else:
        from concurrent.futures import as_completed
        with ProcessPoolExecutor(nj) as ex:
            futs = {ex.submit(_run_one, w): w[2] for w in uniq}
            try:
                for f in as_completed(futs):
                    k, meas, hit, sec = f.result()
                    note(k, meas, hit, sec, futs[f])
            except BaseException:
                for f in futs:
                    f.cancel()
                raise
    if hits:
        print(f"  [{label}] {hits}/{n} decks from cache", flush=True)
    return {tag: res[k] for tag, k in seen.items()}


def run_jobs(jobs_: list[dict], label: str) -> dict:
    """jobs_: [{'tag', 'build': (scale, points) -> (deck text, post, extra)}] -> {tag: (meas,
    extra)}.  `points` (None: all) names the table points to run, by the part of a window's tag
    before '_'.  The points of a deck whose energy windows have not all settled (energies():
    'eok' = 0) run again with their quiet times doubled, at most SETTLE_TRIES times in all; then
    it is an error naming the windows."""
    out = {}
    todo = [(j, 1.0, None) for j in jobs_]
    for attempt in range(SETTLE_TRIES):
        built = {j["tag"]: j["build"](sc, pts) for j, sc, pts in todo}
        meas = run_decks([(t, b[0], b[1]) for t, b in built.items()], label)
        again = []
        for j, sc, pts in todo:
            t = j["tag"]
            if t in out:
                out[t][0].update(meas[t])              # the points run again replace the first run's
            else:
                out[t] = (dict(meas[t]), built[t][2])
            bad = sorted(k[3:] for k, v in meas[t].items() if k.startswith("eok") and not v)
            if not bad:
                continue
            if attempt + 1 == SETTLE_TRIES:
                raise CharError(f"{t}: energy window(s) {', '.join(bad[:6])} not settled with the quiet "
                                f"times x {sc:g} (outputs within {EPS_V * 100:g} % of their level "
                                f"and internal supply currents within {EPS_I * 1e9:g} nA for "
                                f"{N_SETTLED} samples)")
            again.append((j, 2 * sc, {b.split("_")[0] for b in bad}))
        if again:
            print(f"  [{label}] {sum(len(p) for _, _, p in again)} point(s) of {len(again)} deck(s) not settled, "
                  f"run again with their quiet times doubled: " + ", ".join(j["tag"] for j, _, _ in again[:6]),
                  flush=True)
        todo = again
        if not todo:
            break
    return out


# ------------------------------------------------------------------------------------------------
# energy of an edge, from the deck's waveforms
# ------------------------------------------------------------------------------------------------
def _mean(t, y, a, b) -> float:
    """Time average of the sampled y over [a, b] (trapezoids, end points interpolated)."""
    import numpy as np
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt) / (b - a))


def window_energy(c: dict, w: dict, V: float) -> tuple[float, bool, float]:
    """Internal energy (J) of one edge, whether its window settled, and where it ended.

    c: the point's waveforms (t, the charge of each rail's meter, each rail's current, every
    output's voltage); w: {ts (step start), t50 (the edge's 50 % point), te (step end),
    outs: {node: [C_load, final level or None]}}.
      * settled: from some sample on, to the end of the step, for at least N_SETTLED samples, every
        output is within EPS_V of its final level and each rail's internal current (less the
        current that charges or discharges the loads, C dv/dt) within EPS_I of its settled value
        (its mean over the step's last TAIL); before the edge, over PRE, the rails were just as
        steady.  The window ends at that sample: it ends when the outputs have settled, however
        long that takes, and the quiet time after the edge is only its upper bound;
      * per rail: V x (the charge it delivered over the window) less its leakage (the mean current
        over PRE before the edge, up to t50; the settled current after it) less the energy that
        charges (VDD) or discharges (VSS) each output's load, V x C x the output's actual swing;
      * the energy is the mean of the two rails: it cancels the gate charge that an input edge
        pushes into one rail and pulls from the other."""
    import numpy as np
    ts, t50, te = w["ts"], w["t50"], w["te"]
    # the window's own samples, from PRE before the edge (interpolated there) to the step's last
    # sample: nothing after the step's end (where the next step's edge begins) enters a
    # difference, a mean or an interpolation
    t0 = c["t"]
    m = (t0 > ts - PRE) & (t0 <= te)
    t = np.concatenate(([ts - PRE], t0[m]))
    c = {k: np.concatenate(([np.interp(ts - PRE, t0, v)], v[m])) for k, v in c.items() if k != "t"}
    te = float(t[-1])
    dv = {}
    for node, (cl, _) in w["outs"].items():
        dv[node] = cl * np.gradient(c[node], t)
    rails = {}
    ok = True
    end = te
    for rail, up in (("vdd", 1), ("vss", 0)):
        q = c[f"q_{rail}"] * 1e-15                       # the meter integrates on 1 fF
        i_int = c[f"i_{rail}"].copy()
        for node, d in dv.items():
            i_int = i_int - (np.maximum(d, 0.0) if up else np.maximum(-d, 0.0))
        pre = (np.interp(ts, t, q) - np.interp(ts - PRE, t, q)) / PRE
        post = _mean(t, i_int, te - TAIL, te)
        m = (t >= ts - PRE) & (t <= ts)
        if np.any(np.abs(c[f"i_{rail}"][m] - pre) > EPS_I):
            ok = False
        rails[rail] = (q, pre, post, i_int)
    # the settled run: the last samples of the step in which everything holds still
    idx = np.nonzero((t > t50) & (t <= te + 1e-15))[0]
    good = np.ones(len(idx), bool)
    for node, (_, final) in w["outs"].items():
        lvl = c[node][idx[-1]] if final is None else final * V
        good &= np.abs(c[node][idx] - lvl) <= EPS_V * V
    for rail, (q, pre, post, i_int) in rails.items():
        good &= np.abs(i_int[idx] - post) <= EPS_I
    n_run = 0
    for g in good[::-1]:
        if not g:
            break
        n_run += 1
    if n_run < N_SETTLED:
        ok = False
    else:
        end = float(t[idx[len(idx) - n_run]])
    e = []
    for rail, (q, pre, post, _) in rails.items():
        en = V * (np.interp(end, t, q) - np.interp(ts, t, q)) - V * (pre * (t50 - ts) + post * (end - t50))
        for node, (cl, _) in w["outs"].items():
            sw = np.interp(end, t, c[node]) - np.interp(ts, t, c[node])
            en -= V * cl * (max(sw, 0.0) if rail == "vdd" else max(-sw, 0.0))
        e.append(en)
    return 0.5 * (e[0] + e[1]), ok, end


def energies(data: dict, post: dict) -> dict:
    """The energy windows of a deck (Bench.post()) from its waveform files -> meas entries
    e<tag> (J), eok<tag> (1 settled / 0), eend<tag> (s)."""
    import numpy as np
    out = {}
    names = ["t"] + post["cols"]
    for n, wins in post["windows"].items():
        f = f"w{n}.txt"
        if f not in data:
            raise CharError(f"waveform file {f} missing")
        arr = data[f]
        # ngspice writes a breakpoint's time twice: keep the later sample of each time
        keep = np.append(np.diff(arr[:, 0]) > 0, True)
        arr = arr[keep]
        c = {k: arr[:, i] for i, k in enumerate(names)}
        for w in wins:
            e, ok, end = window_energy(c, w, post["vdd"])
            out[f"e{w['tag']}"] = float(e)
            out[f"eok{w['tag']}"] = 1.0 if ok else 0.0
            out[f"eend{w['tag']}"] = float(end)
    return out


# ------------------------------------------------------------------------------------------------
# deck building
# ------------------------------------------------------------------------------------------------
def fmt(x: float) -> str:
    return f"{x:.10g}"


class Lin:
    """A time that is linear in deck parameters: const + sum(coef * param)."""

    def __init__(self, const=0.0, **coef):
        self.c = float(const)
        self.k = {p: float(v) for p, v in coef.items() if v}

    def __add__(self, o):
        if isinstance(o, Lin):
            k = dict(self.k)
            for p, v in o.k.items():
                k[p] = k.get(p, 0.0) + v
            return Lin(self.c + o.c, **k)
        return Lin(self.c + o, **self.k)

    __radd__ = __add__

    def __sub__(self, o):
        return self + (o * -1 if isinstance(o, Lin) else -o)

    def __mul__(self, f):
        return Lin(self.c * f, **{p: v * f for p, v in self.k.items()})

    def eval(self, params: dict) -> float:
        return self.c + sum(v * params[p] for p, v in self.k.items())

    def text(self) -> str:
        if not self.k:
            return fmt(self.c)
        t = fmt(self.c)
        for p, v in sorted(self.k.items()):
            t += f"{'+' if v >= 0 else '-'}{fmt(abs(v))}*{p}"
        return "{" + t + "}"


def _lin(x) -> Lin:
    return x if isinstance(x, Lin) else Lin(x)


@dataclass
class Step:
    flips: list          # pins that change at the start of this step
    measured: bool       # outputs are measured in this step
    moves: dict          # output -> new value (outputs that move in this step)
    t0: float = 0.0
    t1: float = 0.0


class Bench:
    """One ngspice deck: one instance of the cell, one input sequence, and a list of points; each
    point sets the deck parameters (slew `s`, load `cl`, offset `tau`, ...), re-runs the transient
    and measures (a .control section unrolled point by point: alterparam, reset, tran, meas).
    A point with energy windows also writes its waveforms (the rails' charge meters and currents,
    the outputs), from which energies() takes each window's energy.  `scale` multiplies every
    quiet time (run_jobs doubles it where a window has not settled)."""

    def __init__(self, cc: S.CharCell, corner: str, title: str, params: dict | None = None,
                 scale: float = 1.0):
        self.cc, self.corner, self.title = cc, corner, title
        self.cor = LIB_CORNERS[corner]
        self.vdd = self.cor["vdd"]
        self.lines: list[str] = []
        self.points: list[tuple] = []
        self.params = dict(params or {})
        self.tmax = TMAX
        self.scale = scale
        self.model = S.Model(cc)
        self.subckt = cc.subckt_text()          # also reads the port order
        self.port: dict = {}
        self.ics: list[str] = []

    def header(self, abstol="1e-12") -> str:
        ps = [f".param {k}={fmt(v)}" for k, v in sorted(self.params.items())]
        return "\n".join([
            f"* {self.title}",
            spice.model_lines(self.cor["mos"]).rstrip(),
            f".temp {self.cor['temp']}",
            f".option reltol=2e-4 abstol={abstol} trtol={fmt(TRTOL)} method=gear"] + ps + [
            self.subckt.rstrip(),
            f"VDD vdd 0 {fmt(self.vdd)}",
            "VSS vss 0 0"])

    def schedule(self, steps: list[Step], slew_of_step, settle, t_start=None) -> Lin:
        """Assign start/end times (Lin: they may depend on the swept slew and load) to the steps.
        slew_of_step(step) -> slew of its edge (seconds, or a Lin of the slew parameter);
        settle(step) (or a constant) -> quiet time after an edge that moves an output; every
        quiet time is multiplied by the bench's scale.  A step without a flip is a leakage dwell."""
        t = _lin(t_start if t_start is not None else SEQ_START)
        for st in steps:
            st.t0 = t
            ramp = _lin(slew_of_step(st)) * shape_len(self.corner) if st.flips else Lin(0.0)
            quiet = _lin((settle(st) if callable(settle) else settle) if st.moves else SHORT) * self.scale
            if not st.flips:
                quiet = Lin(LEAK_DWELL)
            st.t1 = t + EDGE_LEAD + ramp + quiet
            t = st.t1
        return t

    def pwl(self, name: str, node: str, init: int, edges, tail=()) -> str:
        """edges: (t_start, new value, slew); times and slews may be Lin / parameter names;
        tail: further (t, volts) points after the last edge (a pulse's own shape)."""
        sh = shape(self.corner)
        pts = [(Lin(0.0), init * self.vdd)]
        for t0, val, s in edges:
            t0 = _lin(t0)
            sl = Lin(0.0, **{s: 1.0}) if isinstance(s, str) else _lin(s)
            pts.append((t0, pts[-1][1]))
            for u, v in sh["rise" if val else "fall"][1:]:
                pts.append((t0 + sl * u, v * self.vdd))
        pts += [(_lin(t), v) for t, v in tail]
        txt = " ".join(f"{t.text()} {fmt(v)}" for t, v in pts)
        return f"{name} {node} 0 pwl({txt})"

    def instance(self, pin_nodes: dict, loads: dict) -> None:
        port = {"VDD": "vdd_x", "VSS": "vss_x"}
        for p, d in self.cc.pins.items():
            port[p] = pin_nodes.get(p, p.lower())
        self.port = port
        self.lines += ["Vddm vdd vdd_x 0", "Vssm vss_x vss 0",
                       "X0 " + " ".join(port[p] for p in self.cc.ports) + f" {self.cc.name}"]
        self.charge_meter("Vddm")
        self.charge_meter("Vssm")
        for o, c in loads.items():
            self.lines.append(f"C{o} {port[o]} 0 {c if isinstance(c, str) else fmt(c * 1e-12)}")

    def charge_meter(self, src: str) -> str:
        """Integrate the current of voltage source `src` inside the circuit (a CCCS into 1 fF):
        the solver's own integration, accurate where the saved points are sparse.  Returns the
        node whose voltage is charge / 1 fF (held at 0 V by .ic until the transient starts, so
        that the operating point's current does not charge it to a large offset)."""
        n = f"q_{src.lower()}"
        self.lines += [f"F{n} 0 {n} {src} 1", f"C{n} {n} 0 1f", f"R{n} {n} 0 1e15"]
        self.ics.append(f"v({n})=0")
        return n

    def window(self, tag: str, ts: float, t50: float, te: float, finals: dict, loads: dict) -> dict:
        """An energy window (window_energy()): finals {output: level after the step or None},
        loads {output: pF}."""
        return dict(tag=tag, ts=ts, t50=t50, te=te,
                    outs={f"v({self.port[o]})": [loads[o] * 1e-12, finals.get(o)] for o in self.cc.outputs})

    def waves(self) -> list[tuple[str, str]]:
        """The columns a point with windows writes: (name in energies(), ngspice vector)."""
        return [("q_vdd", "v(q_vddm)"), ("q_vss", "v(q_vssm)"), ("i_vdd", "i(Vddm)"), ("i_vss", "i(Vssm)")] + \
            [(f"v({self.port[o]})", f"v({self.port[o]})") for o in self.cc.outputs]

    def point(self, assign: dict, meas: list[str], tstop: float, windows=()):
        self.points.append((assign, meas, tstop, list(windows)))

    def post(self) -> dict | None:
        """What energies() needs to evaluate this deck's windows (None: no window)."""
        wins = {n: p[3] for n, p in enumerate(self.points) if p[3]}
        if not wins:
            return None
        return dict(vdd=self.vdd, cols=[c for c, _ in self.waves()], windows=wins)

    def text(self, abstol="1e-12") -> str:
        # a sequential cell has no unique operating point: start from all nodes at 0 V (uic)
        # with the supplies on, and let it settle for SEQ_START before the first edge
        uic = " uic" if self.cc.seq else ""
        ctl = [".control", "set noaskquit", "set wr_singlescale"]
        vec = " ".join(v for _, v in self.waves()) if self.port else ""
        for n, (assign, meas, tstop, wins) in enumerate(self.points):
            for k, v in sorted(assign.items()):
                ctl.append(f"alterparam {k} = {fmt(v)}")
            if assign:
                ctl.append("reset")
            ctl.append(f"tran 10p {fmt(tstop + 50e-12)} 0 {fmt(self.tmax)}{uic}")
            ctl += [f"meas tran {m}" for m in meas]
            if wins:
                ctl.append(f"wrdata w{n}.txt {vec}")
            ctl.append("destroy all")
        ctl.append(".endc")
        ic = [".ic " + " ".join(self.ics)] if self.ics else []
        return "\n".join([self.header(abstol)] + self.lines + ic + ctl + [".end"]) + "\n"


def plan(model: S.Model, goals: list[tuple[S.State, str]], start: S.State | None = None):
    """Steps that visit each goal state and flip its pin there (measured).  Returns (steps, state)."""
    st = start or model.initial()
    steps: list[Step] = []
    for goal, pin in goals:
        for p in model.path(st, goal):
            nxt = model.flip(st, p)
            steps.append(Step([p], False, _moves(model, st, nxt)))
            st = nxt
        nxt = model.flip(st, pin)
        steps.append(Step([pin], True, _moves(model, st, nxt)))
        st = nxt
    return steps, st


def _moves(model, a: S.State, b: S.State) -> dict:
    oa, ob = model.outputs(a), model.outputs(b)
    return {o: ob[o] for o in oa if ob[o] is not None and oa[o] != ob[o]}


def _sources(bench: Bench, steps: list[Step], swept: dict, start: S.State, skip=()):
    """PWL sources for every input; pins in `swept` switch with that parameter as their slew,
    the others with the default slew."""
    model = bench.model
    dflt = slew_index()[DEFAULT_SLEW_INDEX] * 1e-9
    init = dict(zip(model.inputs, start.inp))
    cur = dict(init)
    edges = {p: [] for p in model.inputs}
    for st in steps:
        for p in st.flips:
            cur[p] = 1 - cur[p]
            edges[p].append((st.t0 + EDGE_LEAD, cur[p], swept.get(p, dflt)))
    for p in model.inputs:
        if p not in skip:
            bench.lines.append(bench.pwl(f"V{p}", p.lower(), init[p], edges[p]))
    return edges, init


def _walk(model, steps) -> dict:
    """{id(step): (the model's state before it, after it)} along the sequence."""
    out, st = {}, model.initial()
    for x in steps:
        nxt = st
        for p in x.flips:
            nxt = model.flip(nxt, p)
        out[id(x)] = (st, nxt)
        st = nxt
    return out


def _charge(name, src, ta, tb) -> list[str]:
    """meas lines giving the charge through `src` between ta and tb: {name}a, {name}b (x 1 fF)."""
    n = f"q_{src.lower()}"
    return [f"{name}a FIND v({n}) AT={fmt(ta)}", f"{name}b FIND v({n}) AT={fmt(tb)}"]


def _q(meas, name) -> float:
    a, b = meas.get(f"{name}a"), meas.get(f"{name}b")
    if a is None or b is None:
        return float("nan")
    return (b - a) * 1e-15


# ------------------------------------------------------------------------------------------------
# arc decks: one deck per arc, the 7 x 7 (slew, load) points run one after the other; every case
# the arc covers (each state from which its pin's edge moves its output) is measured at every
# point, and the tables hold the worst (no `when` tells the cases apart)
# ------------------------------------------------------------------------------------------------
def arc_deck(cc: S.CharCell, corner: str, arc: S.Arc, slews, loads, only=None, scale=1.0):
    """Deck for one arc over the (slew, load) table; `only` (a set of "ij" point names) runs
    those points."""
    model = S.Model(cc)
    b = Bench(cc, corner, f"{cc.name} {corner} arc {arc.key}", params=dict(s=slews[0] * 1e-9, cl=loads[0] * 1e-12),
              scale=scale)
    cases = arc.cases or {d: [ev] for d, ev in arc.events.items()}
    goals = [(ev.before, arc.pin) for d in (1, 0) for ev in cases.get(d, [])]
    steps, _ = plan(model, goals)
    dflt = slew_index()[DEFAULT_SLEW_INDEX] * 1e-9
    k_cl = SETTLE[corner] / (loads[-1] * 1e-12)
    tstop = b.schedule(steps, lambda st: Lin(0, s=1) if arc.pin in st.flips else dflt,
                       lambda st: Lin(SETTLE_MIN[corner], cl=k_cl) if arc.out in st.moves else SETTLE_MIN[corner])
    edges, init = _sources(b, steps, {arc.pin: "s"}, model.initial(), skip=(arc.pin,))
    b.lines.append(b.pwl(f"V{arc.pin}", f"{arc.pin.lower()}_src", init[arc.pin], edges[arc.pin]))
    b.lines.append(f"Vm {arc.pin.lower()}_src {arc.pin.lower()} 0")
    b.charge_meter("Vm")
    minload = loads[0]
    ld = {o: ("{cl}" if o == arc.out else minload) for o in cc.outputs}
    b.instance({}, ld)
    V = b.vdd
    points = []
    msteps = [s for s in steps if s.measured]
    walk = _walk(model, steps)
    case_of = [model.state_when(walk[id(st)][0], arc.pin) for st in msteps]
    pn, on = f"v({arc.pin.lower()})", f"v({arc.out.lower()})"
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            if only is not None and f"{i}{j}" not in only:
                continue
            ms, wins = [], []
            pv = dict(s=s * 1e-9, cl=c * 1e-12)
            for m, st in enumerate(msteps):
                d = st.moves.get(arc.out)
                if d is None:
                    continue
                pdir = walk[id(st)][1].inp[model.inputs.index(arc.pin)]
                pd, od = ("RISE" if pdir else "FALL"), ("RISE" if d else "FALL")
                ts, te = st.t0.eval(pv), st.t1.eval(pv)
                lo, hi = (0.2 * V, 0.8 * V)
                tag = f"{i}{j}_{m}"
                t50 = ts + EDGE_LEAD + u50(corner, pdir) * s * 1e-9
                ms += [
                    f"dl{tag} TRIG {pn} VAL={fmt(V / 2)} TD={fmt(ts)} {pd}=1 TARG {on} VAL={fmt(V / 2)} TD={fmt(ts)} {od}=1",
                    (f"tr{tag} TRIG {on} VAL={fmt(lo)} TD={fmt(ts)} RISE=1 TARG {on} VAL={fmt(hi)} TD={fmt(ts)} RISE=1"
                     if d else
                     f"tr{tag} TRIG {on} VAL={fmt(hi)} TD={fmt(ts)} FALL=1 TARG {on} VAL={fmt(lo)} TD={fmt(ts)} FALL=1"),
                    f"ve{tag} FIND {on} AT={fmt(te)}",
                ] + _charge(f"c{tag}", "Vm", ts, t50)
                ldv = {o: (c if o == arc.out else minload) for o in cc.outputs}
                wins.append(b.window(tag, ts, t50, te, model.outputs(walk[id(st)][1]), ldv))
                points.append(dict(i=i, j=j, m=m, dir=d, ts=ts, te=te, tag=tag, pin_dir=pdir,
                                   nmoves=len(st.moves), case=case_of[m]))
            b.point(pv, ms, tstop.eval(pv), wins)
    return b.text(), points, b.post()


def reduce_arc(cc, corner, arc, points, meas, slews, loads, partial=False) -> dict:
    """Tables of one arc from its deck's measurements (`partial`: only some points were run):
    per point the worst (largest) delay, transition and energy of the cases it covers; '_cases'
    holds each case's own tables ({case `when`: {table: rows}}, for arc_groups())."""
    V = LIB_CORNERS[corner]["vdd"]
    n, m = len(slews), len(loads)
    tabs = {"_cap": {1: [], 0: []}, "_cases": {}}
    cases = arc.cases or {d: [ev] for d, ev in arc.events.items()}
    for d, nm in ((1, "rise"), (0, "fall")):
        if d not in cases:
            continue
        for t in (f"cell_{nm}", f"{nm}_transition", f"{nm}_power"):
            tabs[t] = [[None] * m for _ in range(n)]
    for p in points:
        tag, nm = p["tag"], ("rise" if p["dir"] else "fall")
        dl, tr, ve = meas.get(f"dl{tag}"), meas.get(f"tr{tag}"), meas.get(f"ve{tag}")
        where = f"{cc.name} {corner} arc {arc.key} {nm} slew {slews[p['i']]} ns load {loads[p['j']]} pF"
        if any(x is None or not math.isfinite(x) for x in (dl, tr, ve)):
            raise CharError(f"{where}: measurement failed (delay={dl}, transition={tr}, end level={ve})")
        want = V if p["dir"] else 0.0
        if abs(ve - want) > LEVEL_TOL * V:
            raise CharError(f"{where}: output ended at {ve:.3f} V, expected {want:.2f} V (window too short?)")
        if dl <= 0 or tr <= 0:
            raise CharError(f"{where}: non-positive delay {dl} / transition {tr}")
        e = meas.get(f"e{tag}", float("nan")) / max(1, p["nmoves"])
        if not math.isfinite(e):
            raise CharError(f"{where}: energy measurement failed")
        c = _q(meas, f"c{tag}")
        if math.isfinite(c):
            tabs["_cap"][p["pin_dir"]].append((p["i"], abs(c) / (V / 2) * 1e12))
        own = tabs["_cases"].setdefault(p["case"], {})
        for t, v in ((f"cell_{nm}", dl * 1e9), (f"{nm}_transition", tr * 1e9), (f"{nm}_power", e * 1e12)):
            old = tabs[t][p["i"]][p["j"]]
            tabs[t][p["i"]][p["j"]] = v if old is None else max(old, v)
            own.setdefault(t, [[None] * m for _ in range(n)])[p["i"]][p["j"]] = v
    return tabs


def _close(a, b) -> bool:
    """Two cases' tables agree where both have one (CLUSTER_REL of the larger, plus CLUSTER_ABS
    in the table's unit)."""
    for t, rows in a.items():
        if t not in b:
            continue
        ab = CLUSTER_ABS["power" if t.endswith("power") else "time"]
        for ra, rb in zip(rows, b[t]):
            for x, y in zip(ra, rb):
                if abs(x - y) > CLUSTER_REL * max(abs(x), abs(y)) + ab:
                    return False
    return True


def _cover(mine: list[str], others: list[str]) -> str:
    """A `when` true in every state of `mine` and in none of `others` (states as `when`s of
    literals): the literals they share, if that excludes the others, else their disjunction."""
    sets = [set(w.split("&")) for w in mine]
    common = set.intersection(*sets)
    order = mine[0].split("&")
    cube = [x for x in order if x in common]
    if cube and not any(set(cube) <= set(o.split("&")) for o in others):
        return "&".join(cube)
    if len(mine) == 1:
        return mine[0]
    return " | ".join(f"({w})" for w in mine)


def arc_groups(arc: dict) -> list[dict]:
    """The timing groups an arc's result becomes.  A case is a state of the other inputs and the
    stored bit (the arc's pin excluded: one state may give an output rise for one edge of the pin
    and a fall for the other).  Cases whose tables agree within the cluster tolerance share a
    group that holds the worst of them; where one group would hold cases further apart, the arc
    splits into groups whose `when`s separate them (a power or timing tool then takes each case's
    own numbers, and without case analysis the worst)."""
    cases = arc["tables"].get("_cases") or {}
    plain = {k: v for k, v in arc["tables"].items() if not k.startswith("_")}
    clusters: list = []
    for w in sorted(cases):
        for c in clusters:
            if all(_close(cases[w], cases[x]) for x in c):
                c.append(w)
                break
        else:
            clusters.append([w])
    if len(clusters) <= 1:
        return [dict(arc, tables=plain)]
    out = []
    for c in clusters:
        tabs = {}
        for t in plain:
            have = [cases[w][t] for w in c if t in cases[w]]
            if have:
                tabs[t] = [[max(h[i][j] for h in have) for j in range(len(have[0][i]))] for i in range(len(have[0]))]
        out.append(dict(arc, when=_cover(c, [w for w in cases if w not in c]), tables=tabs, cases=len(c)))
    return out


# ------------------------------------------------------------------------------------------------
# input pins: capacitance and internal energy of every edge, in every state
# ------------------------------------------------------------------------------------------------
def pin_deck(cc: S.CharCell, corner: str, pin: str, slews, loads, scale=1.0, only=None, states=None, key=0):
    """The edges of an input pin, at each table slew: `states` (default every state the cell can
    rest in) visited in turn, the pin flipped in each (measured); `key` tells this deck's tags
    apart from the pin's other decks'.  Each measured edge gives the pin's charge to its 50 %
    point (capacitance) and, where it moves no output, its internal energy (the pin's own
    internal_power, keyed by the state's `when`: the other inputs and the stored bit); an edge
    that moves an output is charged through the output's tables (gtl/liberty.py writes 0 here).
    plan_cell() gives each state a deck of its own (pin_states())."""
    model = S.Model(cc)
    goals = []
    for st in (states if states is not None else model.stable_states()):
        a = model.flip(st, pin)
        if a.iq is None:
            continue
        goals.append((st, pin))
    if not goals:
        raise CharError(f"{cc.name}: no state to toggle {pin} in")
    b = Bench(cc, corner, f"{cc.name} {corner} pin {pin}", params=dict(s=slews[0] * 1e-9), scale=scale)
    steps, _ = plan(model, goals)
    dflt = slew_index()[DEFAULT_SLEW_INDEX] * 1e-9
    tstop = b.schedule(steps, lambda st: Lin(0, s=1) if st.measured else dflt, SETTLE_MIN[corner])
    edges, init = _sources(b, steps, {pin: "s"}, model.initial(), skip=(pin,))
    # the pin's own edges: the measured ones at the swept slew, the others (walking between
    # states) at the default slew
    pe = []
    k = 0
    for st in steps:
        if pin in st.flips:
            pe.append((edges[pin][k][0], edges[pin][k][1], "s" if st.measured else dflt))
            k += 1
    b.lines.append(b.pwl(f"V{pin}", f"{pin.lower()}_src", init[pin], pe))
    b.lines.append(f"Vm {pin.lower()}_src {pin.lower()} 0")
    b.charge_meter("Vm")
    b.instance({}, {o: loads[0] for o in cc.outputs})
    points = []
    msteps = [(m, st) for m, st in enumerate(steps) if st.measured]
    walk = _walk(model, steps)
    for i, s in enumerate(slews):
        if only is not None and f"{i}" not in only:
            continue
        ms, wins = [], []
        pv = dict(s=s * 1e-9)
        for m, st in msteps:
            before, after = walk[id(st)]
            d = after.inp[model.inputs.index(pin)]
            tag = f"{i}_{key}_{m}"
            ts, te = st.t0.eval(pv), st.t1.eval(pv)
            t50 = ts + EDGE_LEAD + u50(corner, d) * s * 1e-9
            ms += _charge(f"c{tag}", "Vm", ts, t50)
            if not st.moves:
                wins.append(b.window(tag, ts, t50, te, model.outputs(after), {o: loads[0] for o in cc.outputs}))
            points.append(dict(i=i, dir=d, tag=tag, moves=bool(st.moves),
                               when=model.state_when(before, pin)))
        b.point(pv, ms, tstop.eval(pv), wins)
    return b.text(), points, b.post()


def reduce_pin(cc, corner, pin, points, meas, slews) -> dict:
    """Capacitance samples and the pin's internal-power groups: {when: {'rise': [per slew] or
    None (charged through an output, or no such state), 'fall': ...}} and a default group (the
    mean over the states, an edge charged through an output counting 0)."""
    V = LIB_CORNERS[corner]["vdd"]
    cap = {1: [], 0: []}
    groups: dict = {}
    for p in points:
        c = _q(meas, f"c{p['tag']}")
        if not math.isfinite(c):
            raise CharError(f"{cc.name} {corner} pin {pin}: capacitance measurement failed ({p['tag']})")
        cap[p["dir"]].append((p["i"], abs(c) / (V / 2) * 1e12))
        g = groups.setdefault(p["when"], {"rise": None, "fall": None})
        key = "rise" if p["dir"] else "fall"
        if p["moves"]:
            continue
        e = meas.get(f"e{p['tag']}")
        if e is None or not math.isfinite(e):
            raise CharError(f"{cc.name} {corner} pin {pin}: energy measurement failed ({p['tag']})")
        if g[key] is None:
            g[key] = [None] * len(slews)
        g[key][p["i"]] = e * 1e12
    out = dict(cap_rise=cap[1], cap_fall=cap[0])
    if any(g["rise"] or g["fall"] for g in groups.values()):
        out["power_groups"] = {w: g for w, g in sorted(groups.items())}
        out["power_default"] = {k: [sum((g[k][i] if g[k] else 0.0) for g in groups.values()) / len(groups)
                                    for i in range(len(slews))] for k in ("rise", "fall")}
    return out


# ------------------------------------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------------------------------------
def leak_deck(cc: S.CharCell, corner: str):
    """One transient through every state the cell can rest in, each held LEAK_DWELL (Gear steps
    up to LEAK_TMAX): the mean supply power over the last LEAK_AVG (VDD x I(VDD) plus what the
    input sources deliver: gate leakage) must agree with the LEAK_AVG before within LEAK_SETTLED."""
    model = S.Model(cc)
    b = Bench(cc, corner, f"{cc.name} {corner} leakage")
    states = model.stable_states()
    st = model.initial()
    steps: list[Step] = []
    visits = []
    for goal in states:
        for p in model.path(st, goal):
            nxt = model.flip(st, p)
            steps.append(Step([p], False, _moves(model, st, nxt)))
            st = nxt
        steps.append(Step([], True, {}))        # dwell
        visits.append((goal, steps[-1]))
    dflt = slew_index()[DEFAULT_SLEW_INDEX] * 1e-9
    tstop = b.schedule(steps, lambda s: dflt, SETTLE_MIN[corner])
    _sources(b, steps, {}, model.initial())
    loads = {o: load_index(cc.kit_ref)[0] for o in cc.outputs}
    nodes = {}
    for p in model.inputs:
        b.lines.append(f"Vi_{p} {p.lower()} {p.lower()}_i 0")
        nodes[p] = f"{p.lower()}_i"
    b.instance(nodes, loads)
    b.tmax = LEAK_TMAX
    ms = []
    for n, (goal, s) in enumerate(visits):
        e = s.t1.eval({})
        for w, (a, z) in (("", (e - LEAK_AVG, e)), ("p", (e - 2 * LEAK_AVG, e - LEAK_AVG))):
            ms.append(f"ld{w}{n} AVG i(Vddm) FROM={fmt(a)} TO={fmt(z)}")
            for p in model.inputs:
                ms.append(f"li{w}{n}_{p.lower()} AVG i(Vi_{p}) FROM={fmt(a)} TO={fmt(z)}")
        for o in cc.outputs:
            ms.append(f"lv{n}_{o.lower()} FIND v({o.lower()}) AT={fmt(e)}")
    b.point({}, ms, tstop.eval({}))
    return b.text(abstol="1e-15"), visits


def reduce_leak(cc, corner, visits, meas) -> list:
    V = LIB_CORNERS[corner]["vdd"]
    model = S.Model(cc)
    out = []
    for n, (goal, _) in enumerate(visits):
        pw = {}
        for w in ("", "p"):
            idd = meas.get(f"ld{w}{n}")
            if idd is None or not math.isfinite(idd):
                raise CharError(f"{cc.name} {corner} leakage state {n}: measurement failed")
            pw[w] = V * idd
            for p, v in zip(model.inputs, goal.inp):
                # an input at VDD: its source delivers V * (the current it sends into the cell)
                pw[w] += (v * V) * meas.get(f"li{w}{n}_{p.lower()}", 0.0)
        if abs(pw[""] - pw["p"]) > LEAK_SETTLED * abs(pw[""]):
            raise CharError(f"{cc.name} {corner} leakage state {goal}: not settled after {LEAK_DWELL * 1e6:g} us "
                            f"({pw['p'] * 1e12:.4g} then {pw[''] * 1e12:.4g} pW)")
        exp = model.outputs(goal)
        for o in cc.outputs:
            got = meas.get(f"lv{n}_{o.lower()}")
            if exp[o] is not None and (got is None or abs(got - exp[o] * V) > LEVEL_TOL * V):
                raise CharError(f"{cc.name} {corner} leakage state {goal}: {o} at {got} V, model says {exp[o]}")
        out.append(dict(when=model.state_when(goal), value=pw[""] * 1e12))   # pW
    return out


# ------------------------------------------------------------------------------------------------
# one cell at one corner
# ------------------------------------------------------------------------------------------------
def plan_cell(cc: S.CharCell, corner: str, drive=None):
    """The cell's jobs (run_jobs): one deck per arc, per input pin, and the leakage deck."""
    slews = list(slew_index())
    loads = list(load_index(cc.kit_ref, drive))
    model = S.Model(cc)
    arcs = S.arcs(model)
    jobs_ = []
    for a in arcs:
        tag = f"{cc.name}/{corner}/arc/{a.key}"
        if sum(len(v) for v in a.cases.values()) <= ARC_SPLIT:
            jobs_.append(arc_job(cc, corner, a, slews, loads, tag))
        else:       # many cases: a deck per slew row, so that the rows run side by side
            for i in range(len(slews)):
                jobs_.append(arc_job(cc, corner, a, slews, loads, f"{tag}/s{i}",
                                     only={f"{i}{j}" for j in range(len(loads))}))
    for p in cc.inputs:
        for k, st in enumerate(pin_states(model, p)):
            jobs_.append(dict(tag=f"{cc.name}/{corner}/pin/{p}/{model.state_when(st)}", kind="pin", obj=p,
                              build=lambda sc, pts=None, p=p, st=st, k=k:
                              _pin_job(cc, corner, p, slews, loads, sc, pts, st, k)))
    jobs_.append(dict(tag=f"{cc.name}/{corner}/leak", kind="leak", obj=None,
                      build=lambda sc, pts=None: _leak_job(cc, corner)))
    return dict(cell=cc, corner=corner, slews=slews, loads=loads, arcs=arcs, jobs=jobs_)


def arc_job(cc, corner, arc, slews, loads, tag, only=None) -> dict:
    """A run_jobs() job for one arc's deck (all points, or the set `only` of "ij" names)."""
    def build(sc, pts=None):
        sel = pts if only is None else (set(only) if pts is None else set(only) & set(pts))
        txt, points, post = arc_deck(cc, corner, arc, slews, loads, only=sel, scale=sc)
        return txt, post, points
    return dict(tag=tag, kind="arc", obj=arc, build=build)


def pin_states(model: S.Model, pin: str) -> list:
    """The states in which `pin` can be flipped (each measured on a fresh instance: the nodes that
    float in a state, between stacked transistors, keep what the way there left them, and a walk
    through every state in one run measured some edges 1-2 fJ away from a fresh instance brought
    in by the shortest input sequence from power-up)."""
    out = [st for st in model.stable_states() if model.flip(st, pin).iq is not None]
    if not out:
        raise CharError(f"{model.cc.name}: no state to toggle {pin} in")
    return out


def _pin_job(cc, corner, p, slews, loads, sc, only, st, k):
    txt, pts, post = pin_deck(cc, corner, p, slews, loads, scale=sc, only=only, states=[st], key=k)
    return txt, post, pts


def _leak_job(cc, corner):
    txt, visits = leak_deck(cc, corner)
    return txt, None, visits


def reduce_cell(pl, res_: dict) -> dict:
    """res_: run_jobs() output for the plan's jobs."""
    cc, corner, slews, loads = pl["cell"], pl["corner"], pl["slews"], pl["loads"]
    model = S.Model(cc)
    res = dict(cell=cc.name, corner=corner, vdd=LIB_CORNERS[corner]["vdd"], temp=LIB_CORNERS[corner]["temp"],
               slews=slews, loads=loads, area=cc.area, pins=cc.pins, functions=cc.functions, seq=cc.seq,
               footprint=cc.footprint, kit_ref=cc.kit_ref, arcs=[], pin_data={}, leakage=[],
               clock_pins=sorted(S.clock_pins(model) | set(getattr(cc, "clock_pins", set()))))
    arcs: dict = {}
    pins: dict = {}
    for j in pl["jobs"]:
        m, extra = res_[j["tag"]]
        obj = j["obj"]
        if j["kind"] == "arc":          # (an arc may come in several decks, one per slew row)
            meas, pts = arcs.setdefault(obj.key, (obj, {}, []))[1:]
            meas.update(m)
            pts += extra
        elif j["kind"] == "pin":        # (a pin comes in a deck per state)
            meas, pts = pins.setdefault(obj, ({}, []))
            meas.update(m)
            pts += extra
        else:
            res["leakage"] = reduce_leak(cc, corner, extra, m)
    for p, (meas, pts) in pins.items():
        res["pin_data"][p] = reduce_pin(cc, corner, p, pts, meas, slews)
    for obj, meas, pts in arcs.values():
        t = reduce_arc(cc, corner, obj, pts, meas, slews, loads)
        cap = t.pop("_cap")
        for n, g in enumerate(arc_groups(dict(pin=obj.pin, out=obj.out, timing_type=obj.ttype, sense=obj.sense,
                                                when=obj.when, key=obj.key, tables=t))):
            g["tables"]["_cap"] = cap if n == 0 else {1: [], 0: []}
            res["arcs"].append(g)
    # input capacitance: every measurement of a pin's input charge (its pin decks, every state, at
    # the smallest load, and every point of every arc it drives); value = the middle of their span
    # at the typical slew (DEFAULT_SLEW_INDEX: the charge to 50 % grows with the slew, by up to
    # 15 % over the table; the middle keeps every state nearest, where a median of a pin whose
    # states fall in two groups, a scan pin with SCE low or high, lands on either), range = their
    # span over every slew
    for p, d in res["pin_data"].items():
        cr, cf = list(d.pop("cap_rise")), list(d.pop("cap_fall"))
        for a in res["arcs"]:
            if a["pin"] == p and "_cap" in a["tables"]:
                cr += a["tables"]["_cap"][1]
                cf += a["tables"]["_cap"][0]
        for k, v in (("rise", cr), ("fall", cf)):
            d[f"{k}_capacitance_range"] = [min(x for _, x in v), max(x for _, x in v)]
            typ = [x for i, x in v if i == DEFAULT_SLEW_INDEX]
            d[f"{k}_capacitance"] = 0.5 * (min(typ) + max(typ))
        d["capacitance"] = 0.5 * (d["rise_capacitance"] + d["fall_capacitance"])
    for a in res["arcs"]:
        a["tables"].pop("_cap", None)
    vals = [x["value"] for x in res["leakage"]]
    res["cell_leakage_power"] = sum(vals) / len(vals) if vals else 0.0
    return res


def characterise(cells: list[S.CharCell], corner: str, seq=True, drives=None, label=None) -> dict:
    """Characterise `cells` at `corner`; returns {cell: result dict}."""
    label = label or f"char {corner}"
    drives = drives or {}
    plans = [plan_cell(c, corner, drives.get(c.name)) for c in cells]
    jobs_ = [j for pl in plans for j in pl["jobs"]]
    print(f"[{label}] {len(cells)} cell(s), {len(jobs_)} table decks, {jobs()} job(s)", flush=True)
    res_ = run_jobs(jobs_, label)
    out = {pl["cell"].name: reduce_cell(pl, res_) for pl in plans}
    seq_cells = [c for c in cells if c.seq]
    if seq and seq_cells:
        from . import char_seq
        cons = char_seq.constraints(seq_cells, corner, {c.name: out[c.name] for c in seq_cells}, label)
        for n, v in cons.items():
            out[n]["constraints"] = v
    return out


def save(res: dict, outdir: Path = OUT):
    for n, r in res.items():
        _atomic_json(outdir / r["corner"] / f"{n}.json", r)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--corner", default="tt25", choices=sorted(LIB_CORNERS))
    ap.add_argument("--kit", action="store_true", help="cells are kit cells (kit schematic netlists)")
    ap.add_argument("--no-seq", action="store_true", help="skip sequential constraints")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        if a.kit:
            ccs = [S.kit_cell(n) for n in a.cells]
            drives = {}
        else:
            from . import cells as C
            ccs, drives = [], {}
            for n in a.cells:
                c = C.get(n)
                net = c.build / f"{c.name}.pex.spice"
                if not net.is_file():
                    raise CharError(f"{n}: extracted netlist {net} missing (run `make pex`)")
                ccs.append(S.from_cell(c, net))
                drives[n] = c.drive
        t0 = time.time()
        res = characterise(ccs, a.corner, seq=not a.no_seq, drives=drives)
        save(res, Path(a.out))
        print(f"[char {a.corner}] done in {time.time() - t0:.0f}s -> {a.out}/{a.corner}/")
    except (CharError, S.CharSpecError, spice.SpiceError) as e:
        print(f"char: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
