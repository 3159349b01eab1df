"""The whole switch cell: the switch device with its gate driver and level shifter (driver.py, read
from switch_driver.sch), placed in their wells and routed.

Each driver device's well follows from its body net and model (`wells`): an nfet on the switch's
source shares the switch's p-well (MCH, MNOFF); an nfet on another body than vss gets an isolated
p-well of that body (MNBS on bf, MNTR on vrep); a pfet on vh sits in the deep n-well's own n-well
(MP1, MP2, MB1P, MB3P); a pfet on another body gets an n-well of that net (MPG, MPTH on the floating
h; MIP on vdd_ctl); the nfets on vss go to the substrate (thick and thin apart); the MiM beside.
Floorplan (the gate's turn-on/turn-off path kept short: the switch's gate faces the driver that
drives it, and the nets of that path are routed first):

    deep n-well block (layout.isolate_block), one deep n-well:
        right   the switch's isolated p-well (body = source): the switch device at its top, drawn
                mirrored so its gate via faces up, MNOFF beside it, MCH below (gate up); its bars a
                and b out to the left and right outline
        left    the n-well's compartment of vh pfets (its devices at its top right), and below it
                the isolated p-wells a body net (bf, vrep) side by side
        the n-well (vh, hvi) between and round them; the p+ substrate ring (vss) round the block
    above it: the n-well on h (MPG first, right over the switch's gate), >= 4.5 um from the deep
        n-well (nwell.7), and left of it the thick substrate nfets in one p+ ring, the short ones in
        a row next to the block (the gate's MNG nearest the h n-well), the tall cascodes (flipped,
        drains down) above them
    above those: the thin substrate nfets in a p+ ring and the thin n-wells (vdd_ctl)
    the MiM (CF) left of the block, below the drain's bar, next to the p-wells on bf and vrep
    pins en vdd_ctl vss vh vrep vin on the top outline (met3), a on the left, b on the right

Every transistor is Magic's generated nf = 1 device (gate contact below) with three met1 connectors
to via1 pads on the routing grid: drain (left strip) up and left, source (right strip) up and right,
gate down (a flipped device, mirrored about x: gate up, drain and source down). Bodies are the
rings, each tied by a via1 and a met2 stub to the grid. The nets are then routed by `Router`, a grid
router on met2 (vertical), met3 (horizontal) and met4 (vertical) at a 0.8 um pitch whose origin is
the switch's gate via: every wire and via pad is checked against every shape already drawn on its
metal (the kit's spacing, square measure; a net's own shapes may touch it, never come closer than
the spacing without touching), so signals cross rings on met2 and up and the routing keeps the
spacing rules by construction (the sign-off's DRC still judges it). Each internal net carries a met2
text label (not a pin), so the geometry rules and Magic's extraction name it.
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass

import klayout.db as db

from ...errors import NestedError
from ...kit.layers import CUT, DNWELL_TO_NWELL, LABEL_PURPOSE, LAYERS
from ..component import Cap, Component, Dev, Pin
from ..device import device_cell
from ..draw import Canvas, new_canvas, snap
from ..guard_ring import NWELL_ENCLOSURE_HV, RING_WIDTH, Ring, draw_ring
from .driver import driver_devices
from .layout import (N_WALL, P_WALL, PIN_LEN, SOURCE, Compartment, Faults, core_devices, draw_core,
                     finish_core, isolate_block)

PITCH = 0.8            # routing grid: 0.49 um met3/met4 via pads (m3.6/m4.4a 0.24 um2) 0.31 um apart
DEV_GAP = 0.8          # generated device cells apart (hvi.2a 0.7, nsdm/lvtn 0.38)
FOOT_GAP = 0.5         # device footprints (cell, connectors, pads) apart
GROUP_MARGIN = 0.6     # device cell to its group's ring
PAD_MARGIN = 0.35      # a connector or via pad to a ring's met1 strap (m1.2 0.14)
ROW_GAP = 0.8          # between the blocks of the floorplan
NWELL_HV_LV = 2.0      # nwell.8
MV_TO_LV_NWELL = 0.9   # thick diff / hvi to a thin n-well (0.825, 0.7)
PIN_BAND = 2.0         # free band along the top outline for the pins' met3 stubs
PIN_ORDER = ("en", "vdd_ctl", "vss", "vh", "vrep", "vin")
PORTS = ("a", "b") + PIN_ORDER

# devices a row in each group (the groups follow from the devices' bodies and models: `wells`)
PER_ROW = {"switch": 2, "pwell": 2, "vh": 2, "thick": 4, "thin": 3, "nwell": 2}
RAIL, SUB = "vh", "vss"     # the deep n-well's n-well, and the substrate
# the nets of the gate's turn-on/turn-off path (en -> x0/xb0 -> onb/offb -> g), routed first
CRITICAL = ("g", "onb", "offb", "x0", "xb0", "h")


# ---------------------------------------------------------------------------------------------
# the routing grid


@dataclass(frozen=True)
class Grid:
    x0: float
    y0: float
    p: float = PITCH

    def x(self, i: int) -> float:
        return snap(self.x0 + i * self.p)

    def y(self, j: int) -> float:
        return snap(self.y0 + j * self.p)

    def i_floor(self, x: float) -> int:
        return math.floor((x - self.x0) / self.p + 1e-9)

    def i_ceil(self, x: float) -> int:
        return math.ceil((x - self.x0) / self.p - 1e-9)

    def j_floor(self, y: float) -> int:
        return math.floor((y - self.y0) / self.p + 1e-9)

    def j_ceil(self, y: float) -> int:
        return math.ceil((y - self.y0) / self.p - 1e-9)


class _Index:
    """Boxes of one metal with their nets, bucketed for look-up."""
    B = 2.0

    def __init__(self):
        self.buckets: dict[tuple[int, int], list] = {}

    def _keys(self, b: db.DBox):
        for kx in range(math.floor(b.left / self.B), math.floor(b.right / self.B) + 1):
            for ky in range(math.floor(b.bottom / self.B), math.floor(b.top / self.B) + 1):
                yield kx, ky

    def add(self, entry):
        for k in self._keys(entry[0].enlarged(entry[2], entry[2])):
            self.buckets.setdefault(k, []).append(entry)

    def near(self, b: db.DBox):
        seen = set()
        for k in self._keys(b):
            for e in self.buckets.get(k, ()):
                if id(e) not in seen:
                    seen.add(id(e))
                    yield e


def _overlap(a: db.DBox, b: db.DBox) -> bool:
    """The two boxes share area."""
    e = 1e-6
    return a.left < b.right - e and b.left < a.right - e and a.bottom < b.top - e and b.bottom < a.top - e


def _touch(a: db.DBox, b: db.DBox) -> bool:
    """The two boxes share area, an edge or a corner."""
    e = 1e-6
    return a.left <= b.right + e and b.left <= a.right + e and a.bottom <= b.top + e and b.bottom <= a.top + e


class RoutingError(NestedError):
    """The router found no path, or no free place for a tie or a pin: the cell is not drawn."""


class Router:
    """A grid router over met2, met3 and met4 (see the module's docstring). Nodes are (k, i, j):
    metal LAYERS[k] at the grid point (i, j)."""
    LAYERS = ("met2", "met3", "met4")
    WIDTH = {"met2": 0.2, "met3": 0.3, "met4": 0.3}
    SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
    WIDE_SPACE = 0.4          # beside metal over 3 um wide (m2.3c, m3.3cd, m4.5ab)
    PAD = {"met2": 0.37, "met3": 0.49, "met4": 0.49}
    VIAS = ("via2", "via3")   # between LAYERS[k] and LAYERS[k + 1]
    HORIZONTAL = {"met2": False, "met3": True, "met4": False}

    def __init__(self, cv: Canvas, grid: Grid, area: db.DBox):
        self.cv, self.grid = cv, grid
        self.i_lo, self.i_hi = grid.i_ceil(area.left + 0.3), grid.i_floor(area.right - 0.3)
        self.j_lo, self.j_hi = grid.j_ceil(area.bottom + 0.3), grid.j_floor(area.top - 0.3)
        self.index = {l: _Index() for l in ("met1",) + self.LAYERS}
        self.drawn: dict[str, list] = {}
        self._memo: dict = {}

    # shapes

    def add(self, layer: str, box: db.DBox, net: str | None, space: float | None = None) -> None:
        if space is None:
            space = self.SPACE[layer]
            if min(box.width(), box.height()) > 3.0 - 1e-6:
                space = max(space, self.WIDE_SPACE)
        self.index[layer].add((box, net, space))
        self._memo.clear()

    def clash(self, layer: str, box: db.DBox, net: str | None) -> bool:
        """Would a shape of `net` at `box` come too close to another shape of `layer`?"""
        own = self.SPACE[layer] if min(box.width(), box.height()) <= 3.0 else self.WIDE_SPACE
        for b, n, s in self.index[layer].near(box.enlarged(own, own)):
            if n is not None and n == net and _touch(b, box):
                continue
            sp = max(s, own)
            if _overlap(b.enlarged(sp, sp), box):
                return True
        return False

    def draw(self, layer: str, box: db.DBox, net: str | None) -> db.DBox:
        b = self.cv.box(layer, box.left, box.bottom, box.right, box.top)
        if layer in self.index:
            self.add(layer, b, net)
        return b

    # geometry of a node

    def xy(self, n) -> tuple[float, float]:
        return self.grid.x(n[1]), self.grid.y(n[2])

    def _sq(self, x, y, size) -> db.DBox:
        h = size / 2
        return db.DBox(snap(x - h), snap(y - h), snap(x + h), snap(y + h))

    def _seg(self, k, a, b) -> db.DBox:
        x1, y1, x2, y2 = self.grid.x(a[0]), self.grid.y(a[1]), self.grid.x(b[0]), self.grid.y(b[1])
        h = self.WIDTH[self.LAYERS[k]] / 2
        return db.DBox(snap(min(x1, x2) - h), snap(min(y1, y2) - h), snap(max(x1, x2) + h), snap(max(y1, y2) + h))

    def _seg_ok(self, net, k, a, b) -> bool:
        key = ("s", k, min(a, b), max(a, b))
        if key not in self._memo:
            self._memo[key] = not self.clash(self.LAYERS[k], self._seg(k, a, b), net)
        return self._memo[key]

    def _via_ok(self, net, k, i, j) -> bool:
        key = ("v", k, i, j)
        if key not in self._memo:
            x, y = self.grid.x(i), self.grid.y(j)
            lo, hi = self.LAYERS[k], self.LAYERS[k + 1]
            self._memo[key] = not (self.clash(lo, self._sq(x, y, self.PAD[lo]), net)
                                   or self.clash(hi, self._sq(x, y, self.PAD[hi]), net))
        return self._memo[key]

    def inside(self, i, j) -> bool:
        return self.i_lo <= i <= self.i_hi and self.j_lo <= j <= self.j_hi

    # search

    def _moves(self, net, n):
        k, i, j = n
        horiz = self.HORIZONTAL[self.LAYERS[k]]
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            m = (k, i + di, j + dj)
            if self.inside(m[1], m[2]) and self._seg_ok(net, k, (i, j), (m[1], m[2])):
                yield m, (2 if (dj == 0) == horiz else 6)
        for kk in (k - 1, k + 1):
            if 0 <= kk < len(self.LAYERS) and self._via_ok(net, min(k, kk), i, j):
                yield (kk, i, j), 5

    def _search(self, net, sources: set, targets: set):
        self._memo.clear()
        tl = list(targets)

        def h(n):
            return min(2 * (abs(n[1] - t[1]) + abs(n[2] - t[2])) + 5 * abs(n[0] - t[0]) for t in tl)

        g = {s: 0 for s in sources}
        prev = {}
        heap = [(h(s), 0, s) for s in sources]
        heapq.heapify(heap)
        while heap:
            _, gc, n = heapq.heappop(heap)
            if gc > g.get(n, 1e18):
                continue
            if n in targets:
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for m, c in self._moves(net, n):
                nc = gc + c
                if nc < g.get(m, 1e18):
                    g[m] = nc
                    prev[m] = n
                    heapq.heappush(heap, (nc + h(m), nc, m))
        return None

    def route(self, net: str, terminals: list[list[tuple]]) -> None:
        """Join the terminals (each a list of nodes, any of which will do) into one tree."""
        terminals = [t for t in terminals if t]
        if len(terminals) < 2:
            return
        tree = set(terminals[0])
        pending = [set(t) for t in terminals[1:]]
        while pending:
            path = self._search(net, tree, set().union(*pending))
            if path is None:
                left = sorted({self.xy(n) for t in pending for n in t})[:3]
                raise RoutingError(f"switch cell: no route for net {net} to its terminal(s) at "
                                   + ", ".join(f"({x:.2f}, {y:.2f})" for x, y in left))
            self._commit(net, path)
            tree.update(path)
            pending = [t for t in pending if not (t & tree)]

    def _commit(self, net, path) -> None:
        shapes = self.drawn.setdefault(net, [])
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                shapes.append((self.LAYERS[a[0]], self.draw(self.LAYERS[a[0]], self._seg(a[0], a[1:], b[1:]), net)))
            else:
                k = min(a[0], b[0])
                x, y = self.xy(a)
                lo, hi = self.LAYERS[k], self.LAYERS[k + 1]
                c = CUT[self.VIAS[k]][0] / 2
                self.cv.box(self.VIAS[k], x - c, y - c, x + c, y + c)
                shapes.append((lo, self.draw(lo, self._sq(x, y, self.PAD[lo]), net)))
                shapes.append((hi, self.draw(hi, self._sq(x, y, self.PAD[hi]), net)))


# ---------------------------------------------------------------------------------------------
# devices with their connectors


@dataclass
class MosPlan:
    """A generated nf = 1 MOS and its connectors, relative to its origin (a grid node): drain on the
    left strip, source on the right, gate below; each terminal a via1 pad on a node (i, j) offset."""
    rec: Dev
    cell: db.Cell
    box: db.DBox
    left: db.DBox
    right: db.DBox
    gate: db.DBox
    nodes: dict            # "d"/"s"/"g" -> (di, dj)
    foot: db.DBox          # cell, connectors and pads
    flip: bool = False     # mirrored about x: gate above, drain and source connectors below


def _cell_boxes(ly, cell, layer):
    idx = ly.find_layer(*LAYERS[layer])
    return [] if idx is None else [s.dbbox() for s in cell.shapes(idx).each()]


def plan_mos(ly: db.Layout, wd, rec: Dev, p: float = PITCH, flip: bool = False) -> MosPlan:
    """`flip`: the device mirrored about x (gate connector up, drain and source down)."""
    params = {"w": rec.w, "l": rec.l, "nf": 1, "guard": 0, "topc": 0, "botc": 1}
    name = f"drv_{rec.model}_w{rec.w:g}_l{rec.l:g}".replace(".", "p")
    cell = device_cell(ly, wd, rec.model, params, name)
    m = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0)
    diff = _cell_boxes(ly, cell, "diff")[0].transformed(m)
    m1 = [b.transformed(m) for b in _cell_boxes(ly, cell, "met1")]
    strips = sorted([b for b in m1 if b.bottom >= diff.bottom - 1e-6 and b.top <= diff.top + 1e-6],
                    key=lambda b: b.left)
    gates = [b for b in m1 if (b.bottom >= diff.top - 1e-6 if flip else b.top <= diff.bottom + 1e-6)]
    if len(strips) != 2 or len(gates) != 1:
        raise NestedError(f"Magic's {rec.model} W={rec.w:g} L={rec.l:g}: {len(strips)} strips and "
                          f"{len(gates)} gate pads, 2 and 1 expected")
    left, right = strips
    gate = gates[0]
    if flip:
        jt = math.floor(min(left.bottom, right.bottom) / p + 1e-9)
        jb = math.ceil(max(gate.center().y, max(left.top, right.top) + 0.30) / p - 1e-9)
    else:
        jt = math.ceil(max(left.top, right.top) / p - 1e-9)
        jb = math.floor(min(gate.center().y, min(left.bottom, right.bottom) - 0.30) / p + 1e-9)
    il = math.floor(left.center().x / p + 1e-9)
    ir = math.ceil(right.center().x / p - 1e-9)
    nodes = {"d": (il, jt), "s": (ir, jt), "g": (0, jb)}
    box = db.DBox(cell.dbbox()).transformed(m)
    foot = db.DBox(box)
    for di, dj in nodes.values():
        foot += db.DBox(di * p - 0.16, dj * p - 0.16, di * p + 0.16, dj * p + 0.16)
    return MosPlan(rec, cell, box, left, right, gate, nodes, foot, flip)


@dataclass
class Site:
    plan: MosPlan
    i: int
    j: int

    def foot(self, g: Grid) -> db.DBox:
        return self.plan.foot.moved(g.x(self.i), g.y(self.j))

    def box(self, g: Grid) -> db.DBox:
        return self.plan.box.moved(g.x(self.i), g.y(self.j))


def row_sites(plans: list[MosPlan], g: Grid, i0: int, j0: int) -> list[Site]:
    """Devices side by side from column i0, their origins on row j0, cells DEV_GAP and footprints
    FOOT_GAP apart."""
    out = []
    for p in plans:
        i = i0
        if out:
            prev = out[-1]
            fx = prev.foot(g).right + FOOT_GAP - p.foot.left
            bx = prev.box(g).right + DEV_GAP - p.box.left
            i = g.i_ceil(max(fx, bx))
        out.append(Site(p, i, j0))
    return out


def grid_sites(rows: list[list[MosPlan]], g: Grid, i0: int, j0: int) -> list[Site]:
    """Rows of devices from (i0, j0) upward, each row's footprints FOOT_GAP above the last's."""
    out, j = [], j0
    for k, row in enumerate(rows):
        if k:
            top = max(max(s.foot(g).top for s in out), max(s.box(g).top for s in out) + DEV_GAP - FOOT_GAP)
            j = g.j_ceil(top + FOOT_GAP - min(min(p.foot.bottom for p in row), min(p.box.bottom for p in row)))
        out += row_sites(row, g, i0, j)
    return out


def _bbox(boxes) -> db.DBox:
    out = db.DBox()
    for b in boxes:
        out += b
    return out


def sites_extent(sites: list[Site], g: Grid) -> db.DBox:
    """The outline a ring must keep its margins to: cells GROUP_MARGIN, connectors PAD_MARGIN."""
    return _bbox([s.box(g).enlarged(GROUP_MARGIN, GROUP_MARGIN) for s in sites]
                 + [s.foot(g).enlarged(PAD_MARGIN, PAD_MARGIN) for s in sites])


def draw_site(cv: Canvas, reg: "Registry", g: Grid, s: Site) -> dict[str, tuple]:
    """Place the device and its connectors; returns its terminals net -> met2 node (0, i, j)."""
    p, ox, oy = s.plan, g.x(s.i), g.y(s.j)
    rot = db.DTrans.M0 if p.flip else db.DTrans.R0
    cv.cell.insert(db.DCellInstArray(p.cell.cell_index(), db.DTrans(rot, db.DVector(ox, oy))))
    rec = p.rec
    rec.center = (round(ox, 4), round(oy, 4))
    out = {}
    for term, strip in (("d", p.left), ("s", p.right)):
        di, dj = p.nodes[term]
        x, y = ox + di * g.p, oy + dj * g.p
        st = strip.moved(ox, oy)
        if p.flip:
            cv.box("met1", st.left, y - 0.16, st.right, st.top)                 # the strip down to the row
        else:
            cv.box("met1", st.left, st.bottom, st.right, y + 0.16)              # the strip up to the row
        cv.box("met1", min(x - 0.16, st.left), y - 0.16, max(x + 0.16, st.right), y + 0.16)
        reg.via1(cv, x, y, getattr(rec, term))
        out.setdefault(getattr(rec, term), []).append((0, s.i + di, s.j + dj))
    di, dj = p.nodes["g"]
    x, y = ox + di * g.p, oy + dj * g.p
    gt = p.gate.moved(ox, oy)
    if p.flip:
        cv.box("met1", x - 0.16, gt.center().y, x + 0.16, y + 0.16)
    else:
        cv.box("met1", x - 0.16, y - 0.16, x + 0.16, gt.center().y)      # as wide as the via's pad
    reg.via1(cv, x, y, rec.g)
    out.setdefault(rec.g, []).append((0, s.i + di, s.j + dj))
    return out


class Registry:
    """The shapes on met2-met4 whose nets are known when the router sweeps the cell, and the
    terminals of every net."""

    def __init__(self, dbu: float):
        self.dbu = dbu
        self.nets: dict[tuple, str] = {}
        self.terminals: dict[str, list[list[tuple]]] = {}

    def key(self, layer, box: db.DBox):
        return layer, db.Box(box.to_itype(self.dbu))

    def mark(self, layer, box, net):
        self.nets[self.key(layer, box)] = net

    def via1(self, cv: Canvas, x, y, net) -> None:
        c = CUT["via1"][0] / 2
        cv.box("via1", x - c, y - c, x + c, y + c)
        cv.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.mark("met2", cv.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16), net)

    def terminal(self, net, nodes):
        self.terminals.setdefault(net, []).append(list(nodes))


def sweep(router: Router, cell: db.Cell, reg: Registry) -> None:
    """Every shape already on met1-met4 into the router, with its net when the registry knows it;
    the MiM's bottom plate region keeps other met3 1.2 um away (capm.2b_a)."""
    ly = cell.layout()
    for layer in ("met1",) + Router.LAYERS:
        idx = ly.find_layer(*LAYERS[layer])
        if idx is None:
            continue
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            b = it.shape().dbbox().transformed(it.dtrans())
            router.index[layer].add((b, reg.nets.get(reg.key(layer, b)), Router.SPACE[layer]
                                     if min(b.width(), b.height()) < 3.0 else Router.WIDE_SPACE))
            it.next()
    idx = ly.find_layer(*LAYERS["capm"])
    if idx is not None:
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            b = it.shape().dbbox().transformed(it.dtrans())
            router.index["met3"].add((b.enlarged(0.14, 0.14), None, 1.2))
            it.next()


def ring_terminal(cv: Canvas, router: Router, reg: Registry, ring: Ring, net: str,
                  near: tuple[float, float], sides=("top", "bottom", "left", "right")) -> tuple:
    """A via1 on the ring's met1 strap and a met2 stub out to the nearest grid node beyond it, at the
    free place nearest `near`; returns the node."""
    g = router.grid
    best = []
    for side in sides:
        s = ring.sides[side]
        if side in ("top", "bottom"):
            yc = snap(s.center().y)
            j = g.j_ceil(yc) if side == "top" else g.j_floor(yc)
            for i in range(g.i_ceil(s.left + 0.8), g.i_floor(s.right - 0.8) + 1):
                x = g.x(i)
                best.append((abs(x - near[0]) + abs(g.y(j) - near[1]), side, x, yc, x, g.y(j), (0, i, j)))
        else:
            xc = snap(s.center().x)
            i = g.i_ceil(xc) if side == "right" else g.i_floor(xc)
            for j in range(g.j_ceil(s.bottom + 0.8), g.j_floor(s.top - 0.8) + 1):
                y = g.y(j)
                best.append((abs(g.x(i) - near[0]) + abs(y - near[1]), side, xc, y, g.x(i), y, (0, i, j)))
    for _, side, vx, vy, nx, ny, node in sorted(best):
        if not router.inside(node[1], node[2]):
            continue
        stub = db.DBox(snap(min(vx, nx) - 0.16), snap(min(vy, ny) - 0.16), snap(max(vx, nx) + 0.16),
                       snap(max(vy, ny) + 0.16))
        if router.clash("met2", stub, net):
            continue
        c = CUT["via1"][0] / 2
        cv.box("via1", vx - c, vy - c, vx + c, vy + c)
        router.draw("met2", stub, net)
        return node
    raise RoutingError(f"switch cell: no free place for a tie of net {net} on its ring")


# ---------------------------------------------------------------------------------------------
# the cell


def _group_ring(cv: Canvas, extent: db.DBox, kind: str, hv: bool) -> Ring:
    return draw_ring(cv, db.DBox(snap(extent.left), snap(extent.bottom), snap(extent.right), snap(extent.top)),
                     kind, hv=hv)


def _move_sites(sites: list[Site], di: int, dj: int) -> list[Site]:
    return [Site(s.plan, s.i + di, s.j + dj) for s in sites]


def _fit(sites: list[Site], g: Grid, inside: db.DBox) -> list[Site]:
    """The sites moved by whole grid steps so their extent starts at `inside`'s lower left corner."""
    ext = _bbox([s.box(g) for s in sites] + [s.foot(g) for s in sites])
    di = math.ceil((inside.left - ext.left) / g.p - 1e-9)
    dj = math.ceil((inside.bottom - ext.bottom) / g.p - 1e-9)
    moved = _move_sites(sites, di, dj)
    ext = _bbox([s.box(g) for s in moved] + [s.foot(g) for s in moved])
    if ext.right > inside.right + 1e-6 or ext.top > inside.top + 1e-6:
        raise NestedError(f"switch cell: devices {[s.plan.rec.name for s in sites]} do not fit their well")
    return moved


def _thick(d) -> bool:
    return "g5v0d10v5" in d.model


def _pmos(d) -> bool:
    return d.model.startswith("pfet")


def wells(devs: list, source: str) -> dict:
    """Where each driver device goes, from its body net and model: NMOS on the switch's source into
    the switch's p-well; other NMOS not on the substrate into an isolated p-well of their body net;
    PMOS on vh into the deep n-well's n-well; other PMOS into an n-well of their body net; NMOS on
    the substrate into the thick or the thin substrate group; MiM caps beside."""
    out = {"switch": [], "pwells": {}, "vh": [], "nwells": {}, "thick": [], "thin": [], "caps": []}
    for d in devs:
        if isinstance(d, Cap):
            out["caps"].append(d)
        elif _pmos(d):
            (out["vh"] if d.b == RAIL else out["nwells"].setdefault(d.b, [])).append(d)
        elif d.b == source:
            out["switch"].append(d)
        elif d.b == SUB:
            out["thick" if _thick(d) else "thin"].append(d)
        else:
            out["pwells"].setdefault(d.b, []).append(d)
    thin_vh = [d.name for d in out["vh"] if not _thick(d)]
    if thin_vh:
        raise NestedError(f"switch driver: {', '.join(thin_vh)} would sit in the deep n-well's n-well, a "
                          "thick-oxide n-well (vh), as thin-oxide pfets (diff/tap.21)")
    for net, ds in out["nwells"].items():
        if len({_thick(d) for d in ds}) > 1:
            raise NestedError(f"switch driver: the n-well on {net} would hold thin and thick pfets "
                              f"({', '.join(d.name for d in ds)}); a thick-oxide n-well holds thick devices only")
    return out


def _nodes_on(g: Grid, b: db.DBox) -> list[tuple]:
    """The met4 grid nodes whose wire (0.3 um) and pad (0.49 um) lie on the met4 box `b`."""
    return [(2, i, j) for i in range(g.i_ceil(b.left + 0.15), g.i_floor(b.right - 0.15) + 1)
            for j in range(g.j_ceil(b.bottom + 0.245), g.j_floor(b.top - 0.245) + 1)]


def _rows(items: list, n: int) -> list[list]:
    return [items[k:k + n] for k in range(0, len(items), n)]


def build_cell(name: str, dev: str, w: float, l: float, nf: int, topology: str, info: dict,
               faults: Faults, wd, drv: list | None = None) -> Component:
    """The whole cell (see the module's docstring). `drv`: the driver's devices (None: from
    driver.py for the switch's source)."""
    ly, top, cv = new_canvas(name)
    source = SOURCE[topology]
    reg = Registry(ly.dbu)

    # the switch device, its gate on top; the routing grid's origin is its gate via
    core = draw_core(cv, wd, dev, w, l, nf, topology, gate_up=True)
    g = Grid(*core.gate)
    gx, gy = core.gate
    reg.mark("met2", db.DBox(snap(gx - 0.16), snap(gy - 0.16), snap(gx + 0.16), snap(gy + 0.16)), "g")
    reg.terminal("g", [(0, 0, 0)])

    drv = driver_devices(source) if drv is None else drv
    where = wells(drv, source)
    # flipped (gate up, drain and source down): the reservoir MCH, whose gate h goes up to the driver,
    # and the level shifter's tall cascodes, whose drains go down to the short row
    def flip(d):
        return (d.b == source and "g" not in (d.d, d.s)) or (d.b == SUB and _thick(d) and d.w > 3.0)
    plans = {d.name: plan_mos(ly, wd, d, flip=flip(d)) for d in drv if isinstance(d, Dev)}

    def P(ds):
        return [plans[d.name] for d in ds]

    def ext_of(sites):
        return _bbox([s.box(g) for s in sites] + [s.foot(g) for s in sites])

    def shift_to(sites, x=None, y=None, right=None, top=None):
        """The sites moved by whole grid steps: their extent's left to >= x (or right to <= right),
        bottom to >= y (or top to <= top)."""
        e = ext_of(sites)
        di = dj = 0
        if x is not None:
            di = math.ceil((x - e.left) / g.p - 1e-9)
        if right is not None:
            di = math.floor((right - e.right) / g.p + 1e-9)
        if y is not None:
            dj = math.ceil((y - e.bottom) / g.p - 1e-9)
        if top is not None:
            dj = math.floor((top - e.top) / g.p + 1e-9)
        return _move_sites(sites, di, dj)

    # the switch's p-well: the driver nfets on the gate (MNOFF) beside the core at its top, the source's
    # other devices (MCH) below it
    near = [d for d in where["switch"] if "g" in (d.d, d.s)]
    rest = [d for d in where["switch"] if d not in near]
    sw_sites = []
    if near:
        s0 = row_sites(P(near), g, 0, 0)
        s0 = _move_sites(s0, 0, -max(p.nodes["d"][1] for p in P(near)))     # top connectors on the gate's row
        sw_sites += shift_to(s0, x=core.bbox.right + DEV_GAP)
    top_part = core.bbox + (ext_of(sw_sites) if sw_sites else core.bbox)
    if rest:
        s1 = grid_sites([P(r) for r in _rows(rest, PER_ROW["switch"])], g, 0, 0)
        sw_sites += shift_to(s1, x=top_part.left, top=top_part.bottom - DEV_GAP)
    sw_in = core.bbox + (ext_of(sw_sites) if sw_sites else core.bbox)
    sw_outer = sw_in.enlarged(P_WALL, P_WALL)

    # left of it, one column: the n-well's own compartment of vh pfets on top (next to the gate's
    # driver above the block), the isolated p-wells a body net (bf, vrep) side by side below it
    col = []
    if where["vh"]:
        sites = grid_sites([P(r) for r in _rows(where["vh"], PER_ROW["vh"])], g, 0, 0)
        e = ext_of(sites)
        col.append([(RAIL, "n", RAIL, sites, True, e.width() + 2 * N_WALL + g.p, e.height() + 2 * N_WALL + g.p)])
    prow = []
    for net in sorted(where["pwells"]):
        ds = where["pwells"][net]
        sites = grid_sites([P(r) for r in _rows(ds, PER_ROW["pwell"])], g, 0, 0)
        e = ext_of(sites)
        prow.append((net, "p", net, sites, all(_thick(d) for d in ds), e.width() + 2 * P_WALL + g.p,
                     e.height() + 2 * P_WALL + g.p))
    if prow:
        col.append(prow)
    comps = [Compartment("switch", "p", source, sw_outer, hv=False)]
    placed = {"switch": sw_sites}
    if col:
        wcol = snap(max(sum(r[5] for r in row) for row in col))
        need = snap(sum(max(r[6] for r in row) for row in col))
        if need > sw_outer.height():
            sw_outer = db.DBox(sw_outer.left, snap(sw_outer.top - need), sw_outer.right, sw_outer.top)
            comps[0].outer = sw_outer
        x_l = snap(sw_outer.left - wcol)
        y = sw_outer.top
        for k, row in enumerate(col):
            h = snap(max(r[6] for r in row)) if k < len(col) - 1 else snap(y - sw_outer.bottom)
            if k == 0 and len(col) > 1:
                h = snap(sw_outer.height() - max(r[6] for r in col[-1]))
            x = x_l
            for m, (cname, kind, net, sites, hv, wc, _) in enumerate(row):
                x2 = sw_outer.left if m == len(row) - 1 else snap(x + wc)
                c = Compartment(cname, kind, net, db.DBox(x, snap(y - h), x2, y), hv=hv)
                comps.append(c)
                ins = c.inside
                if kind == "n":        # the vh pfets to the compartment's top right, next to the driver
                    placed[cname] = shift_to(sites, right=ins.right, top=ins.top)
                else:
                    placed[cname] = _fit(sites, g, ins)
                x = x2
            y = snap(y - h)
    block = isolate_block(cv, comps, faults, core.diff)

    # above the block: the n-well on h (MPG, MPTH) right above the gate, >= 4.5 um from the deep
    # n-well (nwell.7); the thick substrate nfets left of it (the gate's MNG nearest), the tall ones
    # in a row above the short; then the thin substrate nfets and the thin n-wells
    groups = {}
    nw_hv = [n for n in where["nwells"] if _thick(where["nwells"][n][0])]
    nw_lv = [n for n in where["nwells"] if n not in nw_hv]
    y_nw = block.dnwell.top + DNWELL_TO_NWELL + NWELL_ENCLOSURE_HV + 0.05
    x_at = snap(gx - 1.2)
    hv_left = None
    for net in sorted(nw_hv):
        ds = sorted(where["nwells"][net], key=lambda d: "g" not in (d.d, d.s))
        sites = grid_sites([P(r) for r in _rows(ds, PER_ROW["nwell"])], g, 0, 0)
        sites = _fit(sites, g, db.DBox(x_at + RING_WIDTH, y_nw + RING_WIDTH, x_at + 1e4, y_nw + 1e4)
                     .enlarged(-GROUP_MARGIN, -GROUP_MARGIN))
        ring = _group_ring(cv, sites_extent(sites, g), "n", True)
        groups[f"nwell_{net}"] = (sites, ring, net)
        hv_left = ring.outer.left if hv_left is None else min(hv_left, ring.outer.left)
        x_at = ring.outer.right + 2 * NWELL_ENCLOSURE_HV + NWELL_HV_LV + 0.1
    y_sub = block.outer.outer.top + ROW_GAP
    if where["thick"]:
        crit = {"g": 0, "onb": 1, "offb": 2}

        def rank(d):
            return min([crit.get(n, 9) for n in (d.d, d.g, d.s)])
        short = sorted([d for d in where["thick"] if d.w <= 3.0], key=rank, reverse=True)
        tall = [d for d in where["thick"] if d.w > 3.0]
        rows = [P(r) for r in _rows(short, max(len(short), 1))] + ([P(tall)] if tall else [])
        sites = grid_sites(rows, g, 0, 0)
        wall = RING_WIDTH + NWELL_ENCLOSURE_HV + 0.2
        right = (hv_left if hv_left is not None else gx + 4.0) - 1.4 - wall - GROUP_MARGIN
        sites = shift_to(sites, right=right, y=y_sub + wall + GROUP_MARGIN)
        ring = _group_ring(cv, sites_extent(sites, g), "p", True)
        groups["thick"] = (sites, ring, SUB)
    sub_top = max([r.outer.top + NWELL_ENCLOSURE_HV for _, r, _ in groups.values()] + [y_sub])
    y_lv = sub_top + MV_TO_LV_NWELL + NWELL_ENCLOSURE_HV + 0.05
    x_at = min([r.outer.left for _, r, _ in groups.values()] + [block.outer.outer.left])
    if where["thin"]:
        sites = grid_sites([P(r) for r in _rows(where["thin"], PER_ROW["thin"])], g, 0, 0)
        wall = RING_WIDTH + 0.2
        sites = _fit(sites, g, db.DBox(x_at + wall, y_lv + wall, x_at + 1e4, y_lv + 1e4)
                     .enlarged(-GROUP_MARGIN, -GROUP_MARGIN))
        ring = _group_ring(cv, sites_extent(sites, g), "p", False)
        groups["thin"] = (sites, ring, SUB)
        x_at = ring.outer.right + ROW_GAP + 0.2
    for net in sorted(nw_lv):
        ds = where["nwells"][net]
        sites = grid_sites([P(r) for r in _rows(ds, PER_ROW["nwell"])], g, 0, 0)
        sites = _fit(sites, g, db.DBox(x_at + RING_WIDTH, y_lv + RING_WIDTH, x_at + 1e4, y_lv + 1e4)
                     .enlarged(-GROUP_MARGIN, -GROUP_MARGIN))
        ring = _group_ring(cv, sites_extent(sites, g), "n", False)
        groups[f"nwell_{net}"] = (sites, ring, net)
        x_at = ring.outer.right + 2 * NWELL_ENCLOSURE_HV + NWELL_HV_LV + 0.1

    # the MiM caps left of the block, below the drain's bar (capm.2b_a keeps met3 1.2 um off the
    # plate), next to the isolated p-wells on bf and vrep; one above the other downward
    caps = []
    a_lo = min(lo for lo, _ in core.band_y.values())
    y_cap_top = min(a_lo - 2.2, block.outer.outer.top - 0.5)
    for cap in where["caps"]:
        cname = f"drv_cap_mim_m3_1_w{cap.w:g}_l{cap.l:g}".replace(".", "p")
        ccell = device_cell(ly, wd, cap.model, {"w": cap.w, "l": cap.l}, cname)
        cb = ccell.dbbox()
        cx, cy = snap(block.outer.outer.left - 2.0 - cb.right), snap(y_cap_top - cb.top)
        top.insert(db.DCellInstArray(ccell.cell_index(), db.DTrans(db.DVector(cx, cy))))
        cap.center = (cx, cy)
        caps.append((cap, ccell, cx, cy))
        y_cap_top = cy + cb.bottom - 4.0

    # every device and its connectors
    for sites in list(placed.values()) + [v[0] for v in groups.values()]:
        for s in sites:
            for net, nodes in draw_site(cv, reg, g, s).items():
                for n in nodes:
                    reg.terminal(net, [n])

    # the caps' plates: the top plate (met4) and the bottom one (met3 and its met4 contact)
    cap_boxes = []
    for cap, ccell, cx, cy in caps:
        capm = [b.moved(cx, cy) for b in _cell_boxes(ly, ccell, "capm")][0]
        m4 = sorted([b.moved(cx, cy) for b in _cell_boxes(ly, ccell, "met4")], key=lambda b: b.area(), reverse=True)
        m3 = [b.moved(cx, cy) for b in _cell_boxes(ly, ccell, "met3")][0]
        reg.mark("met4", m4[0], cap.top)
        reg.mark("met4", m4[1], cap.bot)
        reg.mark("met3", m3, cap.bot)
        cap_boxes.append((cap, capm, m3, m4))

    # the cell's outline (a band on top for the pins' stubs), the switch's bars and pins a and b on it
    cell_box = top.dbbox()
    # room below each cap for its bottom plate's tie (beyond capm.2b_a)
    low = min([capm.bottom - 0.14 - 1.2 - 2.0 for _, capm, _, _ in cap_boxes] + [cell_box.bottom])
    cell_box = db.DBox(cell_box.left, snap(low), cell_box.right, snap(cell_box.top + PIN_BAND))
    pins = finish_core(cv, core, block.compartments["switch"].body, cell_box, topology)
    for net in pins:
        reg.mark("met3", pins[net].box, net)

    router = Router(cv, g, cell_box)
    sweep(router, top, reg)
    # each cap's plate ties: the bottom plate down on met3, the top plate up on met4, each to a node
    # beyond the bottom plate's 1.2 um (capm.2b_a)
    for cap, capm, m3, m4 in cap_boxes:
        ic = g.i_ceil(capm.center().x)
        jb = g.j_floor(capm.bottom - 0.14 - 1.2 - 0.25)
        xb, yb = g.x(ic), g.y(jb)
        router.draw("met3", db.DBox(xb - 0.245, yb - 0.245, xb + 0.245, m3.bottom + 0.3), cap.bot)
        # or on met4 anywhere along the bottom plate's met4 contact (a grid column inside it)
        reg.terminal(cap.bot, [(1, ic, jb)] + _nodes_on(g, m4[1]))
        jt = g.j_ceil(m3.top + 0.3 + 0.4 + 0.25)
        xt, yt = g.x(ic), g.y(jt)
        router.draw("met4", db.DBox(xt - 0.245, m4[0].top - 0.3, xt + 0.245, yt + 0.245), cap.top)
        # or on met4 anywhere over the top plate
        reg.terminal(cap.top, [(2, ic, jt)] + _nodes_on(g, m4[0]))

    # ties of the rings: each body and well ring to its net, the deep n-well's n-well to vh
    ties = [(c.body, c.net) for c in block.compartments.values() if c.kind == "p"] + [(block.outer, SUB)]
    if not faults.ring_untied:
        frame = block.compartments.get(RAIL) or block.compartments["switch"]
        ties.append((frame.tap, RAIL))
    ties += [(ring, net) for _, ring, net in groups.values()]
    for ring, net in ties:
        node = ring_terminal(cv, router, reg, ring, net, (ring.outer.center().x, ring.outer.top))
        reg.terminal(net, [node])

    # pins on the top outline, in PIN_ORDER, spread over its width
    n = len(PIN_ORDER)
    for k, net in enumerate(PIN_ORDER):
        i = g.i_floor(cell_box.left + (k + 0.5) * cell_box.width() / n)
        j = g.j_floor(cell_box.top - PIN_LEN)          # the stub holds the whole pin box
        x, y = g.x(i), g.y(j)
        stub = db.DBox(snap(x - 0.3), snap(y - 0.245), snap(x + 0.3), cell_box.top)
        while router.clash("met3", stub, net):
            i += 1
            if i > router.i_hi:
                raise RoutingError(f"switch cell: no free place for pin {net} on the top outline")
            x = g.x(i)
            stub = db.DBox(snap(x - 0.3), snap(y - 0.245), snap(x + 0.3), cell_box.top)
        router.draw("met3", stub, net)
        pins[net] = Pin(net, "met3", cv.pin("met3", net, x - 0.3, cell_box.top - PIN_LEN, x + 0.3, cell_box.top))
        reg.terminal(net, [(1, i, j)])

    # route: the nets of the smallest spread first
    def spread(net):
        pts = [router.xy(n) for t in reg.terminals[net] for n in t]
        return (max(p[0] for p in pts) - min(p[0] for p in pts)) + (max(p[1] for p in pts) - min(p[1] for p in pts))
    # the gate's turn-on/turn-off path first (the shortest ways are theirs), then the rest
    first = {n: k for k, n in enumerate(CRITICAL)}
    for net in sorted(reg.terminals, key=lambda n: (first.get(n, len(first)), spread(n), n)):
        router.route(net, reg.terminals[net])
    # internal nets named by a met2 text label on their first device terminal (not a pin)
    lab = ly.layer(*LABEL_PURPOSE["met2"])
    for net, terms in reg.terminals.items():
        if net in PORTS:
            continue
        k, i, j = next(n for t in terms for n in t if n[0] == 0)
        top.shapes(lab).insert(db.DText(net, db.DTrans(db.DVector(g.x(i), g.y(j)))))

    comp = Component(name, ly, top, ports=list(PORTS), info=dict(info))
    comp.pins = {p: pins[p] for p in PORTS}
    comp.devices = core_devices(dev, w, l, nf, topology, core) + list(drv)
    bb = top.dbbox()

    def rnd(b):
        return [round(v, 3) for v in (b.left, b.bottom, b.right, b.top)]
    comp.info.update({
        "body_net": source, "ring_net": RAIL, "sub_net": SUB,
        "fingers": core.n_fing, "finger_w_um": round(core.finger_w, 6), "finger_w_drawn_um": core.finger_w_drawn,
        "dnwell_um": rnd(block.dnwell),
        "pwell_um": {c.name: rnd(c.hole) for c in block.compartments.values() if c.hole is not None},
        "floorplan": {
            "cell_um": [round(bb.width(), 3), round(bb.height(), 3)],
            "nwell_vh_um": rnd(block.nwell),
            "wells": {**{c.name: rnd(c.outer) for c in block.compartments.values()},
                      **{k: rnd(v[1].outer) for k, v in groups.items()}},
            "caps_um": {cap.name: rnd(capm) for cap, capm, _, _ in cap_boxes},
        },
        "faults": faults.label(),
    })
    return comp
