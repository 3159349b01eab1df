"""The switch device and the isolated wells of a switch position: the geometry behind `switch`.

The switch device is one cell from Magic's generator, `nf` fingers a device (guard 0, gate contacts
below; for L = 0.15 the generator interleaves them above and below). A single switch is that device
(its strips alternate source b and drain a); a back-to-back pair is one generated device of 2 x nf
fingers whose strips alternate drains a and b with the common source s between them, so the two
devices share their source strips and one gate (`draw_core`).

Terminals: each source/drain strip carries a met1 landing (via.4a) with a column of via1, a met2
strip over it, and in its own net's band a column of via2 to a met3 bar. The bars are horizontal
bands over the device, one a net, top to bottom a | b (single) or a | s | b (back to back): they
never cross, so a runs straight out to the cell's left outline and b to its right one, where each is
its pin (`finish_core`). The source's bar (b, or s inside the cell) also lands on the body ring's
strap where it crosses it (a via1/via2 stack at each side): the body is tied to the source inside
the isolated p-well. The gate pads are strapped on met1 (a bar under the bottom pads, one over the
top pads and a side bar joining them); a via1 under the bottom bar is where the gate driver's wire
starts (the cell's routing grid has its origin there). The cell draws the core mirrored about x
(`gate_up`): the gate bar and its via then lie above the device, facing the driver.

The isolated wells (`isolate_block`): one deep n-well holds every isolated p-well of the cell (the
switch's own, on its source, and the driver's on bf and on vrep) and the n-well of the driver's vh
pfets, each a compartment closed by an n+ tap ring. The compartments tile one rectangle; where two
meet, their tap rings abut, so the n-well between two p-wells is a wall of two taps (1.84 um) and
the deep n-well needs no 6.3 um spacing to another. Outward from a p-well's devices:

    devices | body ring (p+ tap in the p-well, tied to its body net) | isolated p-well (the hole)
    | n+ tap ring in the n-well (vh) | ... | the n-well past the deep n-well's edge
    | substrate | p+ substrate ring (vss)

    deep n-well:  the compartments' tap rings grown by 0.11 um, so every hole at the block's edge
                  lies NWELL_OVER_DNWELL_IN (1.03 um, nwell.7 / nwell.6) inside it, and the n-well
                  reaches NWELL_OVER_DNWELL_OUT (0.4 um, nwell.5a) past it
    tap rings:    the library's ring (0.41 um), TAP_IN (0.51 um) from each n-well edge (>= 0.33 um,
                  diff/tap.19 for the thick-oxide tap)
    gaps:         WELL_GAP (0.4 um) from each p+ tap to the n-well (>= 0.13 um, diff/tap.11; with
                  the 0.51 um inside the well, 0.91 um from the n+ tap >= 0.76 um, diff/tap.20)

The n-well is at vh (up to the converter's highest rail), so it is a thick-oxide n-well: hvi covers
all of it (nwell.9) and every compartment of thick devices only; the switch's p-well, which holds a
thin-oxide device (MCH, and a thin switch), is left out of the hvi, and its thick devices carry the
generator's own hvi island (>= 0.7 um from the n-well's, hvi.5). Every ring is the library's one ring
(`draw_ring`: tap, li, met1 strap with licons and mcons on all four sides); the n+ rings' own
n-well boxes are removed, the n-well being drawn once for the block (its outline less the holes).

Planted faults (tests build them through this same generator): `no_dnwell` (the deep n-well left
out: every isolated p-well becomes the substrate), `dnwell_grow` (the deep n-well grown or shrunk
by so many um on every side: the ring's overlap just past its limits), `dnwell_edge` (the deep
n-well's right edge put so far right of the switch device's active, negative: the device sticks
out), `ring_gap` (a gap of so many um cut through the n-well right of the switch's p-well, all its
layers: the p-well opens onto the substrate), `ring_untied` (the n-well's ties to vh left out).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from ...errors import NestedError
from ...kit.devices import device
from ...kit.layers import (CUT, GRID, LAYERS, MV_NTAP_TO_PTAP, NWELL_ENCLOSURE, NWELL_OVER_DNWELL_IN,
                           NWELL_OVER_DNWELL_OUT, PTAP_TO_NWELL)
from ..component import Dev, Pin
from ..device import device_cell
from ..draw import Canvas, snap
from ..guard_ring import NWELL_ENCLOSURE_HV, RING_WIDTH, Ring, draw_ring

LANDING_W = 0.26       # met1 under a strip's via1 column: 0.055 um each side of the cut (via.4a)
STRIP_M2_W = 0.28      # met2 over a strip: 0.04 um each side of a via2 (via2.4), 0.065 of a via1 (m2.4)
BAND_SPACE = 0.40      # met3 bars apart (m3.2 0.3; m3.3d 0.4 beside a bar over 3 um wide)
BAR_END = 0.20         # a bar's end past the centre of its last via2 column (0.1 + 0.065, m3.4)
BAND_MIN = 0.40        # met3 bar height: a via2 (0.2) with 0.085 each end (via2.5) and some
GATE_DROP = 0.50       # bottom gate bar reaches this far below the pads: room for the gate's via1
SIDE_W = 0.30          # met1 side bar joining the top and bottom gate bars
SIDE_CLEAR = 0.20      # side bar to the nearest strip landing (m1.2 0.14)
RING_MARGIN = 0.60     # everything inside the body ring to its tap (diff to p-tap >= 0.37 um MV)
WELL_GAP = 0.40        # each p+ tap ring to the n-well
PIN_LEN = 1.0          # a pin box's length along its bar or stub, from the outline
# the n-well band over the deep n-well's edge, its tap in the middle
NWELL_BAND = NWELL_OVER_DNWELL_IN + NWELL_OVER_DNWELL_OUT
TAP_IN = snap((NWELL_BAND - RING_WIDTH) / 2)     # n-well edge to its n+ tap, each side
# the deep n-well past the compartments' tap rings: a hole at the block's edge then lies exactly
# NWELL_OVER_DNWELL_IN inside it
DNW_PAST_TAP = snap(NWELL_OVER_DNWELL_IN - TAP_IN - RING_WIDTH)
assert TAP_IN >= NWELL_ENCLOSURE_HV and WELL_GAP >= PTAP_TO_NWELL and WELL_GAP + TAP_IN >= MV_NTAP_TO_PTAP
assert DNW_PAST_TAP > 0

# bands of met3 bars over the device, top to bottom, and the side each bar leaves the cell by
BANDS = {"single": ("a", "b"), "b2b": ("a", "s", "b")}
EXIT = {"a": "left", "b": "right", "s": None}     # s stays inside the cell (the driver's source)
SOURCE = {"single": "b", "b2b": "s"}


@dataclass
class Faults:
    """Layout faults the tests plant through the real generator (the netlist stays the intended one)."""
    no_dnwell: bool = False            # the deep n-well left out
    dnwell_grow: float = 0.0           # um on every side (negative: shrunk)
    dnwell_edge: float | None = None   # um from the switch's active right edge to the DNW's right edge
    ring_gap: float | None = None      # um of n-well cut away (all its layers) right of the switch's p-well
    ring_untied: bool = False          # the n-well's ties to vh left out

    def label(self) -> str:
        on = {k: v for k, v in self.__dict__.items() if v not in (None, False, 0.0)}
        return ",".join(f"{k}={v}" for k, v in on.items()) or "none"


@dataclass
class FingeredDev(Dev):
    """A switch device drawn as `nf` fingers of one generated cell: W is the total width (what netgen
    compares, the kit's setup merging the fingers); the simulation form carries nf and the junction
    areas and perimeters measured from the drawn strips."""
    nf: int = 1
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0

    def spice(self, form: str) -> str:
        line = f"X{self.name} {self.d} {self.g} {self.s} {self.b} {device(self.model).model} W={self.w:g} L={self.l:g}"
        if form == "sim":
            line += (f" nf={self.nf} ad={self.ad:.6g} as={self.as_:.6g} pd={self.pd:.6g} ps={self.ps:.6g}"
                     " mult=1")
        return line

    def as_json(self) -> dict:
        return {**super().as_json(), "nf": self.nf}


def strip_nets(topology: str, nf: int) -> list[str]:
    """The net of each source/drain strip, left to right, of a device of `nf` fingers a switch.
    single: source b and drain a alternate, source first. b2b (2 nf fingers): drains a and b
    alternate with the common source s between them; with nf even each drain strip sits between two
    source strips, with nf odd the outer strips are drains (a left, b right), one finger each."""
    if topology == "single":
        return ["b" if i % 2 == 0 else "a" for i in range(nf + 1)]
    if nf % 2 == 0:
        return ["s" if i % 2 == 0 else ("a" if (i // 2) % 2 == 0 else "b") for i in range(2 * nf + 1)]
    return ["s" if i % 2 == 1 else ("a" if (i // 2) % 2 == 0 else "b") for i in range(2 * nf + 1)]


def finger_floor(topology: str) -> float:
    """The narrowest finger (um) that holds the met3 bands of its nets over it."""
    k = len(BANDS[topology])
    return k * BAND_MIN + (k - 1) * BAND_SPACE


def _cells_boxes(layout: db.Layout, cell: db.Cell, layer: str) -> list[db.DBox]:
    idx = layout.find_layer(*LAYERS[layer])
    return [] if idx is None else [s.dbbox() for s in cell.shapes(idx).each()]


@dataclass
class Core:
    """The switch device as drawn by `draw_core` (cell coordinates, um)."""
    diff: db.DBox
    fingers: list[db.DBox]
    strips: list[db.DBox]
    nets: list[str]
    band_y: dict               # net -> (bottom, top) of its met3 bar
    gate: tuple[float, float]  # centre of the gate's via1 (its met2 pad is where the gate's wire starts)
    bbox: db.DBox              # everything the core drew
    n_fing: int
    finger_w: float            # asked
    finger_w_drawn: float      # the generator's: it centres the diffusion, so a finger of an odd
                               # number of 5 nm steps comes out one step wider


def draw_core(cv: Canvas, wd, dev: str, w: float, l: float, nf: int, topology: str,
              gate_up: bool = False) -> Core:
    """Draw the switch device with its strips, bars' vias and strapped gate at the origin.
    `gate_up`: the whole core mirrored about the x axis (y -> -y), so the gate bar and its via lie
    above the device (the driver sits above it) and the bands run b | a top to bottom."""
    if gate_up:
        ly = cv.layout
        tmp = ly.create_cell(f"{cv.cell.name}__core")
        c = draw_core(Canvas(ly, tmp), wd, dev, w, l, nf, topology)
        inst = cv.cell.insert(db.DCellInstArray(tmp.cell_index(), db.DTrans(db.DTrans.M0)))
        inst.flatten(1)
        ly.delete_cell(tmp.cell_index())
        m = db.DTrans(db.DTrans.M0)
        return Core(c.diff.transformed(m), [f.transformed(m) for f in c.fingers],
                    [s.transformed(m) for s in c.strips], c.nets,
                    {n: (-hi, -lo) for n, (lo, hi) in c.band_y.items()}, (c.gate[0], -c.gate[1]),
                    c.bbox.transformed(m), c.n_fing, c.finger_w, c.finger_w_drawn)
    ly, top = cv.layout, cv.cell
    n_fing = nf if topology == "single" else 2 * nf
    wf = snap(w / nf)
    params = {"w": wf, "l": l, "nf": n_fing, "guard": 0, "topc": 0, "botc": 1}
    dcell = device_cell(ly, wd, dev, params, f"dev_{dev}_wf{wf:g}_l{l:g}_nf{n_fing}".replace(".", "p"))
    inst = top.insert(db.DCellInstArray(dcell.cell_index(), db.DTrans()))

    # the generated device's geometry, read from its cell (origin at (0, 0))
    diff = _cells_boxes(ly, dcell, "diff")[0]
    polys = sorted(_cells_boxes(ly, dcell, "poly"), key=lambda b: b.left)
    fingers = [p for p in polys if p.bottom < diff.bottom and p.top > diff.top]   # gates cross the diff
    m1 = _cells_boxes(ly, dcell, "met1")
    strips = sorted([b for b in m1 if b.bottom >= diff.bottom - 1e-6 and b.top <= diff.top + 1e-6
                     and b.height() > 2 * b.width()], key=lambda b: b.left)
    pads = [b for b in m1 if b not in strips]
    nets = strip_nets(topology, nf)
    if len(fingers) != n_fing or len(strips) != len(nets):
        raise NestedError(f"Magic's {dev} of nf={n_fing} has {len(fingers)} gates and {len(strips)} "
                          f"source/drain strips; {n_fing} and {n_fing + 1} expected")
    y0, y1 = diff.bottom, diff.top

    # met3 bands over the device, one a net
    bands = BANDS[topology]
    h = (y1 - y0 - (len(bands) - 1) * BAND_SPACE) / len(bands)
    band_y = {}
    for k, net in enumerate(bands):
        hi = snap(y1 - k * (h + BAND_SPACE))
        lo = y0 if k == len(bands) - 1 else snap(hi - h)
        band_y[net] = (lo, hi)

    # every strip: met1 landing, via1 column, met2 strip, via2 column in its net's band
    for strip, net in zip(strips, nets):
        x = strip.center().x
        cv.box("met1", x - LANDING_W / 2, y0, x + LANDING_W / 2, y1)
        cv.cuts("via1", x - LANDING_W / 2, y0, x + LANDING_W / 2, y1, draw_metals=False)
        cv.box("met2", x - STRIP_M2_W / 2, y0, x + STRIP_M2_W / 2, y1)
        lo, hi = band_y[net]
        cv.cuts("via2", x - STRIP_M2_W / 2, lo, x + STRIP_M2_W / 2, hi, draw_metals=False)

    # gate: the pads strapped on met1 (bottom bar, top bar and a side bar when pads sit on both sides)
    bot_pads = [p for p in pads if p.top <= y0]
    top_pads = [p for p in pads if p.bottom >= y1]
    x_side = snap(strips[0].center().x - LANDING_W / 2 - SIDE_CLEAR - SIDE_W)
    gx_lo = x_side if top_pads else min(p.left for p in bot_pads)
    gbar = cv.box("met1", gx_lo, min(p.bottom for p in bot_pads) - GATE_DROP, max(p.right for p in bot_pads),
                  max(p.top for p in bot_pads))
    if top_pads:
        tbar = cv.box("met1", x_side, min(p.bottom for p in top_pads), max(p.right for p in top_pads),
                      max(p.top for p in top_pads))
        cv.box("met1", x_side, gbar.bottom, x_side + SIDE_W, tbar.top)
    gx = snap(gbar.center().x)
    gy = snap(gbar.bottom + (CUT["via1"][0] / 2 + CUT["via1"][3]))
    cv.via_pad("via1", gx, gy)
    bbox = db.DBox(inst.dbbox())
    for layer in ("met1", "met2"):
        for s in top.shapes(cv.li(layer)).each():
            bbox += s.dbbox()
    return Core(diff, fingers, strips, nets, band_y, (gx, gy), bbox, n_fing, wf, snap(diff.height()))


def finish_core(cv: Canvas, core: Core, body: Ring, cell_box: db.DBox, topology: str) -> dict[str, Pin]:
    """The met3 bars: a straight out to the left outline, b to the right one (each its pin); the
    source's bar from the body ring's left side on, landing on the ring at both sides (b's also runs
    on to the outline; s stops at the ring). Returns the pins a and b."""
    source = SOURCE[topology]
    pins = {}
    for net in BANDS[topology]:
        lo, hi = core.band_y[net]
        xs = [s.center().x for s, n in zip(core.strips, core.nets) if n == net]
        if net == source:
            x_lo = body.sides["left"].left
            x_hi = cell_box.right if EXIT[net] == "right" else body.sides["right"].right
        elif EXIT[net] == "left":
            x_lo, x_hi = cell_box.left, max(xs) + BAR_END
        else:
            x_lo, x_hi = min(xs) - BAR_END, cell_box.right
        cv.box("met3", x_lo, lo, x_hi, hi)
        if EXIT[net] == "left":
            pins[net] = Pin(net, "met3", cv.pin("met3", net, cell_box.left, lo, cell_box.left + PIN_LEN, hi))
        elif EXIT[net] == "right":
            pins[net] = Pin(net, "met3", cv.pin("met3", net, cell_box.right - PIN_LEN, lo, cell_box.right, hi))
    lo, hi = core.band_y[source]
    for side in ("left", "right"):
        s = body.sides[side]
        cv.cuts("via1", s.left, lo, s.right, hi, draw_metals=False)
        cv.box("met2", s.left, lo, s.right, hi)
        cv.cuts("via2", s.left, lo, s.right, hi, draw_metals=False)
    return pins


def core_devices(dev, w, l, nf, topology, core: Core) -> list[FingeredDev]:
    """The switch's devices, with the junction areas and perimeters of their strips: each strip's
    diffusion shared among the devices of the fingers beside it."""
    diff, fingers, nets = core.diff, core.fingers, core.nets
    edges = [diff.left] + [x for p in fingers for x in (p.left, p.right)] + [diff.right]
    widths = [edges[2 * i + 1] - edges[2 * i] for i in range(len(nets))]
    height = diff.height()
    if topology == "single":
        roles = {"M0": ("a", "b", "b")}
    else:
        roles = {"MA": ("a", "s", "s"), "MB": ("b", "s", "s")}
    finger_dev = []
    for i in range(len(fingers)):
        pair = {nets[i], nets[i + 1]}
        finger_dev.append(next(n for n, (d, s, _) in roles.items() if pair == {d, s}))
    out = []
    centre = (snap((diff.left + diff.right) / 2), snap((diff.bottom + diff.top) / 2))
    for n, (d, s, b) in roles.items():
        area = {d: 0.0, s: 0.0}
        perim = {d: 0.0, s: 0.0}
        for i, net in enumerate(nets):
            beside = [finger_dev[j] for j in (i - 1, i) if 0 <= j < len(fingers)]
            share = beside.count(n) / len(beside)
            if share and net in area:
                area[net] += share * widths[i] * height
                perim[net] += share * 2 * (widths[i] + height)
        out.append(FingeredDev(n, dev, w, l, d=d, g="g", s=s, b=b, role="switch", row=0, col=len(out),
                               center=centre, nf=nf, ad=area[d], as_=area[s], pd=perim[d], ps=perim[s]))
    return out


# --- the isolated wells

# a p compartment's contents to its n+ tap ring's outer edge, each side
P_WALL = snap(RING_MARGIN + RING_WIDTH + WELL_GAP + TAP_IN + RING_WIDTH)
N_MARGIN = RING_MARGIN                          # an n compartment's contents to its tap ring
N_WALL = snap(N_MARGIN + RING_WIDTH)


@dataclass
class Compartment:
    """One compartment of the deep n-well: an isolated p-well (kind p, its body ring on `net`) or a
    piece of the n-well itself holding pfets (kind n, its tap ring on the n-well's rail). `outer` is
    its n+ tap ring's outer edge; `hv`: it holds thick-oxide devices only (hvi over all of it)."""
    name: str
    kind: str
    net: str
    outer: db.DBox
    hv: bool = True
    tap: Ring | None = None
    body: Ring | None = None
    hole: db.DBox | None = None

    @property
    def inside(self) -> db.DBox:
        """Where its devices may go (their outline; the rings keep their margins to it)."""
        w = P_WALL if self.kind == "p" else N_WALL
        return self.outer.enlarged(-w, -w)


@dataclass
class Block:
    """The deep n-well block as drawn by `isolate_block`."""
    compartments: dict[str, Compartment]
    dnwell: db.DBox          # as the rule wants it (a fault may draw it otherwise)
    nwell: db.DBox           # the n-well's outline (the deep n-well + 0.4 um)
    outer: Ring              # p+ substrate ring round it: vss
    holes: list[db.DBox] = field(default_factory=list)


def isolate_block(cv: Canvas, comps: list[Compartment], faults: Faults | None = None,
                  device: db.DBox | None = None) -> Block:
    """Draw the compartments' rings, the one deep n-well under them, the n-well (its outline less the
    isolated p-wells), hvi over the n-well and the thick-oxide compartments, and the p+ substrate
    ring round the block. The compartments' outer boxes must tile a rectangle (abutting tap rings).
    `faults` (no_dnwell, dnwell_grow, dnwell_edge measured from `device`, the switch's active,
    ring_gap) change what is drawn."""
    f = faults or Faults()
    tiles = db.Region()
    for c in comps:
        tiles.insert(db.Box(c.outer.to_itype(cv.layout.dbu)))
    frame = comps[0].outer
    for c in comps[1:]:
        frame = frame + c.outer
    if tiles.merged().count() != 1 or abs(tiles.area() - db.Box(frame.to_itype(cv.layout.dbu)).area()) > 0:
        raise NestedError("the deep n-well's compartments do not tile one rectangle")
    holes = []
    for c in comps:
        c.tap = draw_ring(cv, c.outer.enlarged(-RING_WIDTH, -RING_WIDTH), "n")
        n = NWELL_ENCLOSURE
        _erase_box(cv, "nwell", c.tap.outer.enlarged(n, n))        # the block's n-well is drawn once
        if c.kind == "p":
            c.hole = c.tap.inner.enlarged(-TAP_IN, -TAP_IN)
            c.body = draw_ring(cv, c.hole.enlarged(-WELL_GAP - RING_WIDTH, -WELL_GAP - RING_WIDTH), "p")
            holes.append(c.hole)
    dnw = frame.enlarged(DNW_PAST_TAP, DNW_PAST_TAP)
    well = dnw.enlarged(NWELL_OVER_DNWELL_OUT, NWELL_OVER_DNWELL_OUT)
    dbu = cv.layout.dbu
    nwell = db.Region(db.Box(well.to_itype(dbu)))
    for h in holes:
        nwell -= db.Region(db.Box(h.to_itype(dbu)))
    hvi = db.Region(db.Box(well.to_itype(dbu)))
    for c in comps:
        if c.kind == "p" and not c.hv:
            hvi -= db.Region(db.Box(c.hole.to_itype(dbu)))
    if f.ring_gap:
        nwell = _cut_frame(cv, nwell, next(c for c in comps if c.name == "switch"), well, snap(f.ring_gap))
    cv.cell.shapes(cv.li("nwell")).insert(nwell)
    cv.cell.shapes(cv.li("hvi")).insert(hvi)
    drawn = _faulted_dnwell(dnw, device, f)
    if drawn is not None:
        cv.box("dnwell", drawn.left, drawn.bottom, drawn.right, drawn.top)
    outer = draw_ring(cv, well.enlarged(WELL_GAP, WELL_GAP), "p")
    return Block({c.name: c for c in comps}, dnw, well, outer, holes)


def _erase_box(cv: Canvas, layer: str, box: db.DBox) -> None:
    """Remove the shape of `layer` in the canvas's cell that is exactly `box`."""
    shapes = cv.cell.shapes(cv.li(layer))
    want = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)).to_itype(cv.layout.dbu)
    doomed = [s for s in shapes.each() if s.is_box() and s.box == want]
    if len(doomed) != 1:
        raise NestedError(f"expected one {layer} box {box} to open, found {len(doomed)}")
    shapes.erase(doomed[0])


def _faulted_dnwell(dnw: db.DBox, diff: db.DBox | None, f: Faults) -> db.DBox | None:
    if f.no_dnwell:
        return None
    g = snap(f.dnwell_grow)
    out = dnw.enlarged(g, g)
    if f.dnwell_edge is not None:
        if diff is None:
            raise NestedError("the dnwell_edge fault needs the device's active to measure from")
        out = db.DBox(out.left, out.bottom, snap(diff.right + f.dnwell_edge), out.top)
    return out


def _cut_frame(cv: Canvas, nwell: db.Region, sw: Compartment, well: db.DBox, gap: float) -> db.Region:
    """The `ring_gap` fault: every layer of the n-well right of the switch's p-well cut away over
    `gap` um, at the p-well's middle height (cuts that would be left partial go whole). Returns the
    cut n-well (drawn by the caller)."""
    ly, top = cv.layout, cv.cell
    yc = snap(sw.hole.center().y)
    box = db.Box(db.DBox(sw.hole.right - 0.05, yc, well.right + 0.05, yc + gap).to_itype(ly.dbu))
    for lname in ("tap", "nsdm", "li", "met1", "licon", "mcon"):
        idx = ly.find_layer(*LAYERS[lname])
        if idx is None:
            continue
        shapes = top.shapes(idx)
        reg = db.Region(shapes)
        if lname in ("licon", "mcon"):
            kept = reg.not_interacting(db.Region(box).sized(int(round(0.2 / ly.dbu))))
        else:
            kept = reg - db.Region(box)
        shapes.clear()
        shapes.insert(kept)
    return nwell - db.Region(box)


def grid_ok(v: float) -> bool:
    return abs(round(v / GRID) * GRID - v) < 1e-9


def auto_fingers(w: float, l: float, topology: str, finger_max: float) -> int | None:
    """Fingers a device so the device is about square (the finger's width near the fingers' pitch
    times their count), each finger on the 5 nm grid, wide enough for its met3 bands and no wider
    than `finger_max`. None: no count fits."""
    per = 1 if topology == "single" else 2          # devices side by side in the one generated cell
    pitch = l + 0.3                                 # about the generator's finger pitch
    ideal = math.sqrt(per * w / pitch) / per
    fits = [n for n in range(1, int(w / finger_floor(topology)) + 2)
            if grid_ok(w / n) and finger_floor(topology) - 1e-9 <= w / n <= finger_max + 1e-9]
    return min(fits, key=lambda n: (abs(n - ideal), n)) if fits else None
