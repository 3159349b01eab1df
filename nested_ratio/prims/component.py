"""A primitive is a function that returns a Component: its klayout cell, its SPICE subcircuit in an
LVS and a simulation form, its pins (name, metal, box) and its devices.

The component owns its klayout Layout (one cell tree, the device cells Magic's generators drew
below the top cell). `write_gds` writes it flat, so LVS sees one level and no black box.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..files import atomic_write, staged
from ..kit.devices import device
from ..kit.layers import LAYERS


def write_flat_gds(cell: db.Cell, path: Path) -> Path:
    """Write a flat copy of `cell` as the GDS `path`, atomically: one level, so LVS sees no black box of
    own cells, and without the generators' placement boundaries (one a device, each of which would
    claim to be the cell's own). The cell itself is left as it is."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = cell.layout().dbu
    top = ly.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    bnd = ly.find_layer(*LAYERS["prbndry"])
    if bnd is not None:
        top.shapes(bnd).clear()
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index():
            ly.delete_cell(c.cell_index())
    with staged(path, suffix=".gds") as tmp:
        ly.write(str(tmp), gds_options())
    return path


def gds_options() -> db.SaveLayoutOptions:
    """GDS without the writer's time stamps (klayout writes the time of writing into the library and
    every cell header unless told not to): the same layout gives the same bytes, so a datasheet's
    gds_sha256 names the layout and nothing else."""
    o = db.SaveLayoutOptions()
    o.format = "GDS2"
    o.gds2_write_timestamps = False
    return o


@dataclass
class Pin:
    name: str
    metal: str          # met1 .. met4
    box: db.DBox

    def as_json(self) -> dict:
        b = self.box
        return {"name": self.name, "layer": self.metal,
                "box_um": [round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)]}


def unit_names(placement: list[str]) -> list[list[str]]:
    """Each unit's name in a placement (rows of one letter a unit): the letter and its count so far,
    row by row, left to right (A0, A1, B0 ..., D0 for dummies)."""
    counters: dict[str, int] = {}
    names = []
    for row in placement:
        out = []
        for ch in row:
            k = counters.get(ch, 0)
            counters[ch] = k + 1
            out.append(f"{ch}{k}")
        names.append(out)
    return names


def _unit_json(d, nets: dict) -> dict:
    """A drawn unit's datasheet entry (Dev, Cap, Res): the same keys for every kind of device."""
    return {"name": d.name, "model": d.model, "w_um": d.w, "l_um": d.l, "nets": nets, "role": d.role,
            "row": d.row, "col": d.col, "center_um": [round(d.center[0], 4), round(d.center[1], 4)]}


@dataclass
class Dev:
    """One drawn unit: a kit MOS of W x L (nf = 1) with its four nets and its role in the pattern."""
    name: str           # instance name, e.g. A0, B3, D1
    model: str          # library device name, e.g. nfet_01v8
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    role: str           # A | B | ref | out | dummy
    row: int
    col: int
    center: tuple[float, float] = (0.0, 0.0)   # channel centre, um

    # drawn source/drain extension of the generator's nf=1 device (diff edge to poly edge), um: the
    # simulation form's junction areas and perimeters come from it
    SD_EXT = 0.29

    def spice(self, form: str) -> str:
        line = f"X{self.name} {self.d} {self.g} {self.s} {self.b} {device(self.model).model} W={self.w:g} L={self.l:g}"
        if form == "sim":
            a = self.w * self.SD_EXT
            p = 2 * (self.w + self.SD_EXT)
            line += f" nf=1 ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g} mult=1"
        return line

    def as_json(self) -> dict:
        return _unit_json(self, {"d": self.d, "g": self.g, "s": self.s, "b": self.b})


@dataclass
class Cap:
    """One drawn MiM unit: the kit's cap_mim_m3_1 of W x L, top plate (capm/met4) and bottom plate
    (met3, the one toward the substrate), with its role in the bank (a capacitor's letter or dummy)."""
    name: str
    model: str          # cap_mim_m3_1
    w: float
    l: float
    top: str
    bot: str
    role: str
    row: int
    col: int
    center: tuple[float, float] = (0.0, 0.0)

    def spice(self, form: str) -> str:
        # c0 is the top plate, c1 the bottom plate (the kit's terminal order; netgen compares it)
        return f"X{self.name} {self.top} {self.bot} {device(self.model).model} W={self.w:g} L={self.l:g}"

    def as_json(self) -> dict:
        return _unit_json(self, {"top": self.top, "bot": self.bot})


@dataclass
class Res:
    """One drawn poly resistor unit (res_xhigh_po of the width its model name fixes) of length L, with
    its two ends, its substrate terminal and its place in the string (segment or dummy)."""
    name: str
    model: str          # e.g. res_xhigh_po_0p35
    w: float            # um, fixed by the model name
    l: float            # um, the length the kit's model and netgen take
    r0: str
    r1: str
    sub: str
    role: str
    row: int
    col: int
    center: tuple[float, float] = (0.0, 0.0)

    def spice(self, form: str) -> str:
        return f"X{self.name} {self.r0} {self.r1} {self.sub} {device(self.model).model} L={self.l:g} mult=1"

    def as_json(self) -> dict:
        return _unit_json(self, {"r0": self.r0, "r1": self.r1, "sub": self.sub})


@dataclass
class Component:
    name: str                       # top cell name
    layout: db.Layout
    cell: db.Cell
    ports: list[str]                # subcircuit port order
    pins: dict[str, Pin] = field(default_factory=dict)
    devices: list = field(default_factory=list)   # Dev | Cap | Res: each has spice(form), as_json()
    info: dict = field(default_factory=dict)    # what was asked: kind, pattern, dummies, ring ...

    def netlist(self, form: str = "lvs", name: str | None = None) -> str:
        """The subcircuit: form "lvs" (W, L: what netgen compares) or "sim" (with junction geometry)."""
        if form not in ("lvs", "sim"):
            raise ValueError(f"netlist form must be 'lvs' or 'sim', got {form!r}")
        name = name or self.name
        lines = [f"* {self.name}: {self.info.get('summary', '')} ({form} form, written by nested_ratio)",
                 f".subckt {name} {' '.join(self.ports)}"]
        lines += [d.spice(form) for d in self.devices]
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def write_netlists(self, folder: Path) -> dict[str, Path]:
        folder = Path(folder)
        out = {"lvs": folder / f"{self.name}.spice", "sim": folder / f"{self.name}.sim.spice"}
        for form, p in out.items():
            atomic_write(p, self.netlist(form))
        return out

    def write_gds(self, path: Path) -> Path:
        """Write a flat copy of the cell (the component itself stays hierarchical), atomically."""
        return write_flat_gds(self.cell, path)

    # the layout's own bookkeeping, not a figure of the primitive
    _INTERNAL = ("body_ties", "rails_um")

    def datasheet(self, gds: Path | None = None) -> dict:
        """The request, ports, pins and devices; with `gds` (the written layout) also its sha256,
        bounding box, area and active device area, measured from that file (signoff.footprint)."""
        info = {k: (round(v, 4) if isinstance(v, float) else v) for k, v in self.info.items()
                if k not in self._INTERNAL}
        sheet = {"cell": self.name, **info,
                 "ports": self.ports, "pins": [p.as_json() for p in self.pins.values()],
                 "devices": [d.as_json() for d in self.devices]}
        if gds is not None:
            from ..signoff.footprint import footprint
            sheet.update(footprint(gds, self.name))
        return sheet
