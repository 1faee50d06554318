"""Timing constraints on the extracted netlist, each the smallest offset (or pulse width) at which
the cell still works, searched trial by trial (one ngspice run per trial, one instance):

  setup     the data pin x moves tau before the capturing clock edge;  the output must take the
            new value, its clock->output delay at most PUSHOUT above the delay with x long settled
  hold      x moves tau after the capturing edge;  the output must take the OLD value with the
            same push-out bound
  recovery  the clear is released tau before the capturing edge;  the output must take the data
            with the push-out bound
  removal   the clear is released tau after the capturing edge;  the output must stay cleared
            (within STILL x VDD of its rail over the whole window)
  mpw       a pulse of 50 %-50 % width tau on a clock or clear pin (a leading edge that turns
            around where the edges overlap, sim.Wave.pulse);  the output must move as a wide pulse
            moves it, with the push-out bound measured from the edge that triggers it, and end
            there (held after the pulse)

Search: from a passing offset (widened x2 until it passes) down to a failing one (widened x2), then
false position on the push-out where both ends have one, bisection otherwise, until the bracket
is RESOLUTION wide; the passing end is the constraint.  Counts bound everything (MAX_WIDEN,
MAX_TRIALS); a search that does not close is an error naming the cell, scenario and point.
"""
from __future__ import annotations

import itertools
import math

import numpy as np

from .. import corners as K
from . import sim

PUSHOUT = 0.10
STILL = 0.10
RESOLUTION = 2e-12
MAX_WIDEN = 8
MAX_TRIALS = 40
STEP = 0.6e-9         # set-up sequence: one toggle per STEP (x stretch at a slow corner)
PRE_SLEW = 0.05e-9
QUIET = 1.0e-9
AFTER = 1.5e-9        # simulated time after the last edge (plus the edge itself)


def _trial(sc: dict, tau: float) -> dict:
    """Run one trial of scenario sc at offset / width tau -> {'delay': s or nan, 'ok_level': bool,
    'still': bool}."""
    corner, vdd = sc["corner"], sc["vdd"]
    waves = {p: sim.Wave(corner, vdd, 0) for p in sc["inputs"]}
    t = 0.3e-9
    for pin, val in sc["path"]:
        t += STEP * sc["stretch"]
        waves[pin].ramp(t, val, PRE_SLEW)
    t += QUIET * sc["stretch"]
    kind = sc["kind"]
    cs, rs = sc["cslew"], sc["rslew"]
    x, xr = sc["x"], sc["x_rise"]
    lead = max(sim.edge_len(corner, 1, cs), sim.edge_len(corner, 1, rs)) + abs(tau) if kind != "mpw" else \
        sim.edge_len(corner, 1, cs)
    tc = t + lead + 0.05e-9
    if kind in ("setup", "recovery"):
        waves[x].edge(tc - tau, xr, cs)
        waves[sc["c"]].edge(tc, sc["c_rise"], rs)
        trig, last = tc, max(tc, tc - tau)
    elif kind in ("hold", "removal"):
        waves[sc["c"]].edge(tc, sc["c_rise"], rs)
        waves[x].edge(tc + tau, xr, cs)
        trig, last = tc, max(tc, tc + tau)
    else:  # mpw
        waves[x].pulse(tc, xr, tau, cs)
        trig = tc + (tau if sc["trigger"] == "trailing" else 0.0)
        last = tc + tau
    tstop = last + 2 * max(sim.edge_len(corner, 1, cs), sim.edge_len(corner, 1, rs)) + AFTER * sc["stretch"]
    inst = {"wave": {p: w.text() for p, w in waves.items()}, "load": {o: sc["load"] for o in sc["outputs"]}}
    text = sim.deck(sc["cell"], sc["ports"], sc["outputs"], corner, inst, tstop, 20e-12)
    data = sim.simulate(sc["cell"], sc["netlist"], text, sc["name"])
    tt = data["time"]
    vo = data[f"v({sc['out']})"] / vdd
    want = sc["out_final"]
    ok_level = abs(float(vo[-1]) - want) <= 0.1
    res = {"ok_level": ok_level, "delay": float("nan"), "still": False}
    if sc["criterion"] == "still":
        start = tc - 0.05e-9 - max(sim.edge_len(corner, 1, cs), sim.edge_len(corner, 1, rs)) - abs(tau)
        seg = vo[tt >= start]
        res["still"] = bool(np.all(np.abs(seg - want) <= STILL)) and ok_level
        return res
    rise = int(want == 1)
    tcross = sim.cross(tt, vo, 0.5, rise, after=trig - 2e-9, last=True)
    res["delay"] = tcross - trig
    return res


def _passes(sc, r, ref) -> bool:
    if sc["criterion"] == "still":
        return r["still"]
    return r["ok_level"] and math.isfinite(r["delay"]) and r["delay"] <= (1 + PUSHOUT) * ref


def search(sc: dict) -> dict:
    """The constraint of one scenario at one point -> {'value': s, 'ref': s, 'trials': n}."""
    n = 0
    ref = float("nan")
    if sc["criterion"] == "pushout":
        r = _trial(sc, sc["ref_tau"])
        n += 1
        if not (r["ok_level"] and math.isfinite(r["delay"])):
            raise sim.BenchError(f"{sc['name']}: the reference ({sc['ref_tau'] * 1e12:.0f} ps) does not work: {r}")
        ref = r["delay"]
    hi, span = sc["hi"], sc["span"]
    fhi = None
    for _ in range(MAX_WIDEN):
        r = _trial(sc, hi)
        n += 1
        if _passes(sc, r, ref):
            fhi = r
            break
        hi += span
        span *= 2
    else:
        raise sim.BenchError(f"{sc['name']}: no passing offset up to {hi * 1e12:.0f} ps")
    lo, span = hi - sc["span"], sc["span"]
    for _ in range(MAX_WIDEN):
        if sc["kind"] == "mpw" and lo <= 0:
            lo = 1e-12
        r = _trial(sc, lo)
        n += 1
        if not _passes(sc, r, ref):
            flo = r
            break
        hi, fhi = lo, r
        if sc["kind"] == "mpw" and lo <= 1e-12:
            return {"value": lo, "ref": ref, "trials": n}
        span *= 2
        lo -= span
    else:
        raise sim.BenchError(f"{sc['name']}: no failing offset down to {lo * 1e12:.0f} ps")

    def g(r):   # push-out over its bound (>0 fails), where measurable
        if sc["criterion"] != "pushout" or not (r["ok_level"] and math.isfinite(r["delay"])):
            return None
        return r["delay"] / ref - (1 + PUSHOUT)
    glo, ghi = g(flo), g(fhi)
    side = 0
    while hi - lo > RESOLUTION:
        if n >= MAX_TRIALS:
            raise sim.BenchError(f"{sc['name']}: the search did not close in {MAX_TRIALS} trials "
                                 f"({lo * 1e12:.1f} .. {hi * 1e12:.1f} ps)")
        if glo is not None and ghi is not None and glo > 0 >= ghi and glo != ghi:
            k = glo / (glo - ghi)
            mid = lo + k * (hi - lo)
            mid = min(max(mid, lo + 0.05 * (hi - lo)), hi - 0.05 * (hi - lo))
        else:
            mid = 0.5 * (lo + hi)
        r = _trial(sc, mid)
        n += 1
        gm = g(r)
        if _passes(sc, r, ref):
            hi, ghi = mid, gm
            if side == 1 and glo is not None:
                glo *= 0.5                        # Illinois: the end kept twice counts half
            side = 1
        else:
            lo, glo = mid, gm
            if side == -1 and ghi is not None:
                ghi *= 0.5
            side = -1
    return {"value": hi, "ref": ref, "trials": n}


def scenarios(logic, cell, netlist: str, ports: list[str], corner: str, points: dict, load: float) -> list[dict]:
    """Every constraint scenario of a flop or latch, each at its points.  points: {'pair': [(cs, rs,
    tag)], 'pulse': [(s, tag)]} (constrained / related slew, pulse slew)."""
    c = K.corner(corner)
    out = []
    base = dict(cell=cell.name, corner=corner, vdd=c.vdd, inputs=list(logic.inputs), outputs=list(logic.outputs),
                netlist=netlist, ports=ports, load=load, stretch=1.8 if c.mos.endswith("ss") else 1.0)
    q = [o for o, e in logic.outputs.items() if e.text.strip() in ("IQ",)] or list(logic.outputs)
    qo = q[0]

    def add(kind, x, x_rise, st, out_final, criterion="pushout", c_pin=None, c_rise=1, trigger="leading",
            case="", one_point=False):
        # every case of a table at every point (the table must hold the worst of them: comparing
        # it with some cases only would call a correct worst case pessimistic); the data pins
        # after the first (a scan flop's SCD, SCE) at the first point
        path = logic.path(st)
        pts = points["pulse"] if kind == "mpw" else points["pair"]
        if one_point:
            pts = pts[:1]
        for p in pts:
            if kind == "mpw":
                cs, rs, tag = p[0], p[0], p[1]
            else:
                cs, rs, tag = p
            e = sim.edge_len(corner, 1, max(cs, rs))
            d = dict(base, kind=kind, x=x, x_rise=x_rise, c=c_pin, c_rise=c_rise, path=path, out=qo,
                     out_final=out_final, criterion=criterion, trigger=trigger, cslew=cs, rslew=rs, tag=tag,
                     case=case, state=dict(st))
            if kind == "mpw":
                d.update(ref_tau=3e-9 + 2 * e, hi=0.3e-9 + 1.5 * e, span=0.2e-9 + 0.5 * e)
            else:
                d.update(ref_tau=2e-9 + 2 * e, hi=0.2e-9 + 0.7 * e, span=0.15e-9 + 0.5 * e)
            d["name"] = f"{cell.name} {corner} {kind} {x}{'r' if x_rise else 'f'} {case} {tag}".replace("  ", " ")
            out.append(d)

    if logic.kind == "ff":
        clk = logic.clk.names[0]
        data_pins = [p for p in logic.next.names]
        others = [p for p in logic.inputs if p != clk]
        clear_pin = logic.clear.names[0] if logic.clear is not None else None
        for x in data_pins:
            rest = [p for p in data_pins if p != x]
            for vals in itertools.product([0, 1], repeat=len(rest)):
                st = {p: 0 for p in logic.inputs}
                st.update({p: v for p, v in zip(rest, vals)})
                if clear_pin:
                    st[clear_pin] = 0 if logic.clear({**st, clear_pin: 1}) else 1
                st[clk] = 0
                n0 = logic.next({**st, x: 0})
                n1 = logic.next({**st, x: 1})
                if n0 == n1:
                    continue
                case = " ".join(f"{p}={v}" for p, v in zip(rest, vals))       # every sensitising one
                for xr in (1, 0):
                    # setup: x moves to xr before the edge, captured value next(x=xr); IQ the other
                    v_new = logic.next({**st, x: xr})
                    s = dict(st, **{x: 1 - xr, "IQ": 1 - v_new})
                    add("setup", x, xr, logic.settle(s), v_new, c_pin=clk, case=case, one_point=x != data_pins[0])
                    # hold: x at 1-xr through the edge, moves to xr after it; captured next(x=1-xr)
                    v_old = logic.next({**st, x: 1 - xr})
                    s = dict(st, **{x: 1 - xr, "IQ": 1 - v_old})
                    add("hold", x, xr, logic.settle(s), v_old, c_pin=clk, case=case, one_point=x != data_pins[0])
        if clear_pin:
            # data that captures a 1, clear asserted
            st = {p: 0 for p in logic.inputs}
            for p in data_pins:
                for v in (0, 1):
                    if logic.next({**st, p: v}):
                        st[p] = v
                        break
                if logic.next(st):
                    break
            asserted = 0 if logic.clear({**st, clear_pin: 0}) else 1
            st[clear_pin] = asserted
            st[clk] = 0
            st["IQ"] = 0
            add("recovery", clear_pin, 1 - asserted, logic.settle(st), 1, c_pin=clk)
            add("removal", clear_pin, 1 - asserted, logic.settle(st), 0, criterion="still", c_pin=clk)
            # clear pulse from Q = 1, clock low and high
            for cv in (0, 1):
                s = dict(st, **{clear_pin: 1 - asserted, clk: cv, "IQ": 1})
                add("mpw", clear_pin, asserted, logic.settle(s), 0, case=f"{clk}={cv}")
        # clock pulses: high (capture at the leading edge, held after the trailing one) and low
        # (the master opens in the low phase, the trailing rise captures), each capturing 1 and 0
        for v in (1, 0):
            st = {p: 0 for p in logic.inputs}
            if clear_pin:
                st[clear_pin] = 0 if logic.clear({**st, clear_pin: 1}) else 1
            for p in data_pins:
                for b in (0, 1):
                    if logic.next({**st, p: b}) == v:
                        st[p] = b
                        break
                if logic.next(st) == v:
                    break
            add("mpw", clk, 1, logic.settle(dict(st, **{clk: 0, "IQ": 1 - v})), v, case=f"Q={v}")
            add("mpw", clk, 0, logic.settle(dict(st, **{clk: 1, "IQ": 1 - v})), v, trigger="trailing",
                case=f"Q={v}")
    elif logic.kind == "latch":
        en = logic.enable
        ck = en.names[0]
        closed = 0 if en({ck: 1}) else 1          # the clock level that closes the latch
        d = logic.data.names[0]
        others = [p for p in logic.inputs if p not in (ck, d)]
        zo = list(logic.outputs)[0]
        for xr in (1, 0):
            for kind in ("setup", "hold"):
                # the value the closing edge must capture; an output that then shows it changes
                cap = xr if kind == "setup" else 1 - xr
                st = {p: 0 for p in logic.inputs}
                st[ck], st[d] = 1 - closed, 1 - xr
                for vals in itertools.product([0, 1], repeat=len(others)):
                    s = dict(st, **dict(zip(others, vals)))
                    s = logic.settle(s)
                    after = logic.step(logic.settle(dict(s, **{d: cap})), ck, closed) if kind == "setup" else \
                        logic.step(s, ck, closed)
                    if logic.out(after)[zo] == cap and logic.out(s)[zo] != cap:
                        sc = dict(s)
                        add(kind, d, xr, sc, cap, c_pin=ck, c_rise=closed,
                            case=" ".join(f"{p}={v}" for p, v in zip(others, vals)))
                        break
        # the open (transparent) pulse: from closed, the latch holds the old value; the data
        # changes; a pulse to the open level; the closing (trailing) edge must show the new value
        for v in (1, 0):
            st = {p: 0 for p in logic.inputs}
            for vals in itertools.product([0, 1], repeat=len(others)):
                s = dict(st, **dict(zip(others, vals)), **{ck: closed, d: v, "IQ": 1 - v})
                s = logic.settle(s)
                opened = logic.step(s, ck, 1 - closed)
                if logic.out(s)[zo] == 1 - v and logic.out(opened)[zo] == 1 - v:
                    add("mpw", ck, 1 - closed, s, v, trigger="trailing", case=f"{zo}={v}")
                    break
    return out
