"""Sequential constraints for gtl/char.py: setup, hold, recovery, removal and minimum pulse width,
each found by bisection on the push-out of the clock-to-output (or data-to-output) delay.

Scenarios are derived from the cell's logic model (gtl/charspec.Model), not hand-listed:
  * setup-like  (pin x moves, then the capturing clock edge c):   setup / recovery
  * hold-like   (the clock edge c, then pin x moves):             hold / removal
  * pulse       (pin x moves and moves back):                     min_pulse_width
A scenario is kept when the model says the two orders (or a pulse) give a different stored bit,
so every table discriminates.  x = every data pin (next_state / data_in) and every asynchronous
pin (clear / preset) in each direction; c = the capturing edge (the ff's active clock edge, the
latch's closing edge).  Pulses: clock and asynchronous pins.  Every state from which a scenario
discriminates is a case of its table (a scan flop's D setup with SCD = 0 and with SCD = 1; a clear
pulse with the clock low and high, ...): the table holds the worst (largest) of its cases, since
no `when` tells them apart.  All cases are searched at the table's first and last points, and the
cases that are the worst at either at the others too.

Criterion at an offset tau (between the two 50 % points; for pulses the 50 %-50 % width):
  * push-out: the output the correct order moves must make its LAST crossing of 50 % (a glitch
    back and forth counts) with a delay (from the edge that triggers it) at most PUSHOUT (10 %)
    above the reference delay at a large offset, and end at the level the model predicts;
  * still (when the correct order moves no output, e.g. removal): the output must stay within
    10 % of VDD of its level over the whole window and end there.
The constraint is the smallest passing tau, searched between a failing and a passing bracket
(widened automatically; the run fails if no bracket is found) until the interval is RESOLUTION
(4 ps) wide: false position (Illinois) on the push-out where both ends have a measured delay,
bisection otherwise; the passing end is reported.  Index: the kit's CONSTRAINT_4x4 (constrained
pin slew x related pin slew); pulses over the pin's slew.

Pulses: the leading edge's 50 % point at the anchor, the trailing edge's tau later.  Where the two
edges (each the table slew, our edge shape) would overlap, the leading edge turns around: it
follows its shape up to the turn, and the trailing edge's shape goes on from the level reached,
the turn placed so that the trailing 50 % crossing is tau after the leading one (pulse()).  A
pulse whose turn stays below 50 % has no width and fails.  The trigger of the push-out is the
edge after which the output shows the captured value: the leading edge when the output moves
there (a clock-high pulse, a clear), the trailing one when it moves only there (a clock-low pulse
of a flop, the open pulse of a latch).
Set-up and hold points of a scenario run one after the other in one ngspice deck per search round
(the offsets are deck parameters); a pulse point is a deck of its own (its waveform's shape
depends on the width).  The decks of all scenarios and cells of a round run together in the pool.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import char as CH
from . import charspec as S

PUSHOUT = 0.10
STILL = 0.10
RESOLUTION = 4e-12    # the search stops when the pass/fail interval is this narrow
HI0 = 1.0e-9          # first passing guess (widened x2 where it fails)
MAXHI = 12e-9
MAX_WIDEN = 6         # bracket widenings (x2 each) before the search gives up
MAX_ROUNDS = 40       # search rounds


@dataclass
class Scenario:
    kind: str            # setup | hold | recovery | removal | mpw
    x: str               # constrained pin
    x_dir: int           # direction of x's (first) edge
    c: str | None        # related (clock) pin
    c_dir: int | None
    s0: S.State          # state before the critical events
    order: list          # pins in the correct order (x,c) / (c,x) / (x,x)
    out: str             # output observed
    out_final: int       # its level at the end (correct order)
    trigger: str         # 'x' or 'c' (pushout delay measured from this pin's edge) or '' (still)
    trig_dir: int = 0
    trig_nth: int = 1    # which edge of the trigger pin in the window (pulse: 2 = trailing)
    out_dir: int = 0
    ttype: str = ""
    table: str = ""      # rise_constraint | fall_constraint
    case: int = 0        # which of the table's cases (states) this is
    points: list = field(default_factory=list)

    @property
    def key(self):
        return f"{self.kind}_{self.x}_{'r' if self.x_dir else 'f'}"

    @property
    def name(self):
        return f"{self.key}#{self.case}"


def _capture_pin(model: S.Model):
    """(pin, direction) of the capturing edge."""
    if model.seq["type"] == "ff":
        e = model.sx["clocked_on"]
    else:
        e = model.sx["enable"]
    pins = [p for p in model.inputs if p in e.vars]
    if len(pins) != 1:
        raise S.CharSpecError(f"{model.cc.name}: clock expression '{e.text}' must use exactly one pin")
    c = pins[0]
    env0 = dict(zip(model.inputs, [0] * len(model.inputs)))
    env0.update(IQ=0, IQN=1)
    lo = e.eval(dict(env0, **{c: 0}))
    if model.seq["type"] == "ff":
        return c, (1 if lo == 0 else 0)           # edge that makes clocked_on 0 -> 1
    return c, (0 if lo == 0 else 1)               # edge that closes the latch (enable 1 -> 0)


def _edge_name(model, c_dir):
    return "rising" if c_dir == 1 else "falling"


def scenarios(model: S.Model) -> list[Scenario]:
    """Every case of every constraint table (Scenario.key names the table, .case the case)."""
    if not model.seq:
        return []
    c, c_dir = _capture_pin(model)
    data = [p for p in model.inputs if p in set(model.sx["next_state" if model.seq["type"] == "ff" else "data_in"].vars)]
    asyn = sorted(S.async_pins(model), key=model.inputs.index)
    out = []
    states = model.stable_states()
    ki = {p: i for i, p in enumerate(model.inputs)}
    edge = _edge_name(model, c_dir)

    def outs_move(a, b):
        return CH._moves(model, a, b)

    def add(cands, make):
        for n, cand in enumerate(sorted(cands, key=lambda z: z[0])):
            sc = make(*cand[1:])
            sc.case = n
            out.append(sc)

    for x in data + asyn:
        for xd in (1, 0):
            cands_setup, cands_hold = [], []
            for s0 in states:
                if s0.inp[ki[x]] != 1 - xd or s0.inp[ki[c]] != 1 - c_dir:
                    continue
                xs = model.flip(s0, x)
                cs = model.flip(s0, c)
                if xs.iq is None or cs.iq is None:
                    continue
                xc = model.flip(xs, c)          # x then c
                cx = model.flip(cs, x)          # c then x
                if None in (xc.iq, cx.iq) or xc.iq == cx.iq:
                    continue
                pref = S._pref(S.Event(x, s0, xs, xd, {}, ""))
                # setup-like: correct = x then c
                mv = outs_move(s0, xc)
                if mv:
                    o = next(iter(mv))
                    at_x = o in outs_move(s0, xs)
                    cands_setup.append((pref, s0, o, mv[o], "x" if at_x else "c"))
                # hold-like: correct = c then x
                mv2 = outs_move(s0, cx)
                o_at_c = outs_move(s0, cs)
                if mv2 and set(mv2) & set(o_at_c):
                    o = next(o for o in mv2 if o in o_at_c)
                    cands_hold.append(((0,) + pref, s0, o, mv2[o], "c"))
                else:
                    # still: an output whose level is defined and equal before/after
                    o = next((o for o in model.cc.outputs if model.outputs(s0)[o] is not None), None)
                    if o is not None and not outs_move(s0, cx).get(o):
                        cands_hold.append(((1,) + pref, s0, o, model.outputs(cx)[o], ""))
            kind = "recovery" if x in asyn else "setup"
            add(cands_setup, lambda s0, o, ov, trig, kind=kind, x=x, xd=xd: Scenario(
                kind, x, xd, c, c_dir, s0, [x, c], o, ov, trig, trig_dir=(xd if trig == "x" else c_dir),
                out_dir=ov, ttype=f"{kind}_{edge}", table="rise_constraint" if xd else "fall_constraint"))
            kind = "removal" if x in asyn else "hold"
            if cands_hold:      # the moving criterion where any case has it, else 'still'
                best = min(z[0][0] for z in cands_hold)
                cands_hold = [z for z in cands_hold if z[0][0] == best]
            add(cands_hold, lambda s0, o, ov, trig, kind=kind, x=x, xd=xd: Scenario(
                kind, x, xd, c, c_dir, s0, [c, x], o, ov, trig, trig_dir=c_dir, out_dir=ov,
                ttype=f"{kind}_{edge}", table="rise_constraint" if xd else "fall_constraint"))
    # minimum pulse width: clock and asynchronous pins; every state from which the pulse changes
    # an output (as the model's wide pulse does) is a case
    for x in [c] + asyn:
        for xd in (1, 0):
            cands = []
            for s0 in states:
                if s0.inp[ki[x]] != 1 - xd:
                    continue
                a = model.flip(s0, x)
                b = model.flip(a, x) if a.iq is not None else a
                if b.iq is None or a.iq is None:
                    continue
                mv = outs_move(s0, b)
                if not mv:
                    continue
                o = next(iter(mv))
                lead = o in outs_move(s0, a)
                cands.append((S._pref(S.Event(x, s0, a, xd, {}, "")), s0, o, mv[o], lead))
            add(cands, lambda s0, o, ov, lead, x=x, xd=xd: Scenario(
                "mpw", x, xd, None, None, s0, [x, x], o, ov, "x", trig_dir=(xd if lead else 1 - xd), trig_nth=1,
                out_dir=ov, ttype="min_pulse_width", table="rise_constraint" if xd else "fall_constraint"))
    return out


# ------------------------------------------------------------------------------------------------
# pulses and decks
# ------------------------------------------------------------------------------------------------
def pulse(corner: str, t50: float, rise: int, width: float, slew: float):
    """The points (t, level 0..1) of a pulse whose leading edge (direction `rise`, our edge shape
    at `slew`) crosses 50 % at t50 and whose trailing edge crosses 50 % `width` later; where the
    edges would overlap the leading one turns around (module docstring).  None where the turn
    would stay below 50 % (no such pulse)."""
    sh = CH.shape(corner)
    lead, trail = sh["rise" if rise else "fall"], sh["fall" if rise else "rise"]
    ul = [u for u, _ in lead]
    pl = [(v if rise else 1 - v) for _, v in lead]           # progress of the leading edge
    ut = [u for u, _ in trail]
    qt = [(1 - v if rise else v) for _, v in trail]          # ... of the trailing edge
    t0 = t50 - CH.u50(corner, rise) * slew
    tend = t0 + ul[-1] * slew
    u50t = float(np.interp(0.5, qt, ut))

    def trailing_50(tb):
        p = float(np.interp((tb - t0) / slew, ul, pl)) if tb < tend else 1.0
        return tb + (u50t - float(np.interp(1 - p, qt, ut))) * slew, p

    target = t50 + width
    lo, hi = t0, max(tend, target)
    if trailing_50(lo)[0] > target:
        return None
    for _ in range(60):                     # bisection on the turn (bounded by count)
        mid = 0.5 * (lo + hi)
        if trailing_50(mid)[0] < target:
            lo = mid
        else:
            hi = mid
    tb = hi
    p = trailing_50(tb)[1]
    if p <= 0.5:
        return None
    uq = float(np.interp(1 - p, qt, ut))
    pts = [(t0 + u * slew, v) for u, v in lead if t0 + u * slew < tb]
    pts.append((tb, p if rise else 1 - p))
    pts += [(tb + (u - uq) * slew, v) for u, v in trail if u > uq]
    return pts


def _points(sc: Scenario):
    ci = CH.constraint_index()
    if sc.kind == "mpw":
        return [(i, None, s, None) for i, s in enumerate(ci)]
    return [(i, j, sx, sc_) for i, sx in enumerate(ci) for j, sc_ in enumerate(ci)]


def deck(cc: S.CharCell, corner: str, sc: Scenario, taus: list[float], active=None):
    """One deck: the table points of `sc` (all, or the indices in `active`; a pulse deck holds one
    point) at their offsets taus[n] (seconds), run one after the other.  Returns (deck text, point
    tags)."""
    model = S.Model(cc)
    allpts = _points(sc)
    active = list(range(len(allpts))) if active is None else list(active)
    if sc.kind == "mpw" and len(active) != 1:
        raise CH.CharError(f"{cc.name} {sc.name}: a pulse deck holds one point")
    pts = [allpts[n] for n in active]
    taus = [taus[n] for n in active]
    b = CH.Bench(cc, corner, f"{cc.name} {corner} {sc.name} {sc.ttype}",
                 params=dict(sx=pts[0][2] * 1e-9, sc=(pts[0][3] or 0) * 1e-9, tau=taus[0]))
    steps, st = [], model.initial()
    for p in model.path(st, sc.s0):
        nxt = model.flip(st, p)
        steps.append(CH.Step([p], False, CH._moves(model, st, nxt)))
        st = nxt
    dflt = CH.slew_index()[CH.DEFAULT_SLEW_INDEX] * 1e-9
    t0 = b.schedule(steps, lambda s: dflt, CH.SETTLE_MIN[corner]).eval({})
    V = b.vdd
    L = CH.Lin
    SL = CH.shape_len(corner)
    u = CH.u50
    U = max(u(corner, 1), u(corner, 0))          # start of an edge to its 50 % point
    crit = {sc.x} | ({sc.c} if sc.c else set())
    edges, init = CH._sources(b, steps, {}, model.initial(), skip=crit)
    if sc.kind == "mpw":
        # one point: the pulse's leading 50 % point at the anchor (numbers, not parameters)
        s, tau = pts[0][2] * 1e-9, taus[0]
        anchor = t0 + CH.EDGE_LEAD + 50e-12 + U * s
        tw_end = L(anchor + max(tau, 0.0) + SL * s + CH.SETTLE_MIN[corner])
        shape_pts = pulse(corner, anchor, sc.x_dir, tau, s) or []
        # (no such pulse: the pin stays where it is, and the point fails)
        b.lines.append(b.pwl(f"V{sc.x}", sc.x.lower(), init[sc.x], edges[sc.x],
                             tail=[(t, v * V) for t, v in shape_pts]))
    else:
        # the critical events sit at an anchor that leaves room for this point's own edges and
        # the deck's largest offset; times are linear in the point's slews (sx, sc)
        span = max(abs(t) for t in taus)
        anchor = L(t0 + CH.EDGE_LEAD + span + 50e-12, sx=U, sc=U)
        tw_end = anchor + L(span + CH.SETTLE_MIN[corner], sx=SL - U * 0.5, sc=SL - U * 0.5)
        if sc.order[0] == sc.x:          # setup-like: x's 50 % point tau before c's (at the anchor)
            ex = anchor + L(0, tau=-1.0, sx=-u(corner, sc.x_dir))
        else:                            # hold-like: x's 50 % point tau after c's
            ex = anchor + L(0, tau=1.0, sx=-u(corner, sc.x_dir))
        ec = anchor + L(0, sc=-u(corner, sc.c_dir))
        b.lines.append(b.pwl(f"V{sc.x}", sc.x.lower(), init[sc.x], edges[sc.x] + [(ex, sc.x_dir, "sx")]))
        b.lines.append(b.pwl(f"V{sc.c}", sc.c.lower(), init[sc.c], edges[sc.c] + [(ec, sc.c_dir, "sc")]))
    b.instance({}, {o: CH.load_index(cc.kit_ref)[0] for o in cc.outputs})
    on = f"v({sc.out.lower()})"
    ts = t0
    tags = []
    for n, ((i, j, sx, sc_), tau) in zip(active, zip(pts, taus)):
        k = f"{n}"
        pv = dict(sx=sx * 1e-9, sc=(sc_ or 0) * 1e-9, tau=tau)
        te = tw_end.eval(pv)
        ms = []
        if sc.trigger:
            tp = sc.x if sc.trigger == "x" else sc.c
            td = "RISE" if sc.trig_dir else "FALL"
            od = "RISE" if sc.out_dir else "FALL"
            ms.append(f"dl{k} TRIG v({tp.lower()}) VAL={CH.fmt(V / 2)} TD={CH.fmt(ts)} {td}=1 "
                      f"TARG {on} VAL={CH.fmt(V / 2)} TD={CH.fmt(ts)} {od}=LAST")
        else:
            ms.append(f"mx{k} MAX {on} FROM={CH.fmt(ts)} TO={CH.fmt(te)}")
            ms.append(f"mn{k} MIN {on} FROM={CH.fmt(ts)} TO={CH.fmt(te)}")
        ms.append(f"ve{k} FIND {on} AT={CH.fmt(te)}")
        b.point(pv if sc.kind != "mpw" else {}, ms, te)
        tags.append(k)
    return b.text(), tags


def _min_pulse(corner, sc, slew):
    """The narrowest pulse whose two edges do not overlap (a first passing guess)."""
    L = CH.shape_len(corner)
    return (L - CH.u50(corner, sc.x_dir) + CH.u50(corner, 1 - sc.x_dir)) * slew + 1e-12


def verdicts(sc: Scenario, corner: str, meas: dict, tags: list, ref: list | None):
    """Per point: (pass?, delay or None, f) where f = delay / ref - 1 - PUSHOUT when the output
    moved to the right level (negative = pass), None otherwise."""
    V = CH.LIB_CORNERS[corner]["vdd"]
    out = []
    want = sc.out_final * V
    for n, k in enumerate(tags):
        ve = meas.get(f"ve{k}")
        ok_end = ve is not None and math.isfinite(ve) and abs(ve - want) <= CH.LEVEL_TOL * V
        if sc.trigger:
            dl = meas.get(f"dl{k}")
            good = dl is not None and math.isfinite(dl) and dl > 0
            if ref is None:
                out.append((ok_end and good, dl if good else None, None))
            else:
                f = (dl / ref[n] - 1 - PUSHOUT) if (good and ok_end) else None
                out.append((f is not None and f <= 0, dl if good else None, f))
        else:
            mx, mn = meas.get(f"mx{k}"), meas.get(f"mn{k}")
            still = mx is not None and mn is not None and max(abs(mx - want), abs(mn - want)) <= STILL * V
            out.append((ok_end and still, None, None))
    return out


def _next_probe(lo, hi, flo, fhi):
    """Illinois false position where both ends have a push-out value, else bisection; always at
    least 10 % of the interval away from either end."""
    w = hi - lo
    if flo is not None and fhi is not None and flo != fhi:
        x = hi - fhi * (hi - lo) / (fhi - flo)
        return min(max(x, lo + 0.1 * w), hi - 0.1 * w)
    return 0.5 * (lo + hi)


# ------------------------------------------------------------------------------------------------
# the search
# ------------------------------------------------------------------------------------------------
def _job(cc, sc, corner, sel):
    pts = _points(sc)
    n = len(pts)
    if sc.kind == "mpw":
        hi = [max(HI0, 2 * _min_pulse(corner, sc, p[2] * 1e-9)) for p in pts]
        lo = [0.25 * _min_pulse(corner, sc, p[2] * 1e-9) for p in pts]
    else:
        lo, hi = [-HI0] * n, [HI0] * n
    return dict(cc=cc, sc=sc, lo=lo, hi=hi, n=n, sel=list(sel), ref=[None] * n, flo=[None] * n,
                fhi=[-PUSHOUT] * n, last={})


def _search(jobs: list[dict], corner: str, label: str, stage: str):
    """Bracket and search the points j['sel'] of every job, all in lock-step rounds; each job's
    hi[n] ends as the constraint at point n."""

    def run(items, taus_of, active_of, tagname):
        """Simulate the active points of each job; returns per job {point index: verdict}."""
        decks, act = [], []
        for j in items:
            a = active_of(j)
            groups = [[n] for n in a] if j["sc"].kind == "mpw" else [a]
            for g in groups:
                if not g:
                    continue
                txt, tags = deck(j["cc"], corner, j["sc"], taus_of(j), g)
                act.append((j, g, tags, f"{j['cc'].name}/{corner}/{j['sc'].name}/{stage}{tagname}/{g[0]}"))
                decks.append((act[-1][3], txt))
        res = CH.run_decks(decks, label)
        out = {id(j): {} for j in items}
        for j, g, tags, t in act:
            v = verdicts(j["sc"], corner, res[t], tags, [j["ref"][n] for n in g] if j.get("use_ref") else None)
            out[id(j)].update(dict(zip(g, v)))
        return [out[id(j)] for j in items]

    def fail(j, n, what):
        raise CH.CharError(f"{j['cc'].name} {corner} {j['sc'].name}: {what} (point {n})")

    # bracket: the reference at hi must pass (no push-out test yet); failing points are widened
    for attempt in range(MAX_WIDEN + 1):
        todo = [j for j in jobs if any(j["ref"][n] is None for n in j["sel"])]
        if not todo:
            break
        if attempt == MAX_WIDEN:
            fail(todo[0], "?", f"no passing offset after {MAX_WIDEN} widenings")
        for j in todo:
            j["use_ref"] = False
        vs = run(todo, lambda j: j["hi"], lambda j: [n for n in j["sel"] if j["ref"][n] is None], f"ref{attempt}")
        for j, v in zip(todo, vs):
            for n, (ok, d, _) in v.items():
                if ok:
                    j["ref"][n] = d if d is not None else 0.0
                elif j["hi"][n] * 2 > MAXHI:
                    fail(j, n, f"no passing offset up to {j['hi'][n] * 1e9:.1f} ns")
                else:
                    j["hi"][n] *= 2
    for j in jobs:
        j["use_ref"] = True
    # the lower end must fail; a passing one is widened (setup-like: x 2 further out; pulse: half
    # as wide, the passing width becoming the upper end)
    pending = {id(j): set(j["sel"]) for j in jobs}
    for attempt in range(MAX_WIDEN + 1):
        todo = [j for j in jobs if pending[id(j)]]
        if not todo:
            break
        if attempt == MAX_WIDEN:
            fail(todo[0], sorted(pending[id(todo[0])])[0], f"still passing after {MAX_WIDEN} widenings")
        vs = run(todo, lambda j: j["lo"], lambda j: sorted(pending[id(j)]), f"lo{attempt}")
        for j, v in zip(todo, vs):
            for n, (ok, _, f) in v.items():
                j["flo"][n] = f
                if not ok:
                    pending[id(j)].discard(n)
                elif j["sc"].kind == "mpw":
                    j["hi"][n], j["fhi"][n] = j["lo"][n], f
                    j["lo"][n] *= 0.5
                elif abs(j["lo"][n]) * 2 > MAXHI:
                    fail(j, n, f"still passing at {j['lo'][n] * 1e9:.1f} ns")
                else:
                    j["lo"][n] *= 2
    # search, all jobs in lock-step, only the points not yet resolved
    open_ = lambda j: [n for n in j["sel"] if j["hi"][n] - j["lo"][n] > RESOLUTION]  # noqa: E731
    rnd = 0
    while True:
        todo = [j for j in jobs if open_(j)]
        if not todo:
            break
        rnd += 1
        if rnd > MAX_ROUNDS:
            raise CH.CharError(f"constraint search does not converge in {MAX_ROUNDS} rounds")
        for j in todo:
            j["mid"] = [_next_probe(l, h, fl, fh) for l, h, fl, fh in zip(j["lo"], j["hi"], j["flo"], j["fhi"])]
        vs = run(todo, lambda j: j["mid"], open_, f"s{rnd}")
        for j, v in zip(todo, vs):
            for n, (ok, _, f) in v.items():
                side = "hi" if ok else "lo"
                if j["last"].get(n) == side:   # Illinois: same side twice, halve the other end
                    other = "flo" if ok else "fhi"
                    if j[other][n] is not None:
                        j[other][n] *= 0.5
                j["last"][n] = side
                if ok:
                    j["hi"][n], j["fhi"][n] = j["mid"][n], f
                else:
                    j["lo"][n], j["flo"][n] = j["mid"][n], f


def constraints(cells: list[S.CharCell], corner: str, results: dict, label: str) -> dict:
    """Every case of every scenario of every cell: searched at the table's first and last points,
    the cases that are the worst at either at the other points too.  Returns {cell: {table key:
    {pin, related, timing_type, table, values, index_1, index_2, cases}}}, each value the worst
    case's."""
    first = []
    for cc in cells:
        for sc in scenarios(S.Model(cc)):
            n = len(_points(sc))
            first.append(_job(cc, sc, corner, sorted({0, n - 1})))
    if not first:
        return {}
    print(f"[{label}] constraints: {len(first)} case(s) of " +
          ", ".join(sorted({f"{j['cc'].name}:{j['sc'].key}" for j in first})), flush=True)
    _search(first, corner, label, "a")
    # the worst case of each table at each point searched so far goes on to the other points
    tables: dict = {}
    for j in first:
        tables.setdefault((j["cc"].name, j["sc"].key), []).append(j)
    rest = []
    for js in tables.values():
        worst = set()
        for n in js[0]["sel"]:
            worst.add(id(max(js, key=lambda j: j["hi"][n])))
        for j in js:
            if id(j) in worst:
                others = [n for n in range(j["n"]) if n not in j["sel"]]
                if others:
                    k = _job(j["cc"], j["sc"], corner, others)
                    rest.append(k)
                    j["more"] = k
    if rest:
        _search(rest, corner, label, "b")
    out: dict = {}
    ci = list(CH.constraint_index())
    for (cell, key), js in tables.items():
        sc = js[0]["sc"]
        vals = []
        for n in range(js[0]["n"]):
            got = [j["hi"][n] for j in js if n in j["sel"]] + \
                  [j["more"]["hi"][n] for j in js if "more" in j and n in j["more"]["sel"]]
            vals.append(max(got) * 1e9)
        if sc.kind == "mpw":
            entry = dict(pin=sc.x, related=sc.x, timing_type=sc.ttype, table=sc.table, kind=sc.kind,
                         values=[vals], index_1=ci, cases=len(js))
        else:
            entry = dict(pin=sc.x, related=sc.c, timing_type=sc.ttype, table=sc.table, kind=sc.kind,
                         values=[vals[i * 4:(i + 1) * 4] for i in range(4)], index_1=ci, index_2=ci,
                         cases=len(js))
        out.setdefault(cell, {})[key] = entry
    return out
