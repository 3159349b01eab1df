"""Guard rings: a closed tap ring around a device group, and the library's own check that every
transistor sits inside a closed ring of the right kind.

A p ring is p+ tap in the substrate (around NMOS, tied to the lowest rail); an n ring is n+ tap in an
n-well that also covers the group (around PMOS, tied to the well's rail). The ring is li1 over tap
with a row of licons; ties to metal are mcon + met1 at points the caller chooses, so that met1 can
cross the ring anywhere else.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..errors import NestedError
from ..kit.layers import CUT, CUT_SPACE, IMPLANT_ENCLOSURE, LAYERS, NWELL_ENCLOSURE
from .draw import Canvas, snap

RING_WIDTH = 0.41  # tap width: a 0.17 licon with 0.12 tap enclosure on both sides (licon.7)


@dataclass
class Ring:
    kind: str
    inner: db.DBox
    outer: db.DBox
    width: float


def draw_ring(cv: Canvas, inner: db.DBox, kind: str, width: float = RING_WIDTH) -> Ring:
    """Draw a closed guard ring whose tap's inner edge is `inner`."""
    if kind not in ("p", "n"):
        raise NestedError(f"guard ring kind must be 'p' (p+ tap, around NMOS) or 'n' (n-well tap, around PMOS), got {kind!r}")
    if width < CUT["licon"][0] + 2 * 0.12 - 1e-9:
        raise NestedError(f"guard ring width {width} um cannot hold a licon (minimum 0.41 um)")
    ix1, iy1, ix2, iy2 = snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top)
    ox1, oy1, ox2, oy2 = ix1 - width, iy1 - width, ix2 + width, iy2 + width
    sides = [(ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, oy1, ix1, oy2), (ix2, oy1, ox2, oy2)]
    implant = "psdm" if kind == "p" else "nsdm"
    e = IMPLANT_ENCLOSURE
    for (x1, y1, x2, y2) in sides:
        cv.box("tap", x1, y1, x2, y2)
        cv.box("li", x1, y1, x2, y2)
    for (x1, y1, x2, y2) in [(ox1 - e, oy1 - e, ox2 + e, iy1 + e), (ox1 - e, iy2 - e, ox2 + e, oy2 + e),
                             (ox1 - e, oy1 - e, ix1 + e, oy2 + e), (ix2 - e, oy1 - e, ox2 + e, oy2 + e)]:
        cv.box(implant, x1, y1, x2, y2)
    if kind == "n":
        n = NWELL_ENCLOSURE
        cv.box("nwell", ox1 - n, oy1 - n, ox2 + n, oy2 + n)
    # licon rows along each side, clear of the corners
    size, sp = CUT["licon"][0], CUT_SPACE["licon"]
    c = width / 2
    for horizontal, fixed, lo, hi in ((True, oy1 + c, ox1 + width, ox2 - width), (True, oy2 - c, ox1 + width, ox2 - width),
                                      (False, ox1 + c, oy1 + width, oy2 - width), (False, ox2 - c, oy1 + width, oy2 - width)):
        span = hi - lo - 2 * sp
        n_cuts = int((span + sp) // (size + sp))
        if n_cuts < 1:
            continue
        start = snap(lo + (hi - lo - (n_cuts * size + (n_cuts - 1) * sp)) / 2)
        for i in range(n_cuts):
            a = start + i * (size + sp)
            if horizontal:
                cv.box("licon", a, fixed - size / 2, a + size, fixed + size / 2)
            else:
                cv.box("licon", fixed - size / 2, a, fixed + size / 2, a + size)
    return Ring(kind, db.DBox(ix1, iy1, ix2, iy2), db.DBox(ox1, oy1, ox2, oy2), width)


def ring_tie(cv: Canvas, x: float, y: float) -> db.DBox:
    """mcon + met1 pad on the ring's li at (x, y); returns the met1 pad."""
    size, _, _, enc, _ = CUT["mcon"]
    h = size / 2
    cv.box("mcon", x - h, y - h, x + h, y + h)
    return cv.box("met1", x - h - enc, y - h - enc, x + h + enc, y + h + enc)


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    idx = layout.find_layer(*LAYERS[name])
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def _holes(rings: db.Region) -> db.Region:
    out = db.Region()
    for poly in rings.each():
        for h in range(poly.holes()):
            out.insert(db.Polygon(list(poly.each_point_hole(h))))
    return out


def ring_problems(layout: db.Layout, cell: db.Cell) -> list[str]:
    """Every transistor must lie inside the hole of a closed guard ring of its kind.

    NMOS (n+ active) needs a p+ tap ring outside any n-well; PMOS (p+ active) needs an n+ tap ring
    inside an n-well. Returns one line per transistor active that is not enclosed.
    """
    diff, poly, tap = (_region(layout, cell, n) for n in ("diff", "poly", "tap"))
    nsdm, psdm, nwell = (_region(layout, cell, n) for n in ("nsdm", "psdm", "nwell"))
    actives = diff.interacting(poly)
    groups = (
        ("NMOS", actives.not_interacting(nwell), nsdm, (tap & psdm) - nwell, "p+ tap"),
        ("PMOS", actives.interacting(nwell), psdm, (tap & nsdm) & nwell, "n-well n+ tap"),
    )
    problems = []
    um = layout.dbu
    for what, act, implant, rings, ring_name in groups:
        holes = _holes(rings.merged())
        for p in act.each():
            b = p.bbox()
            where = f"({b.center().x * um:.3f}, {b.center().y * um:.3f}) um"
            if db.Region(p).not_interacting(implant).count():
                problems.append(f"{what} active at {where} lacks its implant: a transistor of no known kind")
            elif not db.Region(p).not_inside(holes).is_empty():
                problems.append(f"{what} active at {where} is not enclosed by a closed {ring_name} guard ring")
    return problems
