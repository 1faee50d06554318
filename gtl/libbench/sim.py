"""The bench's own stimulus, deck writer and waveform measurements (ngspice through gtl/spice.py,
the project's runner of the kit's .spiceinit; nothing from gtl/char*.py).

Stimulus: a driver-shaped edge.  The shape is that of the second of two kit-device inverters
(sg13_lv_nmos / sg13_lv_pmos, 0.5 / 0.8 um then 1.0 / 1.6 um, the second driving 30 fF, a ramp into
the first), at the corner being checked, normalised so that its 20-80 % time is 1 and stretched to
the slew asked.
A pulse of 50 %-50 % width W is a leading edge that turns around: the trailing edge starts from the
level the leading edge has reached and follows the trailing shape from there, so a pulse narrower
than its edges is a real (triangular) driver pulse, as a gate driving the pin would make it.

Deck: one instance of the cell's extracted netlist with its own supply sources (VDD and a 0 V
source in VSS), input sources and loads (several instances in one deck share every time step and
cost more than their separate runs).  Runs are cached by the SHA-256 of the deck, the kit model files and the bench's simulating code
(sim.py, events.py, search.py, logic.py).
"""
from __future__ import annotations

import hashlib
import json
import os
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import corners as K
from .. import spice
from ..env import BUILD, kit_path

CACHE = BUILD / "libbench" / "cache"
HERE = Path(__file__).resolve()


class BenchError(RuntimeError):
    pass


def fmt(x: float) -> str:
    return f"{x:.7g}"


# ------------------------------------------------------------------------------------------------
# edge shape
# ------------------------------------------------------------------------------------------------
CHAIN = """* libbench edge shape: two inverters, the second driving 30 fF
{models}.temp {temp}
.option reltol=1e-4
Vs vdd 0 {vdd}
Vi a 0 pwl(0 0 0.2n 0 0.26n {vdd} 3n {vdd} 3.06n 0)
XN1 b a 0 0 sg13_lv_nmos w=0.5u l=0.13u
XP1 b a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XN2 c b 0 0 sg13_lv_nmos w=1.0u l=0.13u
XP2 c b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
C1 c 0 30f
.control
set wr_singlescale
tran 0.2p 6n
wrdata shape.txt v(c)
.endc
.end
"""


@lru_cache(maxsize=None)
def shape(corner: str) -> dict:
    """{'r': (u, v), 'f': (u, v)}: u in 20-80 % units from the start of the edge, v 0..1 (rise up,
    fall down), 17 points, first v exactly 0 (1) and last exactly 1 (0)."""
    c = K.corner(corner)
    deck = CHAIN.format(models=spice.model_lines(c.mos), temp=c.temp, vdd=c.vdd)
    f = CACHE / f"shape_{digest(deck)}.json"
    if f.is_file():
        d = json.loads(f.read_text())
        return {k: (np.array(v[0]), np.array(v[1])) for k, v in d.items()}
    r = spice.run(deck, tag=f"libbench edge shape {corner}")
    d = r["data"]["shape.txt"]
    t, v = d[:, 0], d[:, 1] / c.vdd
    out = {}
    # c follows Vi: it rises on Vi's rise (before 2.9 ns) and falls on its fall
    for name, sl in (("r", t < 2.9e-9), ("f", t >= 2.9e-9)):
        tt, vv = t[sl], v[sl]
        w = vv if name == "r" else 1 - vv
        w = np.maximum.accumulate(np.clip(w, 0.0, 1.0))     # the first stage's Miller kick removed
        i0 = int(np.argmax(w > 0.002))
        i1 = int(np.argmax(w > 0.998))
        tt, w = tt[i0:i1 + 1], w[i0:i1 + 1]
        t20, t80 = np.interp(0.2, w, tt), np.interp(0.8, w, tt)
        u = (tt - tt[0]) / (t80 - t20)
        ws = np.concatenate([np.linspace(w[0], 0.05, 3, endpoint=False), np.linspace(0.05, 0.95, 10, endpoint=False),
                             np.linspace(0.95, w[-1], 4)])
        us = np.interp(ws, w, u)
        ws = (ws - ws[0]) / (ws[-1] - ws[0])
        out[name] = (us, ws if name == "r" else 1 - ws)
    _atomic(f, json.dumps({k: [list(map(float, a)), list(map(float, b))] for k, (a, b) in out.items()}))
    return out


def _u_at(corner: str, rise: int, level: float) -> float:
    """Shape time (20-80 % units) at which the edge reaches `level` (fraction of the swing)."""
    u, v = shape(corner)["r" if rise else "f"]
    w = v if rise else 1 - v
    return float(np.interp(level if rise else 1 - level, w, u))


def u50(corner: str, rise: int) -> float:
    return _u_at(corner, rise, 0.5)


def edge_len(corner: str, rise: int, slew: float) -> float:
    return float(shape(corner)["r" if rise else "f"][0][-1]) * slew


class Wave:
    """A piecewise-linear pin waveform built from edges; .points -> [(t, v)]."""

    def __init__(self, corner: str, vdd: float, v0: int):
        self.corner, self.vdd, self.level = corner, vdd, v0
        self.pts = [(0.0, v0 * vdd)]

    def ramp(self, t50: float, rise: int, slew: float):
        """A linear edge (20-80 % = slew) whose 50 % point is at t50: the set-up edges, whose shape
        nothing measures (two breakpoints instead of the shaped edge's many keep the runs short)."""
        if rise == self.level:
            raise BenchError(f"edge to {rise} from level {self.level}")
        t0 = t50 - slew / 1.2
        if t0 <= self.pts[-1][0]:
            raise BenchError(f"edge at {t50:.4g} s overlaps the previous one at {self.pts[-1][0]:.4g} s")
        self.pts += [(t0, self.pts[-1][1]), (t0 + slew / 0.6, rise * self.vdd)]
        self.level = rise

    def edge(self, t50: float, rise: int, slew: float) -> float:
        """A full edge whose 50 % point is at t50; returns the time the edge starts."""
        if rise == self.level:
            raise BenchError(f"edge to {rise} from level {self.level}")
        u, v = shape(self.corner)["r" if rise else "f"]
        t0 = t50 - u50(self.corner, rise) * slew
        if t0 <= self.pts[-1][0]:
            raise BenchError(f"edge at {t50:.4g} s overlaps the previous one at {self.pts[-1][0]:.4g} s")
        self.pts.append((t0, self.pts[-1][1]))
        self.pts += [(t0 + a * slew, b * self.vdd) for a, b in zip(u[1:], v[1:])]
        self.level = rise
        return t0

    def pulse(self, t50: float, rise: int, width: float, slew: float, slew2: float | None = None) -> float:
        """A pulse: leading edge (50 % at t50) and a trailing edge whose 50 % point is `width`
        later; where the edges would overlap the leading one turns around.  Returns the start."""
        slew2 = slew if slew2 is None else slew2
        if rise == self.level:
            raise BenchError(f"pulse to {rise} from level {self.level}")
        c = self.corner
        ul, vl = shape(c)["r" if rise else "f"]
        ut, vt = shape(c)["f" if rise else "r"]
        wl = vl if rise else 1 - vl          # progress 0..1 of each edge
        wt = 1 - vt if rise else vt
        t0 = t50 - u50(c, rise) * slew
        tend = t0 + ul[-1] * slew

        def trailing(tb):
            """progress p reached at the turn tb, the trailing edge's shape time at that level, and
            the 50 % time of the trailing edge."""
            p = float(np.interp((tb - t0) / slew, ul, wl)) if tb < tend else 1.0
            up = float(np.interp(1 - p, wt, ut))        # trailing progress already 'used'
            u50t = float(np.interp(0.5, wt, ut))
            return p, up, tb + (u50t - up) * slew2

        lo, hi = t50, max(tend, t50 + width) + 1e-15
        if trailing(hi)[2] < t50 + width:
            hi = t50 + width             # edges apart: the trailing edge starts after the full edge
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            if trailing(mid)[2] < t50 + width:
                lo = mid
            else:
                hi = mid
        tb = hi
        p, up, _ = trailing(tb)
        if t0 <= self.pts[-1][0]:
            raise BenchError(f"pulse at {t50:.4g} s overlaps the previous edge")
        self.pts.append((t0, self.pts[-1][1]))
        lead = [(t0 + a * slew, b) for a, b in zip(ul[1:], wl[1:]) if t0 + a * slew < tb]
        for t, w in lead:
            self.pts.append((t, (w if rise else 1 - w) * self.vdd))
        lv = (p if rise else 1 - p) * self.vdd
        self.pts.append((tb, lv))
        for a, w in zip(ut, wt):
            if a > up:
                prog = w
                val = (1 - prog) if rise else prog
                self.pts.append((tb + (a - up) * slew2, val * self.vdd))
        self.pts[-1] = (self.pts[-1][0], (0 if rise else 1) * self.vdd)
        return t0

    def text(self) -> str:
        pts, last = [], -1.0
        for t, v in self.pts:
            if t <= last:
                t = last + 1e-15
            pts.append(f"{fmt(t)} {fmt(v)}")
            last = t
        return "pwl(" + " ".join(pts) + ")"


# ------------------------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _kit_print() -> str:
    h = hashlib.sha256()
    for rel in ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                "libs.tech/ngspice/.spiceinit"):
        h.update(kit_path(rel).read_bytes())
    for name in ("sim.py", "events.py", "search.py", "logic.py"):    # what makes and measures a run
        h.update((HERE.parent / name).read_bytes())
    return h.hexdigest()


def digest(text: str) -> str:
    return hashlib.sha256((_kit_print() + "\n" + text).encode()).hexdigest()[:24]


def _atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".{os.getpid()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)


def ports(netlist: str, cell: str) -> list[str]:
    """The subcircuit's ports, in the order the extracted netlist declares them."""
    for line in netlist.splitlines():
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise BenchError(f"{cell}: no .subckt {cell} in its extracted netlist")


def deck(cell: str, pins: list[str], outputs: list[str], corner: str, inst: dict,
         tstop: float, tmax: float, options: str = "") -> str:
    """One instance, inst = {'wave': {pin: Wave text}, 'load': {out: C}}; `pins` are the
    subcircuit's ports in its own order (ports()), ending with VDD VSS.  Saved vectors: the inputs
    v(<pin>) and their sources' currents i(vi_<pin>), the outputs v(<out>), the supply currents
    i(vs) (VDD) and i(vg) (VSS, a 0 V source)."""
    c = K.corner(corner)
    nodes = ["vdd" if p == "VDD" else "vss" if p == "VSS" else p for p in pins]
    lines = [f"* libbench {cell} {corner}", spice.model_lines(c.mos).strip(), f".temp {c.temp}",
             f".option reltol=1e-3 {options}".strip(), f".include {cell}.spice",
             f"vs vdd 0 {c.vdd}", "vg vss 0 0", f"X1 {' '.join(nodes)} {cell}"]
    vecs = []
    for p, w in inst["wave"].items():
        lines.append(f"vi_{p} {p} 0 {w}")
        vecs += [f"v({p})", f"i(vi_{p})"]
    for o in outputs:
        lines.append(f"co_{o} {o} 0 {fmt(inst['load'][o])}")
        vecs.append(f"v({o})")
    vecs += ["i(vs)", "i(vg)"]
    lines += [".control", "set wr_singlescale", f"tran 1p {fmt(tstop)} 0 {fmt(tmax)}",
              f"wrdata wave.txt {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(cell: str, netlist: str, text: str, tag: str) -> dict:
    """Run a deck() on the cell's netlist -> {'time': t, '<vector>': values} (gtl/spice.py, the
    kit's .spiceinit, one ngspice thread)."""
    r = spice.run(text, files={f"{cell}.spice": netlist}, tag=f"libbench {tag}")
    names = next(ln.split()[2:] for ln in text.splitlines() if ln.startswith("wrdata "))
    arr = r["data"]["wave.txt"]
    if arr.shape[1] != len(names) + 1:
        raise BenchError(f"{tag}: {arr.shape[1]} columns written, {len(names) + 1} expected")
    return {"time": arr[:, 0], **{h: arr[:, i] for i, h in enumerate(names, start=1)}}


# ------------------------------------------------------------------------------------------------
# waveform measurements
# ------------------------------------------------------------------------------------------------
def cross(t, v, level: float, rise: int, after: float = 0.0, last: bool = False) -> float:
    """The first (or last) time after `after` at which v crosses `level` going up (rise) or down;
    NaN if it never does."""
    m = t >= after
    tt, vv = t[m], v[m]
    if len(tt) < 2:
        return float("nan")
    a = vv[:-1] - level
    b = vv[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rise else np.nonzero((a > 0) & (b <= 0))[0]
    if not len(idx):
        return float("nan")
    i = int(idx[-1] if last else idx[0])
    return float(tt[i] + (level - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1] (end points interpolated)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean(t, y, t0: float, t1: float) -> float:
    return integral(t, y, t0, t1) / (t1 - t0)
