"""The library's digital cells as data (cells.toml): their pins, logic functions and transistors,
and the SPICE subcircuits drawn from them.

Every other part of the digital flow reads this module: the layout generator (prims/stdcell/layout.py)
draws these devices, LVS compares the layout with `netlist(name, "lvs")`, the Liberty characteriser
simulates the extracted cells, and Yosys maps onto the functions written here.

    >>> from nested_ratio.prims.stdcell.cells import cell, netlist
    >>> cell("nand2_x1").inputs
    ['A', 'B']
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ...errors import NestedError
from ...kit.devices import check_size, device
from ..switch.layout import FingeredDev

TABLE = Path(__file__).with_name("cells.toml")
POWER, GROUND = "VPWR", "VGND"
# the drawn source/drain extension of a generated device's outer strip and the width of a strip shared
# by two fingers (diff edge to poly edge and poly to poly), um: the simulation form's junctions
SD_EXT, SD_SHARED = 0.29, 0.43


@dataclass(frozen=True)
class DevRow:
    name: str
    model: str      # library device name, e.g. nfet_01v8
    w: float        # um, the whole device
    l: float
    nf: int
    d: str
    g: str
    s: str

    @property
    def body(self) -> str:
        return GROUND if self.model.startswith("nfet") else POWER

    def dev(self) -> FingeredDev:
        wf = self.w / self.nf
        strips = self.nf + 1
        outer, inner = 2, strips - 2                   # outer strips: one finger; inner: shared
        # drain and source strips alternate starting with the source: the source takes the outer ones
        # when nf is even, one outer each when odd
        n_d = strips // 2
        n_s = strips - n_d
        d_inner = n_d if self.nf % 2 == 0 else n_d - 1
        s_inner = inner - d_inner
        ad = wf * (d_inner * SD_SHARED + (n_d - d_inner) * SD_EXT)
        as_ = wf * (s_inner * SD_SHARED + (n_s - s_inner) * SD_EXT)
        pd = 2 * (n_d * wf) + 2 * (d_inner * SD_SHARED + (n_d - d_inner) * SD_EXT)
        ps = 2 * (n_s * wf) + 2 * (s_inner * SD_SHARED + (n_s - s_inner) * SD_EXT)
        del outer
        return FingeredDev(name=self.name, model=self.model, w=self.w, l=self.l, d=self.d, g=self.g,
                           s=self.s, b=self.body, role="logic", row=0 if self.model.startswith("nfet") else 1,
                           col=0, nf=self.nf, ad=ad, as_=as_, pd=pd, ps=ps)


@dataclass(frozen=True)
class CellDef:
    name: str
    summary: str
    pins: dict              # pin -> "input" | "output", in the table's order
    function: dict          # output pin -> Liberty function
    devices: tuple          # DevRow
    ff: dict = field(default_factory=dict)   # clocked_on, next_state, clear / preset (Liberty ff group)

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]

    @property
    def ports(self) -> list[str]:
        """The subcircuit's port order: inputs, outputs, then VPWR and VGND."""
        return self.inputs + self.outputs + [POWER, GROUND]

    @property
    def sequential(self) -> bool:
        return bool(self.ff)

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in (d.d, d.g, d.s)} | {POWER, GROUND}


@lru_cache(maxsize=1)
def _load() -> tuple[str, dict]:
    raw = tomllib.loads(TABLE.read_text())
    cells = {}
    for name, c in raw["cell"].items():
        devs = tuple(DevRow(*row) for row in c.get("devices", []))
        cd = CellDef(name=name, summary=c["summary"], pins=dict(c["pins"]), function=dict(c["function"]),
                     devices=devs, ff=dict(c.get("ff", {})))
        _check(cd)
        cells[name] = cd
    return raw["library"], cells


def _check(c: CellDef) -> None:
    """A table error stops here, before any tool runs: an unknown device or direction, a size the
    generator would clamp, a pin no device touches, a device name twice."""
    for p, d in c.pins.items():
        if d not in ("input", "output"):
            raise NestedError(f"cells.toml: {c.name}.{p} has direction {d!r}; input or output")
    names = [d.name for d in c.devices]
    if len(set(names)) != len(names):
        raise NestedError(f"cells.toml: {c.name} names a device twice")
    for d in c.devices:
        device(d.model)
        check_size(d.model, d.w, d.l, d.nf)
    touched = {n for d in c.devices for n in (d.d, d.g, d.s)}
    for p in c.pins:
        if c.devices and p not in touched:
            raise NestedError(f"cells.toml: {c.name}: pin {p} reaches no device")


def library_name() -> str:
    return _load()[0]


def names() -> list[str]:
    """Every cell of the library, in the table's order."""
    return list(_load()[1])


def cell(name: str) -> CellDef:
    cells = _load()[1]
    if name not in cells:
        raise NestedError(f"unknown cell {name!r}; the library's cells: {', '.join(cells)}")
    return cells[name]


def netlist(name: str, form: str = "lvs") -> str:
    """The cell's subcircuit: form "lvs" (W, L: what netgen compares) or "sim" (nf and junctions)."""
    if form not in ("lvs", "sim"):
        raise NestedError(f"netlist form must be 'lvs' or 'sim', got {form!r}")
    c = cell(name)
    lines = [f"* {c.name}: {c.summary} ({form} form, nested_ratio/prims/stdcell/cells.toml)",
             f".subckt {c.name} {' '.join(c.ports)}"]
    lines += [d.dev().spice(form) for d in c.devices]
    lines.append(f".ends {c.name}")
    return "\n".join(lines) + "\n"


def library_netlist(form: str = "sim") -> str:
    """Every cell's subcircuit in one file."""
    return "\n".join(netlist(n, form) for n in names())
