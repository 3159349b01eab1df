"""What the digital path reads of a Liberty file: its units, each cell's pins (direction, input
capacitance) and timing arcs (the NLDM tables cell_rise, cell_fall, rise_transition, fall_transition
against input transition and output load), looked up in ns and pF.

A reader, not a writer: the Liberty is the characteriser's (nested_ratio/views/liberty); the XSPICE
netlister takes each instance's delays from here, and the tests read the limits' axes back. Only the
Liberty syntax the field uses is known: groups `name (args) { ... }`, simple attributes `name : value ;`,
complex attributes `name (args) ;`, C comments and `\\` line continuations.

    >>> lib = read(Path("nested_ctl__tt_027C_1v00.lib"))
    >>> lib.cell("inv_x1").arc("Y", "A").delay("rise", transition=0.4, load=0.004)
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..errors import NestedError

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+)', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)      # simple: name -> str; complex: name -> list[str]
    groups: list = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def _tokens(text: str, path: Path) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise NestedError(f"{path}: Liberty syntax error near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) is not None:
            out.append(m.group(1))
        elif m.group(2) is not None:
            out.append(m.group(2))
        elif m.group(3) is not None:
            out.append(m.group(3))
    return out


def _unquote(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == '"' else t


def parse(text: str, path: Path = Path("<liberty>")) -> Group:
    """The file's top group (the `library`)."""
    toks = _tokens(text, path)
    i = 0

    def err(msg: str) -> NestedError:
        return NestedError(f"{path}: Liberty: {msg} (token {i} of {len(toks)})")

    def args() -> list[str]:
        nonlocal i
        if toks[i] != "(":
            raise err("expected '('")
        i += 1
        out: list[str] = []
        while toks[i] != ")":
            if toks[i] != ",":
                out.append(_unquote(toks[i]))
            i += 1
        i += 1
        return out

    def body(g: Group) -> None:
        nonlocal i
        while True:
            if i >= len(toks):
                raise err(f"group {g.kind} ({', '.join(g.args)}) is not closed")
            if toks[i] == "}":
                i += 1
                return
            name = toks[i]
            i += 1
            if toks[i] == ":":
                i += 1
                val = []
                while toks[i] != ";":
                    val.append(_unquote(toks[i]))
                    i += 1
                    if toks[i] == "}":       # a last simple attribute without its `;`
                        break
                if toks[i] == ";":
                    i += 1
                g.attrs[name] = " ".join(val)
            elif toks[i] == "(":
                a = args()
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    child = Group(name, a)
                    body(child)
                    g.groups.append(child)
                else:
                    if i < len(toks) and toks[i] == ";":
                        i += 1
                    g.attrs[name] = a
            else:
                raise err(f"unexpected {toks[i]!r} after {name!r}")

    try:
        if len(toks) < 4 or toks[0] != "library":
            raise err("the file does not start with a library group")
        i = 1
        top = Group("library", args())
        if toks[i] != "{":
            raise err("expected '{'")
        i += 1
        body(top)
    except IndexError:
        raise NestedError(f"{path}: Liberty file ends inside a group") from None
    return top


# ------------------------------------------------------------------------------------------------
# the library's view

_UNIT = re.compile(r"^\s*([0-9.eE+-]+)?\s*([a-zA-Z]+)\s*$")
_TIME = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
_CAP = {"f": 1e12, "mf": 1e9, "uf": 1e6, "nf": 1e3, "pf": 1.0, "ff": 1e-3}


def _numbers(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


@dataclass(frozen=True)
class Table:
    """An NLDM table in ns against input transition (ns) and output load (pF)."""
    transition: tuple     # the index along input transition (ns); (0.0,) when the table has none
    load: tuple           # along output load (pF); (0.0,) when none
    values: np.ndarray    # shape (len(transition), len(load)), ns

    def at(self, transition: float, load: float) -> float:
        """Bilinear interpolation, linear extrapolation past the axes' ends (as OpenSTA reads it)."""
        return float(_interp1(self.transition, [_interp1(self.load, row, load) for row in self.values], transition))


def _interp1(xs, ys, x: float) -> float:
    xs = list(xs)
    ys = [float(y) for y in ys]
    if len(xs) == 1:
        return ys[0]
    k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    x0, x1 = xs[k], xs[k + 1]
    return ys[k] + (ys[k + 1] - ys[k]) * (x - x0) / (x1 - x0)


@dataclass(frozen=True)
class Arc:
    pin: str                 # the output (or constrained) pin
    related: str
    timing_type: str         # combinational, rising_edge, clear, preset, setup_rising, ...
    sense: str
    tables: dict             # cell_rise, cell_fall, rise_transition, fall_transition -> Table

    def delay(self, edge: str, transition: float, load: float) -> float:
        """The output's `edge` (rise or fall) delay in ns; an arc without that table gives 0 (a clear
        arc has only the falling one)."""
        t = self.tables.get(f"cell_{edge}")
        return t.at(transition, load) if t is not None else 0.0

    def slew(self, edge: str, transition: float, load: float) -> float:
        t = self.tables.get(f"{edge}_transition")
        return t.at(transition, load) if t is not None else 0.0


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float       # pF (the larger of rise and fall where both are given)
    arcs: tuple              # Arc, where this pin is the arc's output


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    pins: dict               # name -> Pin

    def arcs(self, pin: str, timing_types: tuple[str, ...] | None = None) -> list[Arc]:
        arcs = list(self.pins[pin].arcs)
        return [a for a in arcs if timing_types is None or a.timing_type in timing_types]

    def arc(self, pin: str, related: str, timing_types: tuple[str, ...] | None = None) -> Arc:
        found = [a for a in self.arcs(pin, timing_types) if a.related == related]
        if not found:
            raise NestedError(f"Liberty cell {self.name}: no timing arc {related} -> {pin}"
                              + (f" of type {'/'.join(timing_types)}" if timing_types else ""))
        return found[0]


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    cells: dict              # name -> Cell
    time_ns: float           # one Liberty time unit in ns
    cap_pf: float            # one Liberty capacitance unit in pF
    attrs: dict              # the library group's simple attributes

    def cell(self, name: str) -> Cell:
        if name not in self.cells:
            raise NestedError(f"Liberty {self.path.name} has no cell {name!r} (it has {', '.join(self.cells)})")
        return self.cells[name]


def _time_unit(s: str, path: Path) -> float:
    m = _UNIT.match(s or "1ns")
    if not m or m.group(2).lower() not in _TIME:
        raise NestedError(f"{path}: time_unit {s!r} is not a time")
    return float(m.group(1) or 1) * _TIME[m.group(2).lower()]


def _cap_unit(a, path: Path) -> float:
    if not a:
        return 1.0
    if isinstance(a, str) or len(a) != 2 or a[1].lower() not in _CAP:
        raise NestedError(f"{path}: capacitive_load_unit {a!r} is not (number, unit)")
    return float(a[0]) * _CAP[a[1].lower()]


def _table(g: Group, templates: dict, tns: float, cpf: float, path: Path, where: str) -> Table:
    """A delay or slew table; its axes are named by its template (either order)."""
    name = g.args[0] if g.args else "scalar"
    tmpl = templates.get(name, {})
    if name != "scalar" and not tmpl:
        raise NestedError(f"{path}: {where}: table template {name!r} is not defined")
    axes = {"transition": (0.0,), "load": (0.0,)}
    order = []
    for k in (1, 2, 3):
        var = tmpl.get(f"variable_{k}")
        if var is None:
            continue
        a = g.attrs.get(f"index_{k}", tmpl.get(f"index_{k}"))
        if not a:
            raise NestedError(f"{path}: {where}: no index_{k}")
        if var == "input_net_transition":
            axes["transition"] = tuple(x * tns for x in _numbers(a[0]))
            order.append("transition")
        elif var == "total_output_net_capacitance":
            axes["load"] = tuple(x * cpf for x in _numbers(a[0]))
            order.append("load")
        else:
            raise NestedError(f"{path}: {where}: table variable {var!r} is not known to the reader")
    rows = [_numbers(r) for r in g.attrs.get("values", [])]
    if not rows:
        raise NestedError(f"{path}: {where}: table without values")
    vals = np.array([x for r in rows for x in r], dtype=float) * tns
    n_t, n_l = len(axes["transition"]), len(axes["load"])
    if vals.size != n_t * n_l:
        raise NestedError(f"{path}: {where}: {vals.size} values for a {n_t} x {n_l} table")
    vals = vals.reshape(n_l, n_t).T if order and order[0] == "load" else vals.reshape(n_t, n_l)
    return Table(axes["transition"], axes["load"], vals)


_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@lru_cache(maxsize=32)
def _read_cached(path: Path, mtime_ns: int) -> Library:
    del mtime_ns
    top = parse(path.read_text(), path)
    tns = _time_unit(top.attrs.get("time_unit", "1ns"), path)
    cpf = _cap_unit(top.attrs.get("capacitive_load_unit"), path)
    templates = {}
    for kind in ("lu_table_template", "table_template"):
        for t in top.sub(kind):
            templates[t.args[0]] = t.attrs
    cells = {}
    for c in top.sub("cell"):
        pins = {}
        for p in c.sub("pin"):
            arcs = []
            for t in p.sub("timing"):
                where = f"cell {c.args[0]} pin {p.args[0]} timing {t.attrs.get('related_pin', '?')}"
                tables = {tg.kind: _table(tg, templates, tns, cpf, path, f"{where} {tg.kind}")
                          for tg in t.groups if tg.kind in _TABLES}
                for rel in t.attrs.get("related_pin", "").split():
                    arcs.append(Arc(pin=p.args[0], related=rel,
                                    timing_type=t.attrs.get("timing_type", "combinational"),
                                    sense=t.attrs.get("timing_sense", ""), tables=tables))
            caps = [float(p.attrs[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                    if k in p.attrs]
            for name in p.args:
                pins[name] = Pin(name=name, direction=p.attrs.get("direction", ""),
                                 capacitance=max(caps) * cpf if caps else 0.0, arcs=tuple(arcs))
        cells[c.args[0]] = Cell(name=c.args[0], area=float(c.attrs.get("area", 0.0)), pins=pins)
    return Library(path=path, name=top.args[0] if top.args else "", cells=cells, time_ns=tns, cap_pf=cpf,
                   attrs={k: v for k, v in top.attrs.items() if isinstance(v, str)})


def read(path: Path) -> Library:
    """The Liberty file at `path` (read once while it is unchanged)."""
    path = Path(path).resolve()
    if not path.is_file():
        raise NestedError(f"Liberty file {path} does not exist")
    return _read_cached(path, path.stat().st_mtime_ns)
