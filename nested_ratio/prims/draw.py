"""Small drawing helpers over klayout.db: boxes in micrometres, cut arrays, via stacks, pins.

Coordinates are micrometres; every edge is snapped to the 5 nm grid.
"""
from __future__ import annotations

import math

import klayout.db as db

from ..kit.layers import CUT, CUT_LAYERS, CUT_SPACE, GRID, LABEL_PURPOSE, LAYERS, PIN_PURPOSE


def snap(v: float) -> float:
    return round(v / GRID) * GRID


def new_canvas(name: str) -> "tuple[db.Layout, db.Cell, Canvas]":
    """A fresh layout on the kit's 1 nm grid, its top cell `name` and a canvas on it: where every
    generator starts."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    return ly, top, Canvas(ly, top)


class Canvas:
    """A klayout cell with layer lookup by name and drawing in micrometres."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def li(self, name: str) -> int:
        lay, dt = LAYERS[name] if name in LAYERS else name
        return self.layout.layer(lay, dt)

    def box(self, layer: str | tuple, x1: float, y1: float, x2: float, y2: float) -> db.DBox:
        b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        idx = self.layout.layer(*layer) if isinstance(layer, tuple) else self.li(layer)
        self.cell.shapes(idx).insert(b)
        return b

    def cuts(self, cut: str, x1: float, y1: float, x2: float, y2: float, draw_metals: bool = True) -> int:
        """Fill the box with as many cuts as fit (one at least), plus the enclosing layers."""
        size, lo_enc, _, hi_enc, _ = CUT[cut]
        space = CUT_SPACE[cut]
        enc = max(lo_enc, hi_enc)
        nx = max(1, int(math.floor((x2 - x1 - 2 * enc + space) / (size + space) + 1e-9)))
        ny = max(1, int(math.floor((y2 - y1 - 2 * enc + space) / (size + space) + 1e-9)))
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        x0 = snap((x1 + x2 - wx) / 2)
        y0 = snap((y1 + y2 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = x0 + i * (size + space)
                cy = y0 + j * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        if draw_metals:
            lo, hi = CUT_LAYERS[cut]
            ex1, ey1, ex2, ey2 = x0, y0, x0 + wx, y0 + wy
            for lay, e in ((lo, lo_enc), (hi, hi_enc)):
                self.box(lay, min(x1, ex1 - e), min(y1, ey1 - e), max(x2, ex2 + e), max(y2, ey2 + e))
        return nx * ny

    def via_pad(self, cut: str, cx: float, cy: float, n: int = 1) -> db.DBox:
        """`n` cuts in a row centred on (cx, cy) with both metals; returns the pad box."""
        size, lo_enc, _, hi_enc, _ = CUT[cut]
        enc = max(lo_enc, hi_enc)
        w = n * size + (n - 1) * CUT_SPACE[cut] + 2 * enc
        h = size + 2 * enc
        self.cuts(cut, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
        return db.DBox(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def label(self, metal: str, name: str, x: float, y: float) -> None:
        """A text on the metal's label purpose only (Magic: a net name, not a port)."""
        self.cell.shapes(self.layout.layer(*LABEL_PURPOSE[metal])).insert(db.DText(name, db.DTrans(x, y)))

    def pin(self, metal: str, name: str, x1: float, y1: float, x2: float, y2: float) -> db.DBox:
        """A pin: the metal itself, a pin-purpose box and a text label at its centre."""
        self.box(metal, x1, y1, x2, y2)
        b = self.box(PIN_PURPOSE[metal], x1, y1, x2, y2)
        lab = self.layout.layer(*LABEL_PURPOSE[metal])
        self.cell.shapes(lab).insert(db.DText(name, db.DTrans(b.center().x, b.center().y)))
        pin_idx = self.layout.layer(*PIN_PURPOSE[metal])
        self.cell.shapes(pin_idx).insert(db.DText(name, db.DTrans(b.center().x, b.center().y)))
        return b


def bridge_layers(cv: Canvas, unit: db.Cell, layers, x_extent: float, ys=(0.0,)) -> None:
    """Units placed in a row at x = 0 .. x_extent draw implants, wells and markers with gaps below
    those layers' spacing rules: one box of each of `layers` (names in kit.layers.LAYERS) spans the
    unit cell's own extent of that layer along the whole row, for each row origin y in `ys`."""
    for lname in layers:
        idx = cv.layout.find_layer(*LAYERS[lname])
        if idx is None:
            continue
        bb = db.DBox()
        for s in unit.shapes(idx).each():
            bb += s.dbbox()
        if bb.empty():
            continue
        for y in ys:
            cv.box(lname, bb.left, y + bb.bottom, x_extent + bb.right, y + bb.top)
