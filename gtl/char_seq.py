"""Sequential constraints for gtl/char.py: setup, hold, recovery, removal and minimum pulse width,
each found by bisection on the push-out of the clock-to-output (or data-to-output) delay.

Scenarios are derived from the cell's logic model (gtl/charspec.Model), not hand-listed:
  * setup-like  (pin x moves, then the capturing clock edge c):   setup / recovery
  * hold-like   (the clock edge c, then pin x moves):             hold / removal
  * pulse       (pin x moves and moves back):                     min_pulse_width
A scenario is kept when the model says the two orders (or a pulse) give a different stored bit,
so every table discriminates.  x = every data pin (next_state / data_in) and every asynchronous
pin (clear / preset) in each direction; c = the capturing edge (the ff's active clock edge, the
latch's closing edge).  Pulses: clock and asynchronous pins.

Criterion at an offset tau (between the two 50 % points; for pulses the 50 %-50 % width):
  * push-out: the output the correct order moves must move with a delay (from the edge that
    triggers it) at most PUSHOUT (10 %) above the reference delay at a large offset, and end at
    the level the model predicts;
  * still (when the correct order moves no output, e.g. removal): the output must stay within
    10 % of VDD of its level over the whole window and end there.
The constraint is the smallest passing tau, searched between a failing and a passing bracket
(widened automatically; the run fails if no bracket is found) until the interval is RESOLUTION
(4 ps) wide: false position (Illinois) on the push-out where both ends have a measured delay,
bisection otherwise; the passing end is reported.  Index: the kit's CONSTRAINT_4x4 (constrained
pin slew x related pin slew); pulses over the pin's slew.
All points of a scenario are run one after the other by one ngspice deck per search round (the
offsets are deck parameters); the decks of all scenarios and cells run together in the pool.
Minimum pulse width starts from the narrowest pulse whose two edges (the table slew, our edge
shape) do not overlap; where that already passes, it is the reported width.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import char as CH
from . import charspec as S

PUSHOUT = 0.10
STILL = 0.10
RESOLUTION = 4e-12    # the search stops when the pass/fail interval is this narrow
HI0 = 1.0e-9          # first passing guess (widened x2 where it fails)
MAXHI = 12e-9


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
    points: list = field(default_factory=list)

    @property
    def key(self):
        return f"{self.kind}_{self.x}_{'r' if self.x_dir else 'f'}"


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

    for x in data + asyn:
        for xd in (1, 0):
            for kind_pair in (("setup", "hold"),):
                pass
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
                    cands_hold.append((0, pref, s0, o, mv2[o], "c"))
                else:
                    # still: an output whose level is defined and equal before/after
                    o = next((o for o in model.cc.outputs if model.outputs(s0)[o] is not None), None)
                    if o is not None and not outs_move(s0, cx).get(o):
                        cands_hold.append((1, pref, s0, o, model.outputs(cx)[o], ""))
            is_async = x in asyn
            if cands_setup:
                pref, s0, o, ov, trig = sorted(cands_setup, key=lambda z: z[0])[0]
                kind = "recovery" if is_async else "setup"
                sc = Scenario(kind, x, xd, c, c_dir, s0, [x, c], o, ov, trig,
                              trig_dir=(xd if trig == "x" else c_dir), out_dir=ov,
                              ttype=f"{kind}_{edge}", table="rise_constraint" if xd else "fall_constraint")
                out.append(sc)
            if cands_hold:
                _, pref, s0, o, ov, trig = sorted(cands_hold, key=lambda z: z[:2])[0]
                kind = "removal" if is_async else "hold"
                sc = Scenario(kind, x, xd, c, c_dir, s0, [c, x], o, ov, trig,
                              trig_dir=c_dir, out_dir=ov,
                              ttype=f"{kind}_{edge}", table="rise_constraint" if xd else "fall_constraint")
                out.append(sc)
    # minimum pulse width: clock and asynchronous pins
    for x in [c] + asyn:
        for xd in (1, 0):
            best = None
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
                cand = (S._pref(S.Event(x, s0, a, xd, {}, "")), s0, o, mv[o], lead)
                if best is None or cand[0] < best[0]:
                    best = cand
            if best:
                _, s0, o, ov, lead = best
                sc = Scenario("mpw", x, xd, None, None, s0, [x, x], o, ov, "x",
                              trig_dir=(xd if lead else 1 - xd), trig_nth=1, out_dir=ov,
                              ttype="min_pulse_width", table="rise_constraint" if xd else "fall_constraint")
                out.append(sc)
    return out


# ------------------------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------------------------
def _points(sc: Scenario):
    ci = CH.constraint_index()
    if sc.kind == "mpw":
        return [(i, None, s, None) for i, s in enumerate(ci)]
    return [(i, j, sx, sc_) for i, sx in enumerate(ci) for j, sc_ in enumerate(ci)]


def deck(cc: S.CharCell, corner: str, sc: Scenario, taus: list[float], active=None):
    """One deck: the table points of `sc` (all, or the indices in `active`) at their offsets
    taus[n] (seconds), run one after the other.  Returns (deck text, point tags)."""
    model = S.Model(cc)
    allpts = _points(sc)
    active = list(range(len(allpts))) if active is None else list(active)
    pts = [allpts[n] for n in active]
    taus = [taus[n] for n in active]
    b = CH.Bench(cc, corner, f"{cc.name} {corner} {sc.key} {sc.ttype}",
                 params=dict(sx=pts[0][2] * 1e-9, sc=(pts[0][3] or 0) * 1e-9, tau=taus[0]))
    steps, st = [], model.initial()
    for p in model.path(st, sc.s0):
        nxt = model.flip(st, p)
        steps.append(CH.Step([p], False, CH._moves(model, st, nxt)))
        st = nxt
    dflt = CH.slew_index()[CH.DEFAULT_SLEW_INDEX] * 1e-9
    t0 = b.schedule(steps, lambda s: dflt, CH.SETTLE_MIN[corner]).eval({})
    V = b.vdd
    span = max(abs(t) for t in taus)
    L = CH.Lin
    SL = CH.shape_len(corner)
    # the critical events sit at an anchor that leaves room for this point's own edges and the
    # deck's largest offset; times are linear in the point's slews (sx, sc)
    u = CH.u50
    U = max(u(corner, 1), u(corner, 0))          # start of an edge to its 50 % point
    anchor = L(t0 + CH.EDGE_LEAD + span + 50e-12, sx=U, sc=U)
    tw_end = anchor + L(span + CH.SETTLE_MIN[corner], sx=SL - U * 0.5, sc=SL - U * 0.5)
    crit = {sc.x} | ({sc.c} if sc.c else set())
    edges, init = CH._sources(b, steps, {}, model.initial(), skip=crit)
    u = CH.u50
    if sc.kind == "mpw":
        # leading edge's 50 % point at the anchor, trailing edge's tau later
        e1 = anchor + L(0, sx=-u(corner, sc.x_dir))
        e2 = anchor + L(0, tau=1.0, sx=-u(corner, 1 - sc.x_dir))
        b.lines.append(b.pwl(f"V{sc.x}", sc.x.lower(), init[sc.x],
                             edges[sc.x] + [(e1, sc.x_dir, "sx"), (e2, 1 - sc.x_dir, "sx")]))
    else:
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
                      f"TARG {on} VAL={CH.fmt(V / 2)} TD={CH.fmt(ts)} {od}=1")
        else:
            ms.append(f"mx{k} MAX {on} FROM={CH.fmt(ts)} TO={CH.fmt(te)}")
            ms.append(f"mn{k} MIN {on} FROM={CH.fmt(ts)} TO={CH.fmt(te)}")
        ms.append(f"ve{k} FIND {on} AT={CH.fmt(te)}")
        b.point(pv, ms, te)
        tags.append(k)
    return b.text(), tags


def _min_pulse(corner, sc, slew):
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


def constraints(cells: list[S.CharCell], corner: str, results: dict, label: str) -> dict:
    """Bisection for every scenario of every cell, rounds run together.  Returns
    {cell: {scenario key: {pin, related, timing_type, table, values, index_1, index_2}}}."""
    jobs = []           # (cell, scenario, lo[], hi[], ref[])
    for cc in cells:
        model = S.Model(cc)
        for sc in scenarios(model):
            pts = _points(sc)
            n = len(pts)
            if sc.kind == "mpw":
                # the narrowest pulse whose edges do not overlap: the shortest we can draw
                lo = [_min_pulse(corner, sc, p[2] * 1e-9) for p in pts]
                hi = [max(HI0, 2 * x) for x in lo]
            else:
                lo, hi = [-HI0] * n, [HI0] * n
            jobs.append(dict(cc=cc, sc=sc, lo=lo, hi=hi, ref=None, n=n))
    if not jobs:
        return {}
    print(f"[{label}] constraints: {len(jobs)} scenario(s): " +
          ", ".join(f"{j['cc'].name}:{j['sc'].key}" for j in jobs), flush=True)

    def run(items, taus_of, active_of, tagname):
        """Simulate the active points of each job; returns per job {point index: verdict}."""
        decks, act = [], []
        for j in items:
            a = active_of(j)
            txt, tags = deck(j["cc"], corner, j["sc"], taus_of(j), a)
            act.append((a, tags))
            decks.append((f"{j['cc'].name}/{corner}/{j['sc'].key}/{tagname}", txt))
        res = CH.run_decks(decks, label)
        out = []
        for j, (a, tags), (t, _) in zip(items, act, decks):
            v = verdicts(j["sc"], corner, res[t], tags, [j["ref"][n] for n in a] if j.get("ref") else None)
            out.append(dict(zip(a, v)))
        return out

    allpts = lambda j: range(j["n"])  # noqa: E731
    # bracket: the reference at hi must pass (no push-out test yet); failing points are widened
    for j in jobs:
        j["ref"] = [None] * j["n"]
        j["flo"] = [None] * j["n"]
        j["fhi"] = [-PUSHOUT] * j["n"]
    for attempt in range(6):
        todo = [j for j in jobs if any(r is None for r in j["ref"])]
        if not todo:
            break
        saved = {id(j): j["ref"] for j in todo}
        for j in todo:
            j["ref"] = None
        vs = run(todo, lambda j: j["hi"], lambda j: [n for n in range(j["n"]) if saved[id(j)][n] is None],
                 f"ref{attempt}")
        for j, v in zip(todo, vs):
            j["ref"] = saved[id(j)]
            for n, (ok, d, _) in v.items():
                if ok:
                    j["ref"][n] = d if d is not None else 0.0
                elif j["hi"][n] * 2 > MAXHI:
                    raise CH.CharError(f"{j['cc'].name} {corner} {j['sc'].key}: no passing offset up to "
                                       f"{j['hi'][n] * 1e9:.1f} ns at point {n}")
                else:
                    j["hi"][n] *= 2
    # the lower end must fail; passing points are widened (mpw: the narrowest pulse passes -> done)
    pending = {id(j): set(range(j["n"])) for j in jobs}
    for attempt in range(6):
        todo = [j for j in jobs if pending[id(j)]]
        if not todo:
            break
        vs = run(todo, lambda j: j["lo"], lambda j: sorted(pending[id(j)]), f"lo{attempt}")
        for j, v in zip(todo, vs):
            for n, (ok, _, f) in v.items():
                j["flo"][n] = f
                if not ok:
                    pending[id(j)].discard(n)
                elif j["sc"].kind == "mpw":
                    j["hi"][n] = j["lo"][n]
                    pending[id(j)].discard(n)
                elif abs(j["lo"][n]) * 2 > MAXHI:
                    raise CH.CharError(f"{j['cc'].name} {corner} {j['sc'].key}: still passing at "
                                       f"{j['lo'][n] * 1e9:.1f} ns (point {n})")
                else:
                    j["lo"][n] *= 2
    # search, all scenarios in lock-step, only the points not yet resolved: Illinois false
    # position on the push-out where both ends have one, else bisection
    open_ = lambda j: [n for n in range(j["n"]) if j["hi"][n] - j["lo"][n] > RESOLUTION]  # noqa: E731
    rnd = 0
    while True:
        todo = [j for j in jobs if open_(j)]
        if not todo:
            break
        rnd += 1
        if rnd > 40:
            raise CH.CharError("constraint search does not converge")
        for j in todo:
            j["mid"] = [_next_probe(l, h, fl, fh) for l, h, fl, fh in zip(j["lo"], j["hi"], j["flo"], j["fhi"])]
        vs = run(todo, lambda j: j["mid"], open_, f"s{rnd}")
        for j, v in zip(todo, vs):
            for n, (ok, _, f) in v.items():
                side = "hi" if ok else "lo"
                if j.setdefault("last", {}).get(n) == side:   # Illinois: same side twice, halve the other end
                    other = "flo" if ok else "fhi"
                    if j[other][n] is not None:
                        j[other][n] *= 0.5
                j["last"][n] = side
                if ok:
                    j["hi"][n], j["fhi"][n] = j["mid"][n], f
                else:
                    j["lo"][n], j["flo"][n] = j["mid"][n], f
    out: dict = {}
    ci = list(CH.constraint_index())
    for j in jobs:
        sc = j["sc"]
        vals = [h * 1e9 for h in j["hi"]]
        if sc.kind == "mpw":
            entry = dict(pin=sc.x, related=sc.x, timing_type=sc.ttype, table=sc.table, kind=sc.kind,
                         values=[vals], index_1=ci)
        else:
            entry = dict(pin=sc.x, related=sc.c, timing_type=sc.ttype, table=sc.table, kind=sc.kind,
                         values=[vals[i * 4:(i + 1) * 4] for i in range(4)], index_1=ci, index_2=ci)
        out.setdefault(j["cc"].name, {})[sc.key] = entry
    return out
