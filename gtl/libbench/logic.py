"""The bench's own logic model of a row cell, from its description (cells/<family>/cells.yaml):
boolean expressions in Liberty syntax, the states a cell can be in, what one input edge does, and
the shortest input sequence that brings a fresh instance into a state.  Written apart from
gtl/charspec.py: the independent Liberty check must not share the characteriser's model.

A state is a dict {pin: 0/1} of the inputs plus 'IQ' (the stored bit) for a flop or latch.
"""
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass


class LogicError(ValueError):
    pass


# ------------------------------------------------------------------------------------------------
# expressions: ! ' (not), & * juxtaposition (and), ^ (xor), | + (or), 0 1, parentheses
# ------------------------------------------------------------------------------------------------
_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text: str) -> list[str]:
    out = []
    for m in _TOK.finditer(text.strip()):
        if m.group(0).strip() == "":
            continue
        tok = m.group(1) or m.group(2) or m.group(3)
        if tok not in "()!'&*|+^" and not m.group(1) and not m.group(2):
            raise LogicError(f"'{text}': cannot read '{tok}'")
        out.append(tok)
    return out


class Expr:
    """A parsed boolean expression: Expr('!D0 & CLK')(env) -> 0/1; .names are the pins it uses."""

    def __init__(self, text: str):
        self.text = text
        self._t = _tokens(text)
        self._i = 0
        if not self._t:
            raise LogicError(f"empty expression '{text}'")
        self._tree = self._or()
        if self._i != len(self._t):
            raise LogicError(f"'{text}': unexpected '{self._t[self._i]}'")
        self.names = sorted({t for t in self._t if re.fullmatch(r"[A-Za-z_]\w*", t)})

    def _peek(self):
        return self._t[self._i] if self._i < len(self._t) else None

    def _or(self):
        a = self._xor()
        while self._peek() in ("|", "+"):
            self._i += 1
            a = ("or", a, self._xor())
        return a

    def _xor(self):
        a = self._and()
        while self._peek() == "^":
            self._i += 1
            a = ("xor", a, self._and())
        return a

    def _and(self):
        a = self._not()
        while True:
            t = self._peek()
            if t in ("&", "*"):
                self._i += 1
            elif t is None or not (t in ("(", "!", "0", "1") or re.fullmatch(r"[A-Za-z_]\w*", t)):
                return a                            # (a name, '(' or '!' next: juxtaposition)
            a = ("and", a, self._not())

    def _not(self):
        if self._peek() == "!":
            self._i += 1
            a = ("not", self._not())
        else:
            a = self._atom()
        while self._peek() == "'":
            self._i += 1
            a = ("not", a)
        return a

    def _atom(self):
        t = self._peek()
        if t is None:
            raise LogicError(f"'{self.text}': ends early")
        self._i += 1
        if t == "(":
            a = self._or()
            if self._peek() != ")":
                raise LogicError(f"'{self.text}': missing ')'")
            self._i += 1
            return a
        if t in ("0", "1"):
            return ("const", int(t))
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            return ("var", t)
        raise LogicError(f"'{self.text}': unexpected '{t}'")

    def __call__(self, env: dict) -> int:
        def ev(n):
            op = n[0]
            if op == "const":
                return n[1]
            if op == "var":
                if n[1] not in env:
                    raise LogicError(f"'{self.text}': no value for {n[1]}")
                return int(env[n[1]])
            if op == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
        return ev(self._tree)


# ------------------------------------------------------------------------------------------------
# the cell
# ------------------------------------------------------------------------------------------------
@dataclass
class Event:
    """One input edge from a state: pin goes to 1 (rise) or 0 (fall)."""
    state: dict
    pin: str
    rise: int
    after: dict           # the state after the edge
    moves: dict           # output -> +1 (rises) / -1 (falls), outputs that change only

    @property
    def key(self) -> str:
        st = " ".join(f"{k}={v}" for k, v in sorted(self.state.items()))
        return f"{self.pin}{'r' if self.rise else 'f'} [{st}]"


class CellLogic:
    """kind: comb | ff | latch.  For ff: clocked_on (rising edge of a pin), next_state, clear
    (an expression, active when 1); for latch: enable, data_in."""

    def __init__(self, name: str, inputs: list[str], outputs: dict[str, str], ff: dict | None = None,
                 latch: dict | None = None, clocks: tuple = ()):
        self.name = name
        self.inputs = list(inputs)
        self.outputs = {o: Expr(f) for o, f in outputs.items()}
        self.clocks = tuple(clocks)
        self.kind = "ff" if ff else "latch" if latch else "comb"
        if ff:
            self.clk = Expr(ff["clocked_on"])
            self.next = Expr(ff["next_state"])
            self.clear = Expr(ff["clear"]) if ff.get("clear") else None
            if len(self.clk.names) != 1:
                raise LogicError(f"{name}: clocked_on '{ff['clocked_on']}' must name one pin")
        if latch:
            self.enable = Expr(latch["enable"])
            self.data = Expr(latch["data_in"])
        for o, e in self.outputs.items():
            bad = [n for n in e.names if n not in self.inputs and n not in ("IQ", "IQN")]
            if bad:
                raise LogicError(f"{name}: output {o} uses unknown {bad}")

    @classmethod
    def of(cls, cell) -> "CellLogic":
        """From a gtl.cells.Cell (its description)."""
        lib = cell.spec.get("liberty") or {}
        outs = {}
        funcs = lib.get("functions") or {}
        if cell.kind == "seq":
            outs = dict(funcs)
        else:
            for part in cell.function.split(";"):
                o, f = part.split("=", 1)
                outs[o.strip()] = f.strip()
        clocks = tuple(p for p, d in cell.pins.items() if d == "clock")
        return cls(cell.name, cell.inputs, outs, ff=lib.get("ff"), latch=lib.get("latch"), clocks=clocks)

    # -- evaluation ------------------------------------------------------------------------------
    def out(self, st: dict) -> dict:
        env = dict(st)
        if "IQ" in env:
            env["IQN"] = 1 - env["IQ"]
        return {o: e(env) for o, e in self.outputs.items()}

    def settle(self, st: dict) -> dict:
        """The state with the stored bit forced where the inputs force it (clear, open latch)."""
        st = dict(st)
        if self.kind == "ff" and self.clear is not None and self.clear(st):
            st["IQ"] = 0
        if self.kind == "latch" and self.enable(st):
            st["IQ"] = self.data(st)
        return st

    def step(self, st: dict, pin: str, val: int) -> dict:
        new = dict(st)
        new[pin] = val
        if self.kind == "ff":
            c = self.clk.names[0]
            if pin == c and self.clk(new) and not self.clk(st):
                if not (self.clear is not None and self.clear(new)):
                    new["IQ"] = self.next(st)          # the data before the edge
        return self.settle(new)

    def states(self) -> list[dict]:
        """Every state the cell can be in (stored bit consistent with the inputs)."""
        seen, out = set(), []
        iq = [0, 1] if self.kind != "comb" else [None]
        for bits in itertools.product([0, 1], repeat=len(self.inputs)):
            for q in iq:
                st = dict(zip(self.inputs, bits))
                if q is not None:
                    st["IQ"] = q
                st = self.settle(st)
                k = tuple(sorted(st.items()))
                if k not in seen:
                    seen.add(k)
                    out.append(st)
        return out

    def events(self) -> list[Event]:
        ev = []
        for st in self.states():
            o0 = self.out(st)
            for p in self.inputs:
                new = self.step(st, p, 1 - st[p])
                o1 = self.out(new)
                moves = {o: (1 if o1[o] else -1) for o in o0 if o0[o] != o1[o]}
                ev.append(Event(dict(st), p, 1 - st[p], new, moves))
        return ev

    def start(self) -> dict:
        """The state of a fresh instance: every input 0 (a flop's clear must then be asserted, a
        latch's enable open) so the stored bit is known from the operating point."""
        st = {p: 0 for p in self.inputs}
        if self.kind == "comb":
            return st
        st["IQ"] = 0
        if self.kind == "ff" and not (self.clear is not None and self.clear(st)):
            raise LogicError(f"{self.name}: with every input 0 the flop is not cleared: its state is unknown")
        if self.kind == "latch" and not self.enable(st):
            raise LogicError(f"{self.name}: with every input 0 the latch is closed: its state is unknown")
        return self.settle(st)

    def path(self, target: dict) -> list[tuple[str, int]]:
        """The shortest list of (pin, value) toggles from start() to `target` (breadth first)."""
        key = lambda s: tuple(sorted(s.items()))  # noqa: E731
        s0 = self.start()
        prev = {key(s0): None}
        q = deque([s0])
        while q:
            s = q.popleft()
            if key(s) == key(target):
                out = []
                k = key(s)
                while prev[k] is not None:
                    pk, pin, val = prev[k]
                    out.append((pin, val))
                    k = pk
                return out[::-1]
            for p in self.inputs:
                n = self.step(s, p, 1 - s[p])
                if key(n) not in prev:
                    prev[key(n)] = (key(s), p, n[p])
                    q.append(n)
        raise LogicError(f"{self.name}: state {target} cannot be reached")
