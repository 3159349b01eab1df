"""Specification tables: one TOML table a block, CACE-like rows, read by benches, gates and datasheets.

A row holds a condition, min/typ/max, a unit, its kind (binding, stretch, or cell: a row of a block's
own table that gates CI), the brief's figure where it comes from the brief, and the source of the
limit. The gate here is the only place a figure is held against a limit.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import NestedError

PKG = Path(__file__).resolve().parent.parent
KINDS = ("binding", "stretch", "cell")
# what a revised limit would carry; refused: no limit of the brief is eased, whatever the brief allows
EASING_KEYS = {"revised_from", "brief_limit"}


@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    condition: str
    unit: str
    source: str
    min: float | None = None
    typ: float | None = None
    max: float | None = None
    brief: str = ""
    bench: str = ""
    # how close the independent figure must come to the reported one: an absolute band in the row's
    # unit where a figure sits near zero (a threshold error, an offset); None: the gate's relative 2 %
    agree_abs: float | None = None

    def passes(self, value: float) -> bool:
        """True when `value` is inside [min, max] (a NaN never passes)."""
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def limit_text(self) -> str:
        parts = []
        if self.min is not None:
            parts.append(f"min {self.min:g}")
        if self.typ is not None:
            parts.append(f"typ {self.typ:g}")
        if self.max is not None:
            parts.append(f"max {self.max:g}")
        return " ".join(parts) + f" {self.unit}"


@dataclass
class Spec:
    block: str
    title: str
    path: Path
    rows: list[Row]
    bench: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)   # the block's operating range (rsc: VIN, IL)

    def full_form(self) -> "Spec":
        """The same table with its bench's full form of conditions ([bench] conditions_full, every
        corner the short form leaves out) in place of the short form's; itself when it has none."""
        full = self.bench.get("conditions_full")
        if not full:
            return self
        return type(self)(self.block, self.title, self.path, self.rows, dict(self.bench, conditions=full),
                          self.operating)

    def row(self, name: str) -> Row:
        for r in self.rows:
            if r.name == name:
                return r
        raise NestedError(f"{self.block}: no spec row named '{name}'")


def spec_path(block: str) -> Path:
    for p in (PKG / "blocks" / block / "spec.toml", PKG / "spec" / f"{block}.toml"):
        if p.is_file():
            return p
    raise NestedError(f"unknown block '{block}': no spec table for it")


def load(block: str) -> Spec:
    return load_file(spec_path(block))


def load_file(path: Path) -> Spec:
    """A spec table from its TOML file; a clear error for a malformed row or an eased limit."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    rows = []
    for r in data.get("row", []):
        eased = sorted(set(r) & EASING_KEYS)
        if eased:
            raise NestedError(f"{path}: row {r.get('name')} carries {', '.join(eased)}: no limit of the brief "
                              "is eased; the row keeps the brief's figure")
        if r.get("kind") not in KINDS:
            raise NestedError(f"{path}: row {r.get('name')} has kind {r.get('kind')!r}, not one of {KINDS}")
        if r.get("min") is None and r.get("max") is None:
            raise NestedError(f"{path}: row {r.get('name')} has neither min nor max")
        rows.append(Row(**r))
    names = [r.name for r in rows]
    if len(set(names)) != len(names):
        raise NestedError(f"{path}: a row name is used twice")
    return Spec(block=data["block"], title=data.get("title", ""), path=path, rows=rows,
                bench=data.get("bench", {}), operating=data.get("operating", {}))
