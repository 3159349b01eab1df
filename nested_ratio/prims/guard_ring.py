"""Guard rings: a closed tap ring around a device group, strapped in metal, and the library's own
check that every transistor sits inside a closed ring of the right kind.

A p ring is p+ tap in the substrate (around NMOS, tied to the lowest rail); an n ring is n+ tap in an
n-well that also covers the group (around PMOS, tied to the well's rail). The tap carries li1 with a
row of licons, and over the li a met1 strap with a row of mcons runs along all four sides: li alone
is resistive, so the ring is held at its rail along its whole length, not at one corner. Signals
therefore cross a ring on met2 or higher; the ring reaches a met2 rail through `ring_via` at as many
points as the block wants. This is the library's one ring: primitives get it from `guard_ring` and
blocks (sc21_unit) from `draw_ring`.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..errors import NestedError
from ..kit.layers import CUT, CUT_SPACE, IMPLANT_ENCLOSURE, LAYERS, LABEL_PURPOSE, NWELL_ENCLOSURE, PIN_PURPOSE
from .draw import Canvas, snap

RING_WIDTH = 0.41   # tap width: a 0.17 licon with 0.12 tap enclosure on both sides (licon.7)
RING_MARGIN = 0.6   # component outline to the ring's inner edge
NWELL_ENCLOSURE_HV = 0.33   # n-well over a thick-oxide (MV) n-tap (Magic diff/tap.19)
HVI_ENCLOSURE = NWELL_ENCLOSURE_HV  # hvi over the ring's tap: it must also enclose that n-well (nwell.9)
RAIL_KIND = {"p": "NMOS", "n": "PMOS"}


def ring_kind(model: str) -> str:
    """The ring a device needs: n (n-well tap) around a pfet; p (substrate tap) around an nfet and
    around the devices that sit on the substrate (poly resistors, MiM caps)."""
    return "n" if model.startswith("pfet") else "p"


@dataclass
class Ring:
    kind: str
    inner: db.DBox
    outer: db.DBox
    width: float
    sides: dict = field(default_factory=dict)   # bottom/top/left/right -> strap box (met1)

    def moved(self, dy: float) -> "Ring":
        """The same ring dy um up (a row's ring where the block places that row)."""
        return Ring(self.kind, self.inner.moved(0, dy), self.outer.moved(0, dy), self.width,
                    {k: v.moved(0, dy) for k, v in self.sides.items()})


def _cut_row(cv: Canvas, cut: str, horizontal: bool, fixed: float, lo: float, hi: float) -> int:
    """A row of `cut` centred on the line `fixed`, between lo and hi, as many as fit."""
    size, sp = CUT[cut][0], CUT_SPACE[cut]
    span = hi - lo - 2 * sp
    n_cuts = int((span + sp) // (size + sp))
    if n_cuts < 1:
        return 0
    start = snap(lo + (hi - lo - (n_cuts * size + (n_cuts - 1) * sp)) / 2)
    for i in range(n_cuts):
        a = start + i * (size + sp)
        if horizontal:
            cv.box(cut, a, fixed - size / 2, a + size, fixed + size / 2)
        else:
            cv.box(cut, fixed - size / 2, a, fixed + size / 2, a + size)
    return n_cuts


def draw_ring(cv: Canvas, inner: db.DBox, kind: str, width: float = RING_WIDTH, hv: bool = False) -> Ring:
    """Draw a closed, metal-strapped guard ring whose tap's inner edge is `inner`.

    hv=True: the ring surrounds thick-oxide (g5v0d10v5) devices, so hvi covers the whole ring and
    everything inside it (one hvi shape: the units' own hvi boxes would leave gaps below hvi.2a).
    """
    if kind not in ("p", "n"):
        raise NestedError(f"guard ring kind must be 'p' (p+ tap, around NMOS) or 'n' (n-well tap, around PMOS), got {kind!r}")
    if width < CUT["licon"][0] + 2 * 0.12 - 1e-9:
        raise NestedError(f"guard ring width {width} um cannot hold a licon (minimum 0.41 um)")
    ix1, iy1, ix2, iy2 = snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top)
    ox1, oy1, ox2, oy2 = ix1 - width, iy1 - width, ix2 + width, iy2 + width
    named = {"bottom": (ox1, oy1, ox2, iy1), "top": (ox1, iy2, ox2, oy2),
             "left": (ox1, oy1, ix1, oy2), "right": (ix2, oy1, ox2, oy2)}
    implant = "psdm" if kind == "p" else "nsdm"
    e = IMPLANT_ENCLOSURE
    ring = Ring(kind, db.DBox(ix1, iy1, ix2, iy2), db.DBox(ox1, oy1, ox2, oy2), width)
    for side, (x1, y1, x2, y2) in named.items():
        cv.box("tap", x1, y1, x2, y2)
        cv.box("li", x1, y1, x2, y2)
        ring.sides[side] = cv.box("met1", x1, y1, x2, y2)
        cv.box(implant, x1 - e, y1 - e, x2 + e, y2 + e)
    if kind == "n":
        n = NWELL_ENCLOSURE_HV if hv else NWELL_ENCLOSURE
        cv.box("nwell", ox1 - n, oy1 - n, ox2 + n, oy2 + n)
    if hv:
        h = HVI_ENCLOSURE
        cv.box("hvi", ox1 - h, oy1 - h, ox2 + h, oy2 + h)
    # licon (tap to li) and mcon (li to the met1 strap) rows along each side, clear of the corners
    c = width / 2
    for horizontal, fixed, lo, hi in ((True, oy1 + c, ox1 + width, ox2 - width), (True, oy2 - c, ox1 + width, ox2 - width),
                                      (False, ox1 + c, oy1 + width, oy2 - width), (False, ox2 - c, oy1 + width, oy2 - width)):
        _cut_row(cv, "licon", horizontal, fixed, lo, hi)
        _cut_row(cv, "mcon", horizontal, fixed, lo, hi)
    return ring


def ring_via(cv: Canvas, ring: Ring, side: str, at: float) -> db.DBox:
    """A via1 on the ring's strap, on `side` at coordinate `at` along it: the met2 pad a rail lands on."""
    s = ring.sides[side]
    if side in ("bottom", "top"):
        return cv.via_pad("via1", at, s.center().y)
    return cv.via_pad("via1", s.center().x, at)


def _erase_label(c, name: str) -> None:
    """Remove the pin label `name` (text, pin box) from the component's top cell."""
    ly, cell = c.layout, c.cell
    for metal in PIN_PURPOSE:
        for purpose in (PIN_PURPOSE[metal], LABEL_PURPOSE[metal]):
            idx = ly.find_layer(*purpose)
            if idx is None:
                continue
            shapes = cell.shapes(idx)
            doomed = []
            for s in shapes.each():
                if s.is_text() and s.text_string == name:
                    doomed.append(s)
            for s in doomed:
                pt = s.dtext.trans.disp
                boxes = [b for b in shapes.each() if b.is_box() and b.dbox.contains(db.DPoint(pt.x, pt.y))]
                shapes.erase(s)
                for b in boxes:
                    if b.is_valid():
                        shapes.erase(b)


def guard_ring(c, kind: str, margin: float = RING_MARGIN):
    """Enclose component `c` in a closed, metal-strapped guard ring of `kind` ('p' around NMOS, 'n'
    around PMOS), tie the component's body rail to it at every point it offers, and move the body
    pin onto the ring. Returns `c` (changed in place), renamed with the ring kind."""
    from .component import Pin
    if kind not in RAIL_KIND:
        raise NestedError(f"guard ring kind must be 'p' (p+ tap, around NMOS) or 'n' (n-well tap, around PMOS), got {kind!r}")
    if c.info.get("ring"):
        raise NestedError(f"{c.name} already has a {c.info['ring']} ring")
    models = {d.model for d in c.devices}
    want = {ring_kind(m) for m in models}
    if want != {kind}:
        need = " and ".join(sorted(want))
        raise NestedError(f"{c.name}: a {kind} ring ({'p+ tap' if kind == 'p' else 'n-well tap'}) cannot hold its "
                          f"{', '.join(sorted(models))} devices; they need a {need} ring")
    hv = any("g5v0d10v5" in m for m in models)
    cv = Canvas(c.layout, c.cell)
    bb = c.cell.dbbox()
    inner = db.DBox(bb.left - margin, bb.bottom - margin, bb.right + margin, bb.top + margin)
    ring = draw_ring(cv, inner, kind, hv=hv)
    body = c.info["body_net"]
    # the body rail's ends (met1) run out to the ring's strap: a tie at each end of each rail
    for side, x, y, w in c.info.get("body_ties", []):
        s = ring.sides[side]
        x_ring = s.right if side == "left" else s.left
        cv.box("met1", x, y - w / 2, x_ring + (-0.05 if side == "left" else 0.05), y + w / 2)
    _erase_label(c, body)
    s = ring.sides["left"]
    c.pins[body] = Pin(body, "met1", cv.pin("met1", body, s.left, s.center().y - 0.5, s.right, s.center().y + 0.5))
    c.info["ring"] = kind
    c.info["ring_ties"] = len(c.info.get("body_ties", []))
    c.name = f"{c.name}_ring{kind}"
    c.cell.name = c.name
    return c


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
    """Every transistor and every poly resistor must lie inside the hole of a closed guard ring of
    its kind.

    NMOS (n+ active) needs a p+ tap ring outside any n-well; PMOS (p+ active) needs an n+ tap ring
    inside an n-well. A poly resistor body (poly under the kit's resistor marker 66/13: the ladder's
    and the blocks' res_xhigh_po) sits on the substrate and needs a p+ tap ring, like an NMOS: its
    substrate terminal is held, and substrate noise is kept off a high-impedance string. Returns one
    line per transistor active or resistor body that is not enclosed.
    """
    diff, poly, tap = (_region(layout, cell, n) for n in ("diff", "poly", "tap"))
    nsdm, psdm, nwell = (_region(layout, cell, n) for n in ("nsdm", "psdm", "nwell"))
    actives = diff.interacting(poly)
    p_rings = (tap & psdm) - nwell
    groups = (
        ("NMOS", actives.not_interacting(nwell), nsdm, p_rings, "p+ tap"),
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
    bodies = poly & _region(layout, cell, "poly_res")
    if not bodies.is_empty():
        holes = _holes(p_rings.merged())
        for p in bodies.merged().each():
            b = p.bbox()
            if not db.Region(p).not_inside(holes).is_empty():
                problems.append(f"poly resistor body at ({b.center().x * um:.3f}, {b.center().y * um:.3f}) um is "
                                "not enclosed by a closed p+ tap guard ring")
    return problems
