"""Kit devices placed into a klayout layout, with their terminals found from the drawn geometry.

The device itself always comes from Magic's generator (kit.magic_gen); this module only reads the
GDS it wrote, instantiates it, and reports where its metal terminals are.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit.layers import LAYERS
from ..kit.magic_gen import generate


@dataclass
class Placed:
    name: str
    inst: db.Instance
    bbox: db.DBox                      # all layers
    diff: db.DBox | None = None        # active area (MOS)
    strips: list[db.DBox] = field(default_factory=list)  # MOS source/drain met1 strips, left to right
    gate: db.DBox | None = None        # MOS gate contact met1 pad
    top_plate: db.DBox | None = None   # MiM top plate (met4)
    bot_contact: db.DBox | None = None  # MiM bottom-plate contact strip (met4)
    capm: db.DBox | None = None


def load_device_cell(layout: db.Layout, gds: Path, cell_name: str) -> db.Cell:
    """Read a generated device GDS into `layout` (once) and return its cell."""
    if layout.has_cell(cell_name):
        return layout.cell(cell_name)
    tmp = db.Layout()
    tmp.dbu = layout.dbu
    tmp.read(str(gds))
    src = tmp.cell(cell_name) if tmp.has_cell(cell_name) else tmp.top_cell()
    dst = layout.create_cell(cell_name)
    dst.copy_tree(src)
    return dst


def device_cell(layout: db.Layout, workdir: Path, dev: str, params: dict, cell_name: str) -> db.Cell:
    gds = Path(workdir) / f"{cell_name}.gds"
    if not gds.is_file():
        generate(dev, params, gds, cell_name)
    return load_device_cell(layout, gds, cell_name)


def _boxes(layout: db.Layout, cell: db.Cell, layer: str, trans: db.DCplxTrans) -> list[db.DBox]:
    idx = layout.find_layer(*LAYERS[layer])
    if idx is None:
        return []
    out = []
    for s in cell.shapes(idx).each():
        out.append(s.dbbox().transformed(trans))
    return out


def place(parent: db.Cell, dcell: db.Cell, name: str, x: float, y: float) -> Placed:
    """Instantiate `dcell` with its origin at (x, y) and find its terminals."""
    layout = parent.layout()
    t = db.DCplxTrans(x, y)
    inst = parent.insert(db.DCellInstArray(dcell.cell_index(), t))
    p = Placed(name=name, inst=inst, bbox=dcell.dbbox().transformed(t))
    diffs = _boxes(layout, dcell, "diff", t)
    if diffs:
        p.diff = diffs[0]
        m1 = _boxes(layout, dcell, "met1", t)
        tall = [b for b in m1 if b.height() > 2 * b.width()]
        p.strips = sorted(tall, key=lambda b: b.left)
        pads = [b for b in m1 if b not in tall]
        p.gate = pads[0] if pads else None
    caps = _boxes(layout, dcell, "capm", t)
    if caps:
        p.capm = caps[0]
        m4 = sorted(_boxes(layout, dcell, "met4", t), key=lambda b: b.area(), reverse=True)
        p.top_plate, p.bot_contact = m4[0], m4[1]
    return p


def probe(parent: db.Cell, dcell: db.Cell) -> Placed:
    """`dcell`'s terminals and outline with its origin at (0, 0), read by placing it and taking the
    instance away again: what a generator needs to know before it places the real units."""
    p = place(parent, dcell, "probe", 0, 0)
    p.inst.delete()
    return p


def unit_cell_name(dev: str, w: float, l: float) -> str:
    """The cell name of a kit device unit of W x L (um): one cell per size in a layout."""
    return f"unit_{dev}_w{w:g}_l{l:g}".replace(".", "p")
