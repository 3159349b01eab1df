"""Planted faults: a small, explicit mutation of a copy of a Liberty file (tests/cases/liberty_faults.toml
describes them), each of which the check must catch."""
from __future__ import annotations

import re
from pathlib import Path

from ...errors import NestedError
from .libread import Group, parse

_VALUES = re.compile(r"values\s*\((.*?)\)\s*;", re.S)


def _timing(lib: Group, cell: str, pin: str, related: str, ttype: str) -> Group:
    tg = [t for t in lib.one("cell", cell).one("pin", pin).find("timing")
          if t.attrs.get("related_pin") == related and t.attrs.get("timing_type", "combinational") == ttype]
    if len(tg) != 1:
        raise NestedError(f"fault: {len(tg)} timing groups {related}->{cell}.{pin} ({ttype})")
    return tg[0]


def _values_span(text: str, table: Group) -> tuple[int, int]:
    a, b = table.span
    m = _VALUES.search(text, a, b)
    if not m:
        raise NestedError(f"fault: table {table.kind} has no values")
    return m.start(1), m.end(1)


def _replace(text: str, edits: list[tuple[int, int, str]]) -> str:
    for a, b, new in sorted(edits, reverse=True):
        text = text[:a] + new + text[b:]
    return text


def apply_fault(text: str, fault: dict) -> str:
    """The Liberty text with `fault` applied. Kinds:
    swap:  {cell, pin, related, timing_type, tables: [a, b]}  two tables of one arc exchanged;
    scale: {cell, pin, related, timing_type, table, factor}   one table multiplied;
    copy:  {cell, pin, related, from_type, to_type, table}    a table of one timing type written over
                                                               the same table of another (e.g. the hold
                                                               table given the setup table's values)."""
    lib = parse(text)
    kind = fault["mutation"]
    if kind == "swap":
        tg = _timing(lib, fault["cell"], fault["pin"], fault["related"], fault["timing_type"])
        a, b = (tg.one(t) for t in fault["tables"])
        sa, sb = _values_span(text, a), _values_span(text, b)
        return _replace(text, [(sa[0], sa[1], text[sb[0]:sb[1]]), (sb[0], sb[1], text[sa[0]:sa[1]])])
    if kind == "scale":
        tg = _timing(lib, fault["cell"], fault["pin"], fault["related"], fault["timing_type"])
        s = _values_span(text, tg.one(fault["table"]))
        body = text[s[0]:s[1]]
        new = re.sub(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?",
                     lambda m: f"{float(m.group(0)) * float(fault['factor']):.6g}", body)
        return _replace(text, [(s[0], s[1], new)])
    if kind == "copy":
        src = _timing(lib, fault["cell"], fault["pin"], fault["related"], fault["from_type"]).one(fault["table"])
        dst = _timing(lib, fault["cell"], fault["pin"], fault["related"], fault["to_type"]).one(fault["table"])
        ss, ds = _values_span(text, src), _values_span(text, dst)
        return _replace(text, [(ds[0], ds[1], text[ss[0]:ss[1]])])
    raise NestedError(f"unknown fault mutation {kind!r}")


def write_faulty(lib_path: Path, fault: dict, out: Path) -> Path:
    text = Path(lib_path).read_text()
    new = apply_fault(text, fault)
    if new == text:
        raise NestedError(f"fault {fault.get('name')}: the mutation changed nothing")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    return out
