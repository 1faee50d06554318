"""Events: every input edge from every state a cell can be in (gtl/libbench/logic.py), simulated on
the extracted netlist at table points and off them, and measured:

  * each output that moves: delay (input 50 % -> output 50 %), transition (20-80 %), direction;
  * energy: the mean of what VDD delivers and what VSS takes back over the event (the Liberty's
    internal energy as our library states it, gtl/char.py; the kit's tables are balanced the same
    way), each less its leakage before and after the edge and less the energy that charges
    (VDD) or discharges (VSS) the ideal load of each output, VDD x C_L x the output's actual swing,
    so that an output still settling at the end of the window costs nothing that is not internal.
    Either rail alone books the gate charge an input edge pushes into it on one edge and takes
    back on the other (gtl_inv_1 at tt25, 0.3 pF: VDD alone +6.03 / -0.64 fJ for Y rise / fall);
    their mean cancels it; over a rise and a fall all three agree (5.39 fJ).  The energy the input
    source delivers is recorded apart (input_energy), not compared (a tool books the input net's
    1/2 C V^2 per edge with the pin's capacitance);
  * input capacitance: the charge the input source delivers from the start of its edge to its 50 %
    point, over VDD/2 (the definition the Liberty's header states for the pin capacitance);
  * the output levels at the end of the window: each within 2 % of the rail the logic model says
    (else the bench itself is wrong, and it stops naming the cell, event and point).

A fresh instance is brought into the event's state by the shortest input sequence from its
start-up state (logic.path), one toggle every STEP with a fast edge, then left quiet for QUIET
before the measured edge.
"""
from __future__ import annotations

import numpy as np

from .. import corners as K
from . import sim

STEP = 0.6e-9         # preamble: one toggle per STEP (x SS_STRETCH at a slow corner)
PRE_SLEW = 0.05e-9    # preamble edges (20-80 %)
QUIET = 1.0e-9        # quiet time before the measured edge (x SS_STRETCH)
SETTLE = 1.5e-9       # quiet time after the edge and the output's own settling
TAU_PER_PF = 30e-9    # output settling time per pF of load per unit drive (~7 RC of a drive-1 cell)
SS_STRETCH = 1.8      # ... longer at a slow corner
LEVEL_TOL = 0.02      # end-of-window output within 2 % of its rail
GRID = [(0, 0), (0, 6), (3, 3), (6, 6)]   # (slew, load) table indices every moving event is run at


def stretch(corner: str) -> float:
    return SS_STRETCH if K.corner(corner).mos.endswith("ss") else 1.0


def settle_time(corner: str, load: float, drive: int) -> float:
    return stretch(corner) * (SETTLE + TAU_PER_PF * load * 1e12 / max(1, drive))


def build_instance(logic, corner: str, ev, slew: float, load: float, drive: int) -> dict:
    """The waveforms of one instance: preamble to ev.state, then ev's edge at `slew`."""
    vdd = K.corner(corner).vdd
    waves = {p: sim.Wave(corner, vdd, 0) for p in logic.inputs}
    t = 0.3e-9
    for pin, val in logic.path(ev.state):
        t += STEP * stretch(corner)
        waves[pin].ramp(t, val, PRE_SLEW)
    t += max(QUIET * stretch(corner), settle_time(corner, load, drive))   # the preamble's loads settle too
    t0 = t + 0.02e-9
    t50 = t0 + sim.u50(corner, ev.rise) * slew
    start = waves[ev.pin].edge(t50, ev.rise, slew)
    tend = start + sim.edge_len(corner, ev.rise, slew) + settle_time(corner, load, drive)
    loads = {o: load for o in logic.outputs}
    return {"wave": {p: w.text() for p, w in waves.items()}, "load": loads,
            "m": {"pin": ev.pin, "rise": ev.rise, "t0": start, "t50": t50, "tend": tend,
                  "moves": ev.moves, "final": logic.out(ev.after), "vdd": vdd, "load_of": loads}}


def measure(data: dict, m: dict) -> dict:
    """The measurements of one event's run (see the module docstring); m = build_instance()['m']."""
    t = data["time"]
    T = float(t[-1])
    vdd, p = m["vdd"], m["pin"]
    vin = data[f"v({p})"]
    iin = data[f"i(vi_{p})"]
    pin_e = -vin * iin                       # the input source's power, recorded apart
    res = {"delay": {}, "trans": {}, "dir": {}, "level": {}}
    # levels at the end and the moves seen
    for o, want in m["final"].items():
        vo = data[f"v({o})"]
        end = float(vo[-1]) / vdd
        res["level"][o] = end
        if abs(end - want) > LEVEL_TOL:
            res.setdefault("bad", []).append(f"{o} ends at {end:.3f} VDD, the model says {want}")
    t0, t50 = m["t0"], m["t50"]
    for o in m["final"]:
        vo = data[f"v({o})"] / vdd
        v_before = float(np.interp(t0, t, vo))
        end = float(vo[-1])
        if abs(end - v_before) < 0.5:
            continue
        rise = int(end > v_before)
        to = sim.cross(t, vo, 0.5, rise, after=t0)
        a = sim.cross(t, vo, 0.2 if rise else 0.8, rise, after=t0, last=False)
        b = sim.cross(t, vo, 0.8 if rise else 0.2, rise, after=t0, last=True)
        res["delay"][o] = to - t50
        res["trans"][o] = b - a
        res["dir"][o] = 1 if rise else -1
    # energy, drawn from VDD (less what charges rising loads) and returned through VSS (less
    # what discharges falling loads), each less its leakage before and after; their mean
    ws = t0 - 0.1e-9
    rails = {}
    for rail, src, sgn in (("vdd", "i(vs)", -1.0), ("vss", "i(vg)", 1.0)):
        pw = sgn * vdd * data[src]
        load_e = 0.0
        pcorr = pw.copy()
        for o in m["final"]:
            vo = data[f"v({o})"]
            cl = m["load_of"][o]
            dv = float(np.interp(T, t, vo)) - float(np.interp(ws, t, vo))
            slope = np.gradient(vo, t)
            if rail == "vdd":
                load_e += vdd * cl * max(0.0, dv)
                pcorr = pcorr - vdd * cl * np.maximum(slope, 0.0)
            else:
                load_e += vdd * cl * max(0.0, -dv)
                pcorr = pcorr + vdd * cl * np.minimum(slope, 0.0)
        pre = sim.mean(t, pw, t0 - 0.6e-9, t0 - 0.1e-9)
        post = sim.mean(t, pcorr, T - 0.3e-9, T)
        rails[rail] = sim.integral(t, pw, ws, T) - pre * (t50 - ws) - post * (T - t50) - load_e
        res[f"leak_{rail}"] = [pre, post]
    res["energy"] = 0.5 * (rails["vdd"] + rails["vss"])
    res["energy_rails"] = rails
    res["input_energy"] = sim.integral(t, pin_e, ws, T)
    # input capacitance: charge from the edge start to the 50 % point over VDD/2
    q = sim.integral(t, -iin, t0, t50)
    res["cap"] = (q if m["rise"] else -q) / (vdd / 2)
    return res


def plan_points(index_1: list, index_2: list, off: list, neighbours: bool):
    """Table points [(slew, load, tag)]: the grid points GRID, the off-grid points `off`, and (with
    neighbours) the four grid points around each off-grid point (for the bench's own interpolation
    error)."""
    pts = []
    for i, j in GRID:
        pts.append((index_1[i], index_2[j], f"g{i}{j}"))
    for n, (s, c) in enumerate(off):
        pts.append((s, c, f"o{n}"))
        if neighbours:
            i = max(0, min(len(index_1) - 2, int(np.searchsorted(index_1, s)) - 1))
            j = max(0, min(len(index_2) - 2, int(np.searchsorted(index_2, c)) - 1))
            for a in (i, i + 1):
                for b in (j, j + 1):
                    pts.append((index_1[a], index_2[b], f"g{a}{b}"))
    seen, uniq = set(), []
    for p in pts:
        if p[2] not in seen:
            seen.add(p[2])
            uniq.append(p)
    return uniq

