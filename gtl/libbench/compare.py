"""A Liberty file against the bench's measurements (build/libbench/<corner>/<cell>.json), entry by
entry, as a timing or power tool would read the Liberty:

  delay / transition   every timing group's cell_rise / cell_fall / *_transition at every bench
                       point whose event the group covers (related pin, timing type, `when`); the
                       worst (largest) of the events a group covers
  sense                timing_sense against the measured directions (all same: positive_unate, all
                       opposite: negative_unate, both: non_unate)
  power                per event, what a tool charges (the input pin's internal_power whose `when`
                       holds, else its default group; plus, for each output that moves, its
                       internal_power related to the pin) against the event's measured energy; the
                       worst event of those charged from the same tables; an event with energy and
                       no group is a finding
  leakage              each state matched by exactly one leakage_power `when`, its value against
                       the settled power; cell_leakage_power within the states' range
  capacitance          rise/fall_capacitance against the median of the measured pin charges, the
                       ranges covering them, capacitance between the two
  setup / hold / recovery / removal, min_pulse_width
                       the constraint tables against the searches (the worst case a table covers);
                       a pulse width must not be under the measured capture limit (unsafe) nor far
                       over it (pessimistic)
Tolerances, with their reasons: gtl/libbench/tolerances.yaml.  Off the table grid the allowance is
the stated tolerance plus the bench's own interpolation error at that point (its four grid
neighbours interpolated against its own off-grid value).
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from ..liberty_read import interp, parse_file
from . import logic as L

HERE = Path(__file__).resolve().parent
TOL_FILE = HERE / "tolerances.yaml"
NS, PF, PJ = 1e-9, 1e-12, 1e-12        # Liberty units (time_unit 1ns, pf, energy pJ); leakage pW


def tolerances(path: Path = TOL_FILE) -> dict:
    d = yaml.safe_load(path.read_text())
    out = {}
    for k, v in d["entries"].items():
        out[k] = v
    return out


@dataclass
class Finding:
    cell: str
    corner: str
    entry: str          # delay | transition | sense | power | leakage | capacitance | setup | ...
    pin: str
    what: str           # the table / group
    ok: bool
    ratio: float = float("nan")      # Liberty / bench
    lib: float = float("nan")
    bench: float = float("nan")
    allowed: str = ""
    where: str = ""
    limit: float = float("nan")      # the allowed |Liberty - bench| (Liberty units), where numeric
    rel: str = ""                    # the related (switching) pin of an arc or an output's power

    @property
    def key(self) -> str:
        """<cell>/<pin>[<-<related pin>]/<entry>: the name NOT_MET.md rows use."""
        return f"{self.cell}/{self.pin}{'<-' + self.rel if self.rel else ''}/{self.entry}"

    @property
    def table(self) -> str:
        """The Liberty table (or attribute) the entry is read from: cell_rise, fall_transition,
        rise_constraint, rise_capacitance, ...; for power the related pin's edge (rise_power /
        fall_power of the event); leakage_power or cell_leakage_power; timing_sense."""
        m = re.search(r"\b(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint|"
                      r"rise_capacitance_range|fall_capacitance_range|rise_capacitance|fall_capacitance|capacitance)\b",
                      self.what)
        if m:
            return m.group(1)
        if self.entry == "power":
            m = re.match(r"\S+ (rise|fall)\b", self.what)
            return f"{m.group(1)}_power" if m else "internal_power"
        if self.entry == "leakage":
            return "cell_leakage_power" if self.what.startswith("cell_leakage_power") else "leakage_power"
        if self.entry == "sense":
            return "timing_sense"
        return self.entry

    @property
    def item(self) -> str:
        """<pin>[<-<related pin>]/<entry>/<table>@<corner>: one figure of the cell, as a NOT_MET.md row
        names it (lib_bench: `<cell>/<item> in LO..HI`)."""
        return f"{self.pin}{'<-' + self.rel if self.rel else ''}/{self.entry}/{self.table}@{self.corner}"

    @property
    def excess(self) -> float:
        """(Liberty - bench) / the allowed difference: past +1 or -1 fails; positive where the Liberty
        is the larger (slower, more energy, a longer constraint); NaN where there is no number."""
        if not (self.limit == self.limit and self.limit > 0 and self.lib == self.lib and self.bench == self.bench):
            return float("nan")
        return (self.lib - self.bench) / self.limit

    def line(self) -> str:
        r = "" if math.isnan(self.ratio) else f" Liberty/bench {self.ratio:.3f}"
        return (f"{'ok ' if self.ok else 'BAD'} {self.corner} {self.key} {self.what}{r} "
                f"(Liberty {self.lib:.4g}, bench {self.bench:.4g}; {self.allowed}) {self.where}")


# ------------------------------------------------------------------------------------------------
def env_of(logic: L.CellLogic, st: dict) -> dict:
    e = dict(st)
    e.update(logic.out(st))
    if "IQ" in e:
        e["IQN"] = 1 - e["IQ"]
    return e


def when_ok(g, env) -> bool | None:
    w = g.attr("when")
    if w is None:
        return None
    return bool(L.Expr(w)(env))


def limit(bench: float, tol: dict, extra: float = 0.0) -> float:
    return (tol.get("rel", 0.0) + extra) * abs(bench) + tol.get("abs", 0.0)


def within(lib: float, bench: float, tol: dict, extra: float = 0.0) -> tuple[bool, str]:
    """|lib - bench| <= rel x |bench| + abs (+ extra x |bench| off the grid).  NaN fails."""
    rel, ab = tol.get("rel", 0.0), tol.get("abs", 0.0)
    lim = limit(bench, tol, extra)
    ok = abs(lib - bench) <= lim
    return bool(ok), f"|diff| <= {rel * 100:.0f} %{'' if not extra else f' + {extra * 100:.1f} % interp.'}" + \
        (f" + {ab:g}" if ab else "")


# ------------------------------------------------------------------------------------------------
class Check:
    def __init__(self, lib, bench: dict, logic: L.CellLogic, tol: dict):
        self.lib = lib if hasattr(lib, "groups") else parse_file(lib)
        self.cellg = self.lib.group("cell", bench["cell"])
        self.b = bench
        self.logic = logic
        self.tol = tol
        self.cell, self.corner = bench["cell"], bench["corner"]
        self.f: list[Finding] = []

    def add(self, **kw):
        self.f.append(Finding(self.cell, self.corner, **kw))

    def run(self) -> list[Finding]:
        if self.cellg is None:
            self.add(entry="cell", pin="-", what="cell group", ok=False, where="not in the Liberty")
            return self.f
        self.arcs()
        self.power()
        self.leakage()
        self.caps()
        self.constraints()
        return self.f

    # -- helpers ----------------------------------------------------------------------------------
    def pins(self):
        return {p.name: p for p in self.cellg.all("pin")}

    def events_by_point(self):
        """{(pt tag, slew, load): [events]}"""
        out = {}
        for e in self.b["events"]:
            out.setdefault(e["pt"], []).append(e)
        return out

    def interp_err(self, evs, pt, getter):
        """The bench's own interpolation error at off-grid point pt: the value bilinear-interpolated
        from its four grid neighbours (same events) against the value measured there."""
        e0 = [e for e in evs if e["pt"] == pt]
        if not e0:
            return None
        s, c = e0[0]["slew"], e0[0]["load"]
        errs = []
        for e in e0:
            same = [x for x in self.b["events"] if x["pin"] == e["pin"] and x["rise"] == e["rise"]
                    and x["state"] == e["state"] and x["pt"].startswith("g")]
            pts = {(x["slew"], x["load"]): getter(x) for x in same if getter(x) is not None}
            sl = sorted({p[0] for p in pts})
            ld = sorted({p[1] for p in pts})
            lo_s = [a for a in sl if a <= s]
            hi_s = [a for a in sl if a >= s]
            lo_c = [a for a in ld if a <= c]
            hi_c = [a for a in ld if a >= c]
            if not (lo_s and hi_s and lo_c and hi_c):
                continue
            s0, s1, c0, c1 = max(lo_s), min(hi_s), max(lo_c), min(hi_c)
            try:
                q = [[pts[(a, b)] for b in (c0, c1)] for a in (s0, s1)]
            except KeyError:
                continue
            fs = 0 if s1 == s0 else (s - s0) / (s1 - s0)
            fc = 0 if c1 == c0 else (c - c0) / (c1 - c0)
            v = (q[0][0] * (1 - fs) * (1 - fc) + q[1][0] * fs * (1 - fc) + q[0][1] * (1 - fs) * fc + q[1][1] * fs * fc)
            m = getter(e)
            if m:
                errs.append(abs(v - m) / abs(m))
        return max(errs) if errs else None

    # -- delay, transition, sense --------------------------------------------------------------
    def arc_events(self, out_pin: str, tg) -> list:
        rel = tg.attr("related_pin")
        tt = tg.attr("timing_type", "combinational")
        evs = []
        for e in self.b["events"]:
            if e["pin"] != rel or out_pin not in e["moves"]:
                continue
            if tt in ("rising_edge",) and not e["rise"]:
                continue
            if tt in ("falling_edge",) and e["rise"]:
                continue
            w = when_ok(tg, env_of(self.logic, e["state"]))
            if w is False:
                continue
            evs.append(e)
        return evs

    def arcs(self):
        tol = self.tol
        covered = set()
        for pname, pin in self.pins().items():
            if pin.attr("direction") != "output":
                continue
            for tg in pin.all("timing"):
                tt = tg.attr("timing_type", "combinational")
                if tt in ("min_pulse_width",) or "setup" in tt or "hold" in tt or "recovery" in tt or "removal" in tt:
                    continue
                rel = tg.attr("related_pin")
                what = f"{pname} <- {rel} {tt}" + (f" when {tg.attr('when')}" if tg.attr("when") else "")
                evs = self.arc_events(pname, tg)
                for e in evs:
                    covered.add((e["pin"], e["rise"], json.dumps(e["state"], sort_keys=True), pname))
                if not evs:
                    self.add(entry="delay", pin=pname, rel=rel, what=what, ok=False, where="no event of the cell moves "
                             f"{pname} through this arc")
                    continue
                # sense
                dirs = {(1 if e["rise"] else -1) * e["moves"][pname] for e in evs}
                meas = "positive_unate" if dirs == {1} else "negative_unate" if dirs == {-1} else "non_unate"
                sense = tg.attr("timing_sense")
                if sense is not None or tt == "combinational":
                    self.add(entry="sense", pin=pname, rel=rel, what=what, ok=(sense == meas),
                             allowed=f"measured {meas}", where=f"Liberty {sense}")
                for tab, kind, odir in (("cell_rise", "delay", 1), ("cell_fall", "delay", -1),
                                        ("rise_transition", "transition", 1), ("fall_transition", "transition", -1)):
                    g = tg.group(tab)
                    sel = [e for e in evs if e["moves"][pname] == odir]
                    if g is None:
                        if sel:
                            self.add(entry=kind, pin=pname, rel=rel, what=f"{what} {tab}", ok=False,
                                     where=f"no {tab} table, the bench sees {pname} {'rise' if odir > 0 else 'fall'}")
                        continue
                    if not sel:
                        self.add(entry=kind, pin=pname, rel=rel, what=f"{what} {tab}", ok=False,
                                 where=f"a {tab} table, but {pname} never {'rises' if odir > 0 else 'falls'} by this arc")
                        continue
                    get = (lambda e, o=pname: e["delay"].get(o)) if kind == "delay" else \
                        (lambda e, o=pname: e["trans"].get(o))
                    self._table(g, sel, get, kind, pname, f"{what} {tab}", tol[kind], NS, rel=rel)
        for e in self.b["events"]:
            for o in e["moves"]:
                k = (e["pin"], e["rise"], json.dumps(e["state"], sort_keys=True), o)
                if k not in covered and e["pt"] == "g00":
                    self.add(entry="delay", pin=o, rel=e["pin"], what=f"{o} <- {e['pin']}", ok=False,
                             where=f"no timing group covers {e['pin']} {'rise' if e['rise'] else 'fall'} "
                                   f"from {e['state']} (it moves {o})")

    def _table(self, g, evs, get, entry, pin, what, tol, unit, rel=""):
        by = {}
        for e in evs:
            v = get(e)
            if v is None:
                continue
            by.setdefault(e["pt"], []).append((e, v))
        for pt, lst in sorted(by.items()):
            worst_e, b = max(lst, key=lambda x: x[1])
            b = b / unit
            s, c = worst_e["slew"], worst_e["load"]
            lib = interp(g, s / NS, c / PF)
            extra = 0.0
            if pt.startswith("o"):
                extra = self.interp_err(evs, pt, get) or 0.0
            ok, allowed = within(lib, b, tol, extra)
            self.add(entry=entry, pin=pin, rel=rel, what=what, ok=ok, ratio=lib / b if b else float("nan"), lib=lib,
                     bench=b, allowed=allowed, limit=limit(b, tol, extra), where=f"at {s / NS:.4g} ns, {c / PF:.4g} pF ({pt}; worst of {len(lst)} case(s): "
                                           f"{worst_e['pin']}{'r' if worst_e['rise'] else 'f'} {worst_e['state']})")

    # -- internal power ----------------------------------------------------------------------------
    def _groups_for(self, pin_g, env) -> list:
        """An input pin's internal_power groups a tool charges in state env: those whose `when`
        holds, else those without a `when`."""
        cond, default = [], []
        for ip in pin_g.all("internal_power"):
            w = when_ok(ip, env)
            if w is None:
                default.append(ip)
            elif w:
                cond.append(ip)
        return cond if cond else default

    def power(self):
        """Per event, what a tool charges: the switching input's internal_power (related to itself
        or to no pin) whose `when` holds, else its default group; plus, for each output that moves,
        its internal_power related to the switching pin (a `when` that holds, else the default).
        Events charged from the same output tables (or, when no output moves, the same input
        tables) are the cases one table covers: the worst (most energy) must agree within the
        tolerance, and no other may be charged less than it costs (beyond the tolerance)."""
        tol = self.tol["power"]
        pins = self.pins()
        groups = {}
        ambiguous = set()
        for e in self.b["events"]:
            env = env_of(self.logic, e["state"])
            charged_in, charged_out = [], []
            ipin = pins.get(e["pin"])
            if ipin is not None:
                use = [ip for ip in self._groups_for(ipin, env) if ip.attr("related_pin") in (None, e["pin"])]
                if sum(1 for ip in use if ip.attr("when") is not None) > 1:
                    ambiguous.add((e["pin"], "", json.dumps(e["state"], sort_keys=True),
                                   ", ".join(ip.attr("when") for ip in use)))
                for ip in use:
                    t = ip.group("rise_power" if e["rise"] else "fall_power")
                    if t is not None:
                        charged_in.append((e["pin"], id(t), t))
            for o, d in e["moves"].items():
                opin = pins.get(o)
                if opin is None:
                    continue
                mine = [ip for ip in opin.all("internal_power") if ip.attr("related_pin") == e["pin"]]
                cond = [ip for ip in mine if when_ok(ip, env)]
                if len(cond) > 1:
                    ambiguous.add((o, e["pin"], json.dumps(e["state"], sort_keys=True),
                                   ", ".join(ip.attr("when") for ip in cond)))
                use = cond if cond else [ip for ip in mine if ip.attr("when") is None]
                for ip in use:
                    t = ip.group("rise_power" if d > 0 else "fall_power")
                    if t is not None:
                        charged_out.append((o, id(t), t))
            table_ids = tuple(sorted(x[1] for x in (charged_out if e["moves"] else charged_in)))
            sig = (e["pin"], e["rise"], tuple(sorted(e["moves"].items())), table_ids)
            groups.setdefault(sig, []).append((e, charged_in + charged_out))
        for pin, rel, st, whens in sorted(ambiguous):
            self.add(entry="power", pin=pin, rel=rel, what=f"internal_power of {pin}" + (f" related {rel}" if rel else ""),
                     ok=False, where=f"state {st}: more than one `when` holds ({whens}); a tool charges one of them")
        for sig, lst in groups.items():
            pin, rise = sig[0], sig[1]
            moves = dict(sig[2])
            mv = ", ".join(o + ("+" if d > 0 else "-") for o, d in moves.items())
            what = f"{pin} {'rise' if rise else 'fall'}" + (f" moving {mv}" if moves else " (no output moves)")
            key_pin = pin if not moves else sorted(moves)[0]
            by = {}
            for e, ch in lst:
                by.setdefault(e["pt"], []).append((e, ch))
            for pt, evs in sorted(by.items()):
                worst, wch = max(evs, key=lambda x: x[0]["energy"])
                s, c = worst["slew"], worst["load"]
                where = (f"at {s / NS:.4g} ns, {c / PF:.4g} pF ({pt}; worst of {len(evs)} state(s): "
                         f"{worst['state']})")
                if not wch:
                    b = worst["energy"] / PJ
                    ok = abs(b) <= tol.get("abs", 0.0)
                    self.add(entry="power", pin=pin, what=f"{what}: no internal_power group", ok=ok, ratio=0.0,
                             lib=0.0, bench=b, allowed=f"an event of {b * 1e3:.2f} fJ needs a group", where=where)
                    continue
                extra = 0.0
                if pt.startswith("o"):
                    extra = self.interp_err([x for x, _ in lst], pt, lambda x: x["energy"]) or 0.0

                def lib_of(ch):
                    return sum(interp(t, s / NS, c / PF) for _, _, t in ch)
                b = worst["energy"] / PJ
                lib = lib_of(wch)
                ok, allowed = within(lib, b, tol, extra)
                tables = ", ".join(sorted({f"{o}:{t.kind}" for o, _, t in wch}))
                # the other cases of the same tables: none charged less than it costs
                under = []
                for e, ch in evs:
                    if e is worst:
                        continue
                    be, le = e["energy"] / PJ, lib_of(ch)
                    if le < be - ((tol["rel"] + extra) * abs(be) + tol.get("abs", 0.0)):
                        under.append(f"{e['state']}: {le * 1e3:.2f} < {be * 1e3:.2f} fJ")
                if under:
                    ok = False
                self.add(entry="power", pin=key_pin, rel=pin if moves else "", what=f"{what} [{tables}]", ok=ok,
                         ratio=lib / b if b else float("nan"), lib=lib, bench=b, allowed=allowed + " pJ",
                         limit=limit(b, tol, extra),
                         where=where + (f"; charged less than it costs: {'; '.join(under)}" if under else ""))

    # -- leakage ---------------------------------------------------------------------------------
    def leakage(self):
        tol = self.tol["leakage"]
        groups = self.cellg.all("leakage_power")
        hits = {id(g): [] for g in groups}
        for s in self.b["leak"]:
            env = env_of(self.logic, s["state"])
            m = [g for g in groups if g.attr("when") is not None and when_ok(g, env)]
            st = " ".join(f"{k}={v}" for k, v in sorted(s["state"].items()))
            if not s.get("settled", False):
                self.add(entry="leakage", pin="-", what=f"state {st}", ok=False, bench=s["power"] * 1e12,
                         where="the bench's leakage did not settle")
            if len(m) != 1:
                self.add(entry="leakage", pin="-", what=f"state {st}", ok=False, bench=s["power"] * 1e12,
                         where=f"{len(m)} leakage_power groups match this state" +
                               (f" (when {', '.join(g.attr('when') for g in m)})" if m else ""))
                continue
            hits[id(m[0])].append(s)
        for g in groups:
            w = g.attr("when")
            if w is None:
                continue
            lst = hits[id(g)]
            if not lst:
                if not any(when_ok(g, env_of(self.logic, s["state"])) for s in self.b["leak"]):
                    self.add(entry="leakage", pin="-", what=f"when {w}", ok=False,
                             where="no state of the cell matches this group")
                continue
            lib = float(g.attr("value"))
            hi = max(s["power"] for s in lst) * 1e12
            lo = min(s["power"] for s in lst) * 1e12
            b = hi if lib > hi else lo if lib < lo else lib
            ok, allowed = within(lib, b, tol)
            self.add(entry="leakage", pin="-", what=f"when {w}", ok=ok, ratio=lib / b if b else float("nan"),
                     lib=lib, bench=b, allowed=allowed + " pW", where=f"{len(lst)} state(s)", limit=limit(b, tol))
        cl = self.cellg.attr("cell_leakage_power")
        if cl is not None and self.b["leak"]:
            lib = float(cl)
            ps = [s["power"] * 1e12 for s in self.b["leak"]]
            b = float(np.mean(ps))
            ok, allowed = within(lib, b, tol)
            self.add(entry="leakage", pin="-", what="cell_leakage_power (mean of the states)", ok=ok,
                     ratio=lib / b if b else float("nan"), lib=lib, bench=b, allowed=allowed + " pW",
                     where=f"{len(ps)} states")

    # -- capacitance ----------------------------------------------------------------------------
    def caps(self):
        tol = self.tol["capacitance"]
        for pname, pin in self.pins().items():
            if pin.attr("direction") != "input":
                continue
            vals = {1: [], 0: []}
            for e in self.b["events"]:
                if e["pin"] == pname and e.get("cap") is not None:
                    vals[e["rise"]].append(e["cap"])
            if not vals[1] or not vals[0]:
                self.add(entry="capacitance", pin=pname, what="pin", ok=False, where="no bench edge on the pin")
                continue
            med = {k: float(np.median(v)) for k, v in vals.items()}
            for k, name in ((1, "rise_capacitance"), (0, "fall_capacitance")):
                a = pin.attr(name)
                if a is None:
                    continue
                lib = float(a) * PF
                ok, allowed = within(lib / PF, med[k] / PF, tol)
                self.add(entry="capacitance", pin=pname, what=name, ok=ok, ratio=lib / med[k], lib=lib / PF * 1e3,
                         bench=med[k] / PF * 1e3, allowed=allowed, where=f"median of {len(vals[k])} edges (fF)",
                         limit=limit(med[k] / PF, tol) * 1e3)
                rng = pin.cattr(f"{name}_range")
                if rng:
                    lo, hi = (float(x) * PF for x in ",".join(rng).split(","))
                    bl, bh = min(vals[k]), max(vals[k])
                    ok = lo <= bl * (1 + tol["rel"]) and hi >= bh * (1 - tol["rel"])
                    self.add(entry="capacitance", pin=pname, what=f"{name}_range", ok=ok,
                             ratio=(lo / bl), lib=lo / PF * 1e3, bench=bl / PF * 1e3,
                             allowed=f"covers {bl / PF * 1e3:.3f}..{bh / PF * 1e3:.3f} fF within {tol['rel'] * 100:.0f} %",
                             where=f"range {lo / PF * 1e3:.3f}..{hi / PF * 1e3:.3f} fF")
            a = pin.attr("capacitance")
            if a is not None:
                lib = float(a) * PF
                b = 0.5 * (med[0] + med[1])
                ok, allowed = within(lib / PF, b / PF, tol)
                self.add(entry="capacitance", pin=pname, what="capacitance", ok=ok, ratio=lib / b, lib=lib / PF * 1e3,
                         bench=b / PF * 1e3, allowed=allowed, where="mean of the rise and fall medians (fF)",
                         limit=limit(b / PF, tol) * 1e3)

    # -- constraints -------------------------------------------------------------------------------
    def constraints(self):
        tol = self.tol
        pins = self.pins()
        seen = set()
        for pname, pin in pins.items():
            for tg in pin.all("timing"):
                tt = tg.attr("timing_type", "")
                kind = next((k for k in ("setup", "hold", "recovery", "removal") if tt.startswith(k)), None)
                if tt == "min_pulse_width":
                    kind = "mpw"
                if kind is None:
                    continue
                rel = tg.attr("related_pin")
                for tab, xr in (("rise_constraint", 1), ("fall_constraint", 0)):
                    g = tg.group(tab)
                    sel = [c for c in self.b["constraints"] if c["kind"] == kind and c["x"] == pname
                           and c["x_rise"] == xr and (kind == "mpw" or c["c"] == rel)]
                    what = f"{pname} {tt} {tab}" + (f" (related {rel})" if kind != "mpw" else "")
                    if g is None:
                        if sel:
                            self.add(entry=_entry(kind), pin=pname, what=what, ok=False,
                                     where="no table; the bench finds this constraint")
                        continue
                    seen.add((kind, pname, xr))
                    if not sel:
                        self.add(entry=_entry(kind), pin=pname, what=what, ok=False,
                                 where="a table, but the cell's description has no such constraint")
                        continue
                    by = {}
                    for c in sel:
                        by.setdefault(c["tag"], []).append(c)
                    for tag, lst in sorted(by.items()):
                        w = max(lst, key=lambda c: c["value"])
                        b = w["value"] / NS
                        if kind == "mpw":
                            lib = interp(g, w["cslew"] / NS)
                            t = tol["min_pulse_width"]
                            ok = b * (1 - t["under"]) <= lib <= b * (1 + t["over"]) + t.get("abs", 0.0)
                            allowed = f"{(1 - t['under']):.2f} x .. {1 + t['over']:.2f} x bench + {t.get('abs', 0):g} ns"
                            lim = b * t["under"]
                        else:
                            lib = interp(g, w["cslew"] / NS, w["rslew"] / NS)
                            ok, allowed = within(lib, b, tol[kind])
                            allowed += " ns"
                            lim = limit(b, tol[kind])
                        self.add(entry=_entry(kind), pin=pname, what=what, ok=ok, limit=lim * 1e3,
                                 ratio=lib / b if b else float("nan"), lib=lib * 1e3, bench=b * 1e3,
                                 allowed=allowed, where=f"at {w['cslew'] / NS:.4g} / {w['rslew'] / NS:.4g} ns ({tag}; "
                                                        f"worst of {len(lst)} case(s){': ' + w['case'] if w['case'] else ''}) (ps)")
        for c in self.b["constraints"]:
            k = (c["kind"], c["x"], c["x_rise"])
            if k not in seen:
                seen.add(k)
                self.add(entry=_entry(c["kind"]), pin=c["x"], what=f"{c['kind']} {c['x']} {'rise' if c['x_rise'] else 'fall'}",
                         ok=False, bench=c["value"] / NS * 1e3, where="the bench finds this constraint; the Liberty has no table")


def _entry(kind):
    return "min_pulse_width" if kind == "mpw" else kind


def check(lib, bench_json: dict, logic: L.CellLogic, tol: dict | None = None) -> list[Finding]:
    """lib: a Liberty file's path or its parsed library group (gtl.liberty_read.parse_file)."""
    return Check(lib if hasattr(lib, "groups") else Path(lib), bench_json, logic, tol or tolerances()).run()
