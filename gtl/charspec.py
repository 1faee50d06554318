"""What the characteriser needs to know about one cell, and a logic model of it.

A `CharCell` holds the cell's pins, the Liberty functions of its outputs, its ff/latch group (if
sequential), its netlist and the kit cell it is compared with.  It is built

  * for our cells from the one description, cells/<family>/cells.yaml (via gtl/cells.py): the
    family's `function:` ("Y = !A", several outputs separated by ';'), and, for sequential cells,
    an optional `liberty:` section, e.g.

        liberty:
          ff: {clocked_on: CLK, next_state: D, clear: "!RESET_B"}     # state IQ / IQN
          functions: {Q: IQ, Q_N: IQN}
          footprint: gtl_dfrbp                                           # optional

    or `latch: {enable: GATE, data_in: D}`.  Functions use Liberty syntax (! ' * & + | ^ ( ) 0 1)
    over the input pins and IQ / IQN;
  * for the kit cells the accuracy test runs on (KIT_SPECS below: written here, from the kit's
    documented functions).

`Model` is a small event model of the cell (three-valued for the stored bit): it finds every
timing arc (which input edge moves which output, through logic, a clock edge, a transparent
latch or an asynchronous clear/preset), the reachable leakage states, and the input sequences
that bring the cell into the state each measurement needs.
"""
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from .env import kit_path

POWER_PINS = ("VDD", "VSS")


class CharSpecError(ValueError):
    pass


# ------------------------------------------------------------------------------------------------
# Liberty boolean expressions
# ------------------------------------------------------------------------------------------------
_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class Expr:
    """Parsed Liberty boolean expression; eval() is three-valued (None = unknown)."""

    def __init__(self, text: str):
        self.text = text.strip()
        self._toks = []
        for m in _TOK.finditer(self.text):
            if m.group(0).strip() == "":
                continue
            if m.group(1):
                self._toks.append(("id", m.group(1)))
            elif m.group(2):
                self._toks.append(("const", int(m.group(2))))
            else:
                self._toks.append(("op", m.group(3)))
        self._i = 0
        if not self._toks:
            raise CharSpecError(f"empty expression '{text}'")
        self.tree = self._or()
        if self._i != len(self._toks):
            raise CharSpecError(f"cannot parse expression '{text}' near token {self._i}")
        self.vars = sorted(self._vars(self.tree))

    # grammar: or := xor ('+'|'|' xor)* ; xor := and ('^' and)* ; and := unary (('*'|'&'|juxt) unary)*
    def _peek(self):
        return self._toks[self._i] if self._i < len(self._toks) else (None, None)

    def _or(self):
        n = self._xor()
        while self._peek() in (("op", "+"), ("op", "|")):
            self._i += 1
            n = ("or", n, self._xor())
        return n

    def _xor(self):
        n = self._and()
        while self._peek() == ("op", "^"):
            self._i += 1
            n = ("xor", n, self._and())
        return n

    def _and(self):
        n = self._unary()
        while True:
            k, v = self._peek()
            if (k, v) in (("op", "*"), ("op", "&")):
                self._i += 1
                n = ("and", n, self._unary())
            elif k in ("id", "const") or (k, v) in (("op", "("), ("op", "!")):
                n = ("and", n, self._unary())      # juxtaposition = AND
            else:
                return n

    def _unary(self):
        k, v = self._peek()
        if (k, v) == ("op", "!"):
            self._i += 1
            n = ("not", self._unary())
        elif (k, v) == ("op", "("):
            self._i += 1
            n = self._or()
            if self._peek() != ("op", ")"):
                raise CharSpecError(f"missing ')' in '{self.text}'")
            self._i += 1
        elif k == "id":
            self._i += 1
            n = ("var", v)
        elif k == "const":
            self._i += 1
            n = ("const", v)
        else:
            raise CharSpecError(f"unexpected '{v}' in '{self.text}'")
        while self._peek() == ("op", "'"):
            self._i += 1
            n = ("not", n)
        return n

    def _vars(self, n):
        if n[0] == "var":
            return {n[1]}
        if n[0] == "const":
            return set()
        return set().union(*(self._vars(c) for c in n[1:]))

    def eval(self, env: dict):
        return self._ev(self.tree, env)

    def _ev(self, n, env):
        op = n[0]
        if op == "var":
            if n[1] not in env:
                raise CharSpecError(f"expression '{self.text}' uses unknown name {n[1]}")
            return env[n[1]]
        if op == "const":
            return n[1]
        if op == "not":
            a = self._ev(n[1], env)
            return None if a is None else 1 - a
        a, b = self._ev(n[1], env), self._ev(n[2], env)
        if op == "and":
            if a == 0 or b == 0:
                return 0
            return None if None in (a, b) else 1
        if op == "or":
            if a == 1 or b == 1:
                return 1
            return None if None in (a, b) else 0
        return None if None in (a, b) else a ^ b       # xor

    def liberty(self) -> str:
        return self.text


# ------------------------------------------------------------------------------------------------
# Cell description for the characteriser
# ------------------------------------------------------------------------------------------------
@dataclass
class CharCell:
    name: str
    pins: dict                     # signal pin -> input|output|clock|inout (port order)
    functions: dict                # output -> Liberty expression text
    netlist: Path                  # file holding .subckt name
    area: float
    kit_ref: str | None = None
    seq: dict | None = None        # {"type": "ff"|"latch", clocked_on/next_state/enable/data_in/clear/preset}
    footprint: str | None = None
    ports: list = field(default_factory=list)   # subckt port order (filled from the netlist)

    @property
    def inputs(self):
        return [p for p, d in self.pins.items() if d in ("input", "clock")]

    @property
    def outputs(self):
        return [p for p, d in self.pins.items() if d == "output"]

    def subckt_text(self) -> str:
        """The cell's .subckt ... .ends block (kit netlists hold every cell in one file)."""
        text = Path(self.netlist).read_text()
        m = re.search(rf"^\.subckt\s+{re.escape(self.name)}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
        if not m:
            raise CharSpecError(f"{self.name}: no .subckt {self.name} in {self.netlist}")
        block = m.group(0)
        head = re.match(r"\.subckt\s+\S+\s+([^\n]*(?:\n\+[^\n]*)*)", block, re.I).group(1)
        self.ports = head.replace("\n+", " ").split()
        missing = [p for p in list(self.pins) + list(POWER_PINS) if p not in self.ports]
        if missing:
            raise CharSpecError(f"{self.name}: netlist {self.netlist} lacks port(s) {missing}")
        extra = [p for p in self.ports if p not in self.pins and p not in POWER_PINS]
        if extra:
            raise CharSpecError(f"{self.name}: netlist {self.netlist} has port(s) {extra} the description lacks")
        return block + "\n"


def parse_function(text: str) -> dict:
    """'Y = !A' or 'Q = IQ; Q_N = IQN' -> {out: expr}."""
    out = {}
    for part in re.split(r"[;,]\s*(?=[A-Za-z_]\w*\s*=)", text.strip()):
        if not part.strip():
            continue
        m = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(.+?)\s*$", part)
        if not m:
            raise CharSpecError(f"function '{text}': expected 'OUT = expression'")
        out[m.group(1)] = m.group(2).strip().rstrip(";")
    return out


def from_cell(cell, netlist: Path) -> CharCell:
    """CharCell for one of our cells (gtl.cells.Cell) on `netlist` (normally the PEX netlist)."""
    lib = cell.spec.get("liberty") or {}
    if not isinstance(lib, dict):
        raise CharSpecError(f"{cell.name}: 'liberty:' must be a mapping")
    funcs = dict(lib.get("functions") or {})
    if not funcs:
        if not cell.function:
            raise CharSpecError(f"{cell.name}: no 'function' and no 'liberty: functions'")
        funcs = parse_function(cell.function)
    seq = None
    for kind in ("ff", "latch"):
        if kind in lib:
            seq = dict(lib[kind], type=kind)
    pins = {p: ("input" if d == "clock" else d) for p, d in cell.pins.items()}
    clocks = {p for p, d in cell.pins.items() if d == "clock"}
    cc = CharCell(name=cell.name, pins=pins, functions=funcs, netlist=Path(netlist), area=cell.area,
                  kit_ref=cell.kit_ref, seq=seq, footprint=lib.get("footprint") or f"gtl_{cell.family}")
    cc.clock_pins = clocks
    validate(cc)
    return cc


def validate(cc: CharCell):
    names = set(cc.inputs) | ({"IQ", "IQN"} if cc.seq else set())
    for o in cc.outputs:
        if o not in cc.functions:
            raise CharSpecError(f"{cc.name}: output {o} has no function")
    for o, f in cc.functions.items():
        if o not in cc.outputs:
            raise CharSpecError(f"{cc.name}: function given for {o}, which is not an output pin")
        bad = set(Expr(f).vars) - names
        if bad:
            raise CharSpecError(f"{cc.name}: function of {o} ('{f}') uses unknown name(s) {sorted(bad)}")
    if cc.seq:
        need = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}[cc.seq["type"]]
        for k in need:
            if k not in cc.seq:
                raise CharSpecError(f"{cc.name}: {cc.seq['type']} group lacks '{k}'")
        for k in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset"):
            if k in cc.seq:
                bad = set(Expr(str(cc.seq[k])).vars) - names
                if bad:
                    raise CharSpecError(f"{cc.name}: {cc.seq['type']} {k} '{cc.seq[k]}' uses unknown {sorted(bad)}")


KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# The kit cells the characteriser is proven on (functions as the kit documents them).
KIT_SPECS = {
    "sg13g2_inv_1": dict(pins={"Y": "output", "A": "input"}, functions={"Y": "!A"}),
    "sg13g2_inv_4": dict(pins={"Y": "output", "A": "input"}, functions={"Y": "!A"}),
    "sg13g2_dfrbp_1": dict(pins={"Q": "output", "Q_N": "output", "CLK": "input", "D": "input",
                                 "RESET_B": "input"},
                           functions={"Q": "IQ", "Q_N": "IQN"},
                           seq=dict(type="ff", clocked_on="CLK", next_state="D", clear="!RESET_B")),
    "sg13g2_dlhq_1": dict(pins={"Q": "output", "D": "input", "GATE": "input"}, functions={"Q": "IQ"},
                          seq=dict(type="latch", enable="GATE", data_in="D")),
}


def kit_cell(name: str) -> CharCell:
    from .kitref import kit_area
    if name not in KIT_SPECS:
        raise CharSpecError(f"no characterisation spec for kit cell {name}; known: {sorted(KIT_SPECS)}")
    s = KIT_SPECS[name]
    cc = CharCell(name=name, pins=dict(s["pins"]), functions=dict(s["functions"]),
                  netlist=kit_path(KIT_NETLIST), area=kit_area(name) or 0.0, kit_ref=name,
                  seq=s.get("seq"), footprint=name.rsplit("_", 1)[0].replace("sg13g2_", ""))
    cc.clock_pins = {"CLK", "GATE"} & set(cc.pins)
    validate(cc)
    return cc


# ------------------------------------------------------------------------------------------------
# Logic model: states, steps, arcs, paths
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    inp: tuple          # input values in CharCell.inputs order
    iq: int | None      # stored bit (None = unknown; always 0 for combinational cells)


@dataclass
class Event:
    """Input pin `pin` moves from `before` (a State) in direction pin_dir (1 rise, 0 fall)."""
    pin: str
    before: State
    after: State
    pin_dir: int
    out_dirs: dict      # output -> 1 rise / 0 fall (outputs that move)
    kind: str           # combinational | edge | clear | preset | transparent
    out_kinds: dict = field(default_factory=dict)   # output -> kind (combinational where the
                                                    # output moves whatever the stored bit does)


class Model:
    def __init__(self, cc: CharCell):
        self.cc = cc
        self.inputs = cc.inputs
        self.fn = {o: Expr(f) for o, f in cc.functions.items()}
        self.seq = cc.seq
        self.sx = {k: Expr(str(v)) for k, v in (cc.seq or {}).items() if k != "type"}

    # env for expression evaluation
    def env(self, inp, iq):
        e = dict(zip(self.inputs, inp))
        e["IQ"] = iq
        e["IQN"] = None if iq is None else 1 - iq
        return e

    def next_iq(self, prev_inp, inp, iq):
        if not self.seq:
            return 0
        e, pe = self.env(inp, iq), self.env(prev_inp, iq)
        clr = self.sx["clear"].eval(e) if "clear" in self.sx else 0
        pre = self.sx["preset"].eval(e) if "preset" in self.sx else 0
        if clr == 1 and pre == 1:
            return None
        if clr == 1:
            return 0
        if pre == 1:
            return 1
        if clr is None or pre is None:
            return None
        if self.seq["type"] == "ff":
            c0, c1 = self.sx["clocked_on"].eval(pe), self.sx["clocked_on"].eval(e)
            if c0 == 0 and c1 == 1:
                return self.sx["next_state"].eval(e)
            if c0 is None or c1 is None:
                return None
            return iq
        en = self.sx["enable"].eval(e)
        if en == 1:
            return self.sx["data_in"].eval(e)
        return iq if en == 0 else None

    def outputs(self, st: State) -> dict:
        e = self.env(st.inp, st.iq)
        return {o: f.eval(e) for o, f in self.fn.items()}

    def flip(self, st: State, pin: str) -> State:
        k = self.inputs.index(pin)
        inp = list(st.inp)
        inp[k] = 1 - inp[k]
        inp = tuple(inp)
        return State(inp, self.next_iq(st.inp, inp, st.iq))

    def stable_states(self) -> list[State]:
        """Every (inputs, stored bit) the cell can rest in (inputs held, nothing changes)."""
        out = []
        for inp in itertools.product((0, 1), repeat=len(self.inputs)):
            for iq in ((0, 1) if self.seq else (0,)):
                if self.next_iq(inp, inp, iq) == iq:
                    out.append(State(inp, iq))
        return out

    def classify(self, before: State, after: State, pin: str) -> str:
        if not self.seq or after.iq == before.iq:
            return "combinational"
        e = self.env(after.inp, before.iq)
        if "clear" in self.sx and self.sx["clear"].eval(e) == 1:
            return "clear"
        if "preset" in self.sx and self.sx["preset"].eval(e) == 1:
            return "preset"
        if self.seq["type"] == "ff":
            return "edge"
        if pin in self.sx["enable"].vars:
            return "edge"          # latch opening
        return "transparent"

    def events(self) -> list[Event]:
        out = []
        for st in self.stable_states():
            o0 = self.outputs(st)
            for p in self.inputs:
                nxt = self.flip(st, p)
                if nxt.iq is None:
                    continue
                o1 = self.outputs(nxt)
                moved = {o: o1[o] for o in o0 if o0[o] is not None and o1[o] is not None and o0[o] != o1[o]}
                if moved:
                    k = self.inputs.index(p)
                    kind = self.classify(st, nxt, p)
                    # an output that takes its new value with the old stored bit as well moves
                    # through logic (e.g. a mux selecting an input), not through the state
                    held = self.outputs(State(nxt.inp, st.iq))
                    ok = {o: ("combinational" if held[o] == o1[o] else kind) for o in moved}
                    out.append(Event(p, st, nxt, 1 - st.inp[k], moved, kind, ok))
        return out

    def when(self, st: State, exclude: str) -> str:
        return "&".join((p if v else f"!{p}") for p, v in zip(self.inputs, st.inp) if p != exclude)

    def stored_literal(self, iq: int) -> str:
        """The stored bit as a `when` literal: an output that shows it (function IQ or IQN), as
        the kit names it ("Q", "!Q_N"), else the ff/latch variable itself ("IQ", "!IQ")."""
        for o, f in self.cc.functions.items():
            if f.strip() in ("IQ", "IQN"):
                v = iq if f.strip() == "IQ" else 1 - iq
                return o if v else f"!{o}"
        return "IQ" if iq else "!IQ"

    def state_when(self, st: State, exclude: str | None = None) -> str:
        """`when` of a state: its inputs (but `exclude`) and, for a sequential cell, the stored bit."""
        w = self.when(st, exclude)
        if self.seq and st.iq is not None:
            w = "&".join(x for x in (w, self.stored_literal(st.iq)) if x)
        return w

    # shortest input sequence from `start` to `goal` (single-pin flips), through known states
    def path(self, start: State, goal: State) -> list[str]:
        if start == goal:
            return []
        seen = {start: None}
        q = deque([start])
        while q:
            s = q.popleft()
            for p in self.inputs:
                n = self.flip(s, p)
                if n in seen:
                    continue
                seen[n] = (s, p)
                if n == goal:
                    pins = []
                    while seen[n] is not None:
                        n, p2 = seen[n]
                        pins.append(p2)
                    return pins[::-1]
                q.append(n)
        raise CharSpecError(f"{self.cc.name}: state {goal} cannot be reached from {start}")

    def initial(self) -> State:
        return State(tuple(0 for _ in self.inputs), None if self.seq else 0)

    def run(self, start: State, pins: list[str]) -> State:
        s = start
        for p in pins:
            s = self.flip(s, p)
        return s


# ------------------------------------------------------------------------------------------------
# Arcs: the timing groups the Liberty will hold
# ------------------------------------------------------------------------------------------------
@dataclass
class Arc:
    pin: str                 # related pin
    out: str
    ttype: str               # combinational | rising_edge | falling_edge | clear | preset
    sense: str               # positive_unate | negative_unate | non_unate
    when: str | None         # condition on the other inputs (combinational arcs with several states)
    events: dict             # out_dir (1/0) -> the representative Event (fewest inputs high)
    cases: dict = field(default_factory=dict)   # out_dir -> every Event the group covers: its
                                                # tables hold the worst of them (no `when` tells
                                                # them apart)

    @property
    def key(self):
        w = f"_{re.sub(r'[^A-Za-z0-9]', '', self.when.replace('!', 'n'))}" if self.when else ""
        return f"{self.pin}_{self.out}_{self.ttype}{w}"


def _pref(ev: Event) -> tuple:
    # deterministic choice of the representative state: fewest inputs high, then lexicographic
    return (sum(ev.before.inp), ev.before.inp, ev.before.iq or 0)


def arcs(model: Model) -> list[Arc]:
    evs = model.events()
    groups: dict = {}
    for ev in evs:
        for o, d in ev.out_dirs.items():
            kind = ev.out_kinds.get(o, ev.kind)
            if kind in ("combinational", "transparent"):
                tt = "combinational"
            elif kind == "edge":
                tt = "rising_edge" if ev.pin_dir == 1 else "falling_edge"
            else:
                tt = "preset" if d == 1 else "clear"
            groups.setdefault((ev.pin, o, tt), []).append((ev, d))
    out = []
    for (pin, o, tt), lst in groups.items():
        if tt == "combinational":
            # side states (the other inputs) grouped by the sense they give; one timing group per
            # sense, with `when` = the literals its side states share (no `when` if one group)
            by_side: dict = {}
            for ev, d in lst:
                by_side.setdefault(model.when(ev.before, pin), []).append((ev, d))
            by_sense: dict = {}
            for side, items in by_side.items():
                senses = {("positive_unate" if ev.pin_dir == d else "negative_unate") for ev, d in items}
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                by_sense.setdefault(sense, []).append((side, items))
            multi = len(by_sense) > 1
            for sense in sorted(by_sense):
                sides = by_sense[sense]
                items = [x for _, its in sides for x in its]
                lits = [set(sd.split("&")) if sd else set() for sd, _ in sides]
                common = set.intersection(*lits) if lits else set()
                when = "&".join(l for l in (model.when(items[0][0].before, pin).split("&")) if l in common) or None
                evd, cases = {}, {}
                for ev, d in sorted(items, key=lambda x: _pref(x[0])):
                    evd.setdefault(d, ev)
                    cases.setdefault(d, []).append(ev)
                out.append(Arc(pin, o, tt, sense, when if multi else None, evd, cases))
        else:
            evd, cases = {}, {}
            for ev, d in sorted(lst, key=lambda x: _pref(x[0])):
                evd.setdefault(d, ev)
                cases.setdefault(d, []).append(ev)
            if tt in ("rising_edge", "falling_edge"):
                sense = "non_unate"
            else:
                ev = next(iter(evd.values()))
                sense = "positive_unate" if ev.pin_dir == next(iter(evd)) else "negative_unate"
            out.append(Arc(pin, o, tt, sense, None, evd, cases))
    order = {p: i for i, p in enumerate(model.cc.pins)}
    out.sort(key=lambda a: (order[a.out], order[a.pin], a.ttype, a.when or ""))
    return out


def clock_pins(model: Model) -> set:
    if not model.seq:
        return set()
    e = model.sx["clocked_on"] if model.seq["type"] == "ff" else model.sx["enable"]
    return set(e.vars) & set(model.inputs)


def async_pins(model: Model) -> set:
    s = set()
    for k in ("clear", "preset"):
        if k in model.sx:
            s |= set(model.sx[k].vars)
    return s & set(model.inputs)
