"""Liberty boolean functions (cells.toml's `function`): parsed and evaluated, so the XSPICE netlister
can tell which digital primitive a cell is from its truth table, not from its name.

Operators: `!` (and a postfix `'`) not, `&` `*` or a space and, `^` xor, `|` `+` or; parentheses;
constants 0 and 1. Precedence: not, and, xor, or.
"""
from __future__ import annotations

import itertools
import re

from ..errors import NestedError

_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])")


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise NestedError(f"function {expr!r}: cannot read {expr[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
        # a space between two operands is an AND
        if pos < len(expr) and expr[pos].isspace():
            nxt = _TOK.match(expr, pos)
            if nxt and out[-1] not in "!&*|+^(" and nxt.group(1) not in "&*|+^)'":
                out.append("&")
    return out


def evaluate(expr: str, env: dict[str, int]) -> int:
    toks = _tokens(expr)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def atom() -> int:
        t = peek()
        if t == "!":
            take()
            v = 1 - atom()
        elif t == "(":
            take()
            v = orx()
            if take() != ")":
                raise NestedError(f"function {expr!r}: unbalanced parentheses")
        elif t in ("0", "1"):
            take()
            v = int(t)
        elif t is not None and re.match(r"[A-Za-z_]", t):
            take()
            if t not in env:
                raise NestedError(f"function {expr!r}: {t} is not an input")
            v = int(env[t])
        else:
            raise NestedError(f"function {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx() -> int:
        v = atom()
        while peek() in ("&", "*"):
            take()
            v = atom() & v
        return v

    def xorx() -> int:
        v = andx()
        while peek() == "^":
            take()
            v = v ^ andx()
        return v

    def orx() -> int:
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v = xorx() | v
        return v

    v = orx()
    if i != len(toks):
        raise NestedError(f"function {expr!r}: trailing {toks[i:]}")
    return v


def truth_table(expr: str, inputs: list[str]) -> tuple[int, ...]:
    """The output for every input combination; index = sum(input[k] << k) (the first input the LSB,
    as XSPICE's d_lut reads its table)."""
    out = []
    for idx in range(1 << len(inputs)):
        env = {p: (idx >> k) & 1 for k, p in enumerate(inputs)}
        out.append(evaluate(expr, env))
    return tuple(out)


# the XSPICE primitives by truth table (first input the LSB)
PRIMITIVES = {
    (1,): {(1, 0): "d_inverter", (0, 1): "d_buffer"},
    (2,): {(1, 1, 1, 0): "d_nand", (1, 0, 0, 0): "d_nor", (0, 0, 0, 1): "d_and", (0, 1, 1, 1): "d_or",
           (0, 1, 1, 0): "d_xor", (1, 0, 0, 1): "d_xnor"},
}


def primitive(table: tuple[int, ...], n_inputs: int) -> str | None:
    """The XSPICE gate with this truth table (commutative ones only, so pin order is free), or None."""
    return PRIMITIVES.get((n_inputs,), {}).get(tuple(table))


def all_combinations(n: int):
    return itertools.product((0, 1), repeat=n)
