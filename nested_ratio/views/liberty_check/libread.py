"""A small Liberty reader of its own (no code shared with the characteriser): groups, simple and complex
attributes, tables, with the text span of every group (for the planted-fault mutations)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from ...errors import NestedError


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)       # simple attributes: name -> text (unquoted)
    cattrs: list = field(default_factory=list)      # complex attributes: (name, [args])
    groups: list = field(default_factory=list)
    span: tuple[int, int] = (0, 0)                  # [start, end) of the group's text

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        got = self.find(kind, name)
        if len(got) != 1:
            raise NestedError(f"Liberty: {len(got)} groups {kind}({name or ''}) in {self.kind}({', '.join(self.args)})")
        return got[0]

    def table(self) -> list[list[float]]:
        """The numbers of a table group's `values`."""
        for n, a in self.cattrs:
            if n == "values":
                return [[float(x) for x in row.split(",")] for row in a]
        raise NestedError(f"Liberty: table {self.kind} has no values")

    def index(self, k: int) -> list[float] | None:
        for n, a in self.cattrs:
            if n == f"index_{k}":
                return [float(x) for x in a[0].split(",")]
        return None


_TOK = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|\\\n|[^\s{}();:,"]+', re.S)


def _tokens(text: str):
    for m in _TOK.finditer(text):
        s = m.group(0)
        if s.isspace() or s.startswith("/*") or s == "\\\n":
            continue
        yield s, m.start(), m.end()


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def peek(k=0):
        return toks[pos + k][0] if pos + k < len(toks) else None

    def take(want=None):
        nonlocal pos
        if pos >= len(toks):
            raise NestedError("Liberty: unexpected end of file")
        t = toks[pos]
        if want is not None and t[0] != want:
            raise NestedError(f"Liberty: expected {want!r} at offset {t[1]}, found {t[0]!r}")
        pos += 1
        return t

    def args():
        take("(")
        out = []
        cur = []
        while peek() != ")":
            t = take()[0]
            if t == ",":
                out.append(" ".join(cur))
                cur = []
            else:
                cur.append(_unq(t))
        take(")")
        if cur or out:
            out.append(" ".join(cur))
        return out

    def body(g: Group):
        while peek() != "}":
            name, start, _ = take()
            if peek() == ":":
                take(":")
                val = []
                while peek() != ";":
                    val.append(_unq(take()[0]))
                take(";")
                g.attrs[name] = " ".join(val)
            elif peek() == "(":
                a = args()
                if peek() == "{":
                    take("{")
                    sub = Group(name, a)
                    body(sub)
                    end = take("}")[2]
                    sub.span = (start, end)
                    g.groups.append(sub)
                else:
                    if peek() == ";":
                        take(";")
                    g.cattrs.append((name, a))
            else:
                raise NestedError(f"Liberty: cannot read {name!r} at offset {start}")

    name, start, _ = take()
    if name != "library":
        raise NestedError("Liberty: the file does not start with a library group")
    lib = Group("library", args())
    take("{")
    body(lib)
    lib.span = (start, take("}")[2])
    return lib
