"""The cells' logical view as the characteriser needs it: Liberty function strings evaluated, the
combinational arcs with the side-input states that sensitise them, and the states leakage is found in.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from ...errors import NestedError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse(expr: str):
    """A Liberty function ('!(A&B)', '(A0&!S)|(A1&S)', 'A^B', '1') as a callable of a dict pin -> 0/1.
    Precedence: ! then ^ then & then |; '+' and '*' are | and &."""
    toks = []
    for m in _TOKEN.finditer(expr):
        if m.group(0).strip() == "":
            continue
        if m.group(1):
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        else:
            op = {"+": "|", "*": "&"}.get(m.group(3), m.group(3))
            if op not in "!&|^()":
                raise NestedError(f"Liberty function {expr!r}: unknown operator {op!r}")
            toks.append(("op", op))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take(op=None):
        nonlocal pos
        t = peek()
        if op is not None and t != ("op", op):
            raise NestedError(f"Liberty function {expr!r}: expected {op!r}")
        pos += 1
        return t

    def primary():
        k, v = peek()
        if k == "op" and v == "!":
            take()
            f = primary()
            return lambda e: 1 - f(e)
        if k == "op" and v == "(":
            take()
            f = disj()
            take(")")
            return f
        if k == "id":
            take()
            return lambda e, n=v: int(e[n])
        if k == "const":
            take()
            return lambda e, c=v: c
        raise NestedError(f"Liberty function {expr!r} is not well formed")

    def binary(sub, op, comb):
        def parse_level():
            f = sub()
            while peek() == ("op", op):
                take()
                g = sub()
                f = (lambda a, b: lambda e: comb(a(e), b(e)))(f, g)
            return f
        return parse_level

    xor = binary(primary, "^", lambda a, b: a ^ b)
    conj = binary(xor, "&", lambda a, b: a & b)
    disj = binary(conj, "|", lambda a, b: a | b)
    f = disj()
    if pos != len(toks):
        raise NestedError(f"Liberty function {expr!r} has text left over")
    return f


@dataclass(frozen=True)
class SideState:
    """One assignment of the side inputs that sensitises an arc, and the arc's sense in it."""
    side: tuple[tuple[str, int], ...]   # (pin, level) of every other input
    positive: bool                      # the output follows the input (else it inverts it)

    def when(self) -> str:
        return "&".join(p if v else f"!{p}" for p, v in self.side)


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    states: tuple[SideState, ...]

    @property
    def sense(self) -> str:
        pos = {s.positive for s in self.states}
        return "non_unate" if len(pos) == 2 else ("positive_unate" if True in pos else "negative_unate")


def comb_arcs(cell) -> list[Arc]:
    """Every input to every output of a combinational cell, with every side state that sensitises it."""
    arcs = []
    for out in cell.outputs:
        f = parse(cell.function[out])
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                env = dict(zip(others, levels))
                lo, hi = f({**env, pin: 0}), f({**env, pin: 1})
                if lo != hi:
                    states.append(SideState(tuple(zip(others, levels)), positive=bool(hi)))
            if not states:
                raise NestedError(f"{cell.name}: input {pin} never reaches {out}")
            arcs.append(Arc(pin, out, tuple(states)))
    return arcs


def input_states(cell) -> list[dict]:
    """Every assignment of a cell's inputs (the leakage states of a combinational cell)."""
    ins = cell.inputs
    return [dict(zip(ins, lv)) for lv in itertools.product((0, 1), repeat=len(ins))]


def when(state: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())
