"""The shielded clock line's layout: a clock wire along a Manhattan path, a grounded shield line on
each side on the same metal, a grounded strip on the metal below under all three, shields tied to
the strip by vias every `tie_pitch`.

Every coordinate is an integer in nm (the layout's database unit). The path is a centreline; each
part of the line is a *band* between two offsets from it (left of the direction of travel is
positive):

    strip (metal below)   [-h, h]        h = w/2 + space + shield
    right shield          [-h, -a]       a = w/2 + space
    clock                 [-w/2, w/2]
    left shield           [a, h]

A band is drawn one rectangle a segment. At a bend each rectangle runs on to meet the next
segment's: at a left turn the band's rectangles stop at offset `lo` from the corner (the inner side
is shortened), at a right turn they run on by `hi` (the outer side is lengthened), so every band turns
its corner with a square corner and no notch (see `_turn_ext`).

Where the route ends, the clock runs on beyond the shields and the strip in a short stub that drops
through a via to a pad on the metal below, clear of the strip: every metal shape then touches a via
(the deck's floating-metal rules m2.x/m3.x/m4.x) and the stub is the clock's pin, the place where it
leaves the shielded route. The ground pin is on the shield outside the first bend, at the start.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from ...errors import NestedError
from ...kit.layers import CUT, CUT_SPACE, LABEL_PURPOSE, LAYERS, PIN_PURPOSE

NM = 1000          # nm a um
GRID_NM = 5        # the manufacturing grid (kit.layers.GRID)


@dataclass(frozen=True)
class MetalRule:
    """The kit deck's rules (sky130A_mr.drc) a metal is drawn to here, in nm / nm^2."""
    width: int       # m1.1 m2.1 m3.1 m4.1
    space: int       # m1.2 m2.2 m3.2 m4.2
    wide_space: int  # m1.3ab m2.3ab m3.3cd m4.5ab: next to metal wider than 3 um
    area: int        # m1.6 m2.6 m3.6 m4.4a, nm^2


METAL_RULES = {
    "met1": MetalRule(140, 140, 280, 83_000),
    "met2": MetalRule(140, 140, 280, 67_600),
    "met3": MetalRule(300, 300, 400, 240_000),
    "met4": MetalRule(300, 300, 400, 240_000),
}
# the clock's metal -> the strip's metal below and the cut between them
BELOW = {"met2": "met1", "met3": "met2", "met4": "met3"}
TIE_CUT = {"met2": "via1", "met3": "via2", "met4": "via3"}
# a tie's cut sits across a shield line: the smaller enclosure, on the two long sides, of either metal
# (via.4a / m2.4 0.055; via2.4 0.04 / m3.4 0.065; via3.4 0.06 / m4.3 0.065). Along the line the
# enclosure is the one-direction rule's (kit.layers.CUT), which the line's length gives.
TIE_ENC_ACROSS = {"via1": 55, "via2": 65, "via3": 65}


def nm(x: float) -> int:
    return int(round(float(x) * NM))


@dataclass
class Faults:
    """Layout faults the tests plant through the real generator (the netlist stays the intended one).

    gap:      (part, start, length): part "left" | "right" (a shield, seen along the direction of
              travel) or "strip" (the strip below) deleted from `start` um along the route for
              `length` um, with the ties in that stretch; it must lie on one segment.
    space:    the shields drawn this far (um) from the clock, past what the shield rule's reach allows
              (the generator refuses that as a request).
    intruder: (start, length): a floating wire of another net, of the metal's minimum width, run
              between the clock and its left shield (the request's space must hold it).
    short:    a bridge of the clock's metal from the clock to its left shield, mid route (1 um long).
    open:     the clock wire cut, mid route, for 1 um (both pieces keep a clock pin).
    """
    gap: tuple[str, float, float] | None = None
    space: float | None = None
    intruder: tuple[float, float] | None = None
    short: bool = False
    open: bool = False

    def label(self) -> str:
        on = {k: v for k, v in self.__dict__.items() if v not in (None, False)}
        return ",".join(f"{k}={v}" for k, v in on.items()) or "none"


@dataclass
class Drawn:
    """What `draw` made: the layout, its pins (metal, box in um) and the route's own figures."""
    layout: db.Layout
    cell: db.Cell
    pins: dict             # name -> list of (metal, DBox)
    ties: int              # tie vias, both shields
    route_nm: int          # centreline length of the route
    points_nm: list        # the path, after collinear points are merged


def parse_path(path) -> list[tuple[int, int]]:
    """The path's points in nm: at least two, on the 5 nm grid, every segment horizontal or vertical
    and not of zero length, no segment reversing the one before; collinear points are merged."""
    try:
        pts_um = [(float(p[0]), float(p[1])) for p in path]
        if any(len(p) != 2 for p in path):
            raise ValueError
    except (TypeError, ValueError, IndexError):
        raise NestedError(f"clockline path must be a list of (x, y) points in um, got {path!r}") from None
    if len(pts_um) < 2:
        raise NestedError(f"clockline path needs at least 2 points, got {len(pts_um)}")
    pts = []
    for x, y in pts_um:
        for v in (x, y):
            if abs(v * NM - round(v * NM)) > 1e-6 or round(v * NM) % GRID_NM:
                raise NestedError(f"clockline path point ({x:g}, {y:g}) is off the 5 nm grid")
        pts.append((nm(x), nm(y)))
    out = [pts[0]]
    prev_dir = None
    for k, (p, q) in enumerate(zip(pts, pts[1:])):
        dx, dy = q[0] - p[0], q[1] - p[1]
        if dx == 0 and dy == 0:
            raise NestedError(f"clockline path segment {k} ({p[0] / NM:g}, {p[1] / NM:g}) -> "
                              f"({q[0] / NM:g}, {q[1] / NM:g}) has zero length")
        if dx != 0 and dy != 0:
            raise NestedError(f"clockline path segment {k} ({p[0] / NM:g}, {p[1] / NM:g}) -> "
                              f"({q[0] / NM:g}, {q[1] / NM:g}) is not Manhattan (horizontal or vertical)")
        d = (int(math.copysign(1, dx)) if dx else 0, int(math.copysign(1, dy)) if dy else 0)
        if prev_dir is not None and d == (-prev_dir[0], -prev_dir[1]):
            raise NestedError(f"clockline path segment {k} reverses the segment before it (at "
                              f"({p[0] / NM:g}, {p[1] / NM:g})): a line cannot turn back on itself")
        if prev_dir == d:
            out[-1] = q          # collinear: the same segment, longer
        else:
            out.append(q)
        prev_dir = d
    return out


def _dir(p, q) -> tuple[int, int]:
    dx, dy = q[0] - p[0], q[1] - p[1]
    return (int(math.copysign(1, dx)) if dx else 0, int(math.copysign(1, dy)) if dy else 0)


def _turn_ext(u1, u2, lo: int, hi: int) -> int:
    """How far a band [lo, hi] runs on past a bend from direction u1 to u2 (negative: stops short)."""
    cross = u1[0] * u2[1] - u1[1] * u2[0]
    return -lo if cross > 0 else hi


@dataclass(frozen=True)
class Piece:
    seg: int
    box: db.Box
    t0: int            # along the segment, from its start point (nm), where the piece starts and ends
    t1: int
    start_joined: bool  # the piece continues into the previous / next segment's piece (a bend)
    end_joined: bool


def band(pts, lo: int, hi: int, end_ext=(0, 0)) -> list[Piece]:
    """The band between offsets lo..hi of the centreline `pts`, a rectangle a segment."""
    out = []
    n = len(pts) - 1
    dirs = [_dir(pts[i], pts[i + 1]) for i in range(n)]
    for i in range(n):
        p, q = pts[i], pts[i + 1]
        u = dirs[i]
        nrm = (-u[1], u[0])
        length = abs(q[0] - p[0]) + abs(q[1] - p[1])
        es = end_ext[0] if i == 0 else _turn_ext(dirs[i - 1], u, lo, hi)
        ee = end_ext[1] if i == n - 1 else _turn_ext(u, dirs[i + 1], lo, hi)
        t0, t1 = -es, length + ee
        if t1 <= t0:
            raise NestedError(f"clockline segment {i} is too short for the band [{lo}, {hi}] nm at its bends")
        corners = [(p[0] + t * u[0] + o * nrm[0], p[1] + t * u[1] + o * nrm[1]) for t in (t0, t1) for o in (lo, hi)]
        xs, ys = [c[0] for c in corners], [c[1] for c in corners]
        out.append(Piece(i, db.Box(min(xs), min(ys), max(xs), max(ys)), t0, t1, i > 0, i < n - 1))
    return out


def frame_box(pts, seg: int, t0: int, t1: int, lo: int, hi: int) -> db.Box:
    """The box along segment `seg` from t0 to t1 (nm from its start) between offsets lo..hi."""
    p, q = pts[seg], pts[seg + 1]
    u = _dir(p, q)
    nrm = (-u[1], u[0])
    corners = [(p[0] + t * u[0] + o * nrm[0], p[1] + t * u[1] + o * nrm[1]) for t in (t0, t1) for o in (lo, hi)]
    xs, ys = [c[0] for c in corners], [c[1] for c in corners]
    return db.Box(min(xs), min(ys), max(xs), max(ys))


def locate(pts, start: int, length: int, what: str) -> tuple[int, int]:
    """Segment and offset of the stretch [start, start + length] (nm along the route); it must lie
    on one segment."""
    s = 0
    for i, (p, q) in enumerate(zip(pts, pts[1:])):
        seg_len = abs(q[0] - p[0]) + abs(q[1] - p[1])
        if s <= start and start + length <= s + seg_len:
            return i, start - s
        s += seg_len
    raise NestedError(f"{what}: the stretch from {start / NM:g} um for {length / NM:g} um does not lie on one "
                      f"segment of the route (length {s / NM:g} um)")


def _pad_size(metal_lo: str, metal_hi: str, cut: str) -> int:
    """A square via pad both metals take: the cut with its one-direction enclosure all round, and at
    least the minimum area of either metal (rounded up to 10 nm so it centres on the grid)."""
    size, _, lo1, _, hi1 = CUT[cut]
    side = nm(size) + 2 * max(nm(lo1), nm(hi1))
    for m in (metal_lo, metal_hi):
        side = max(side, math.isqrt(METAL_RULES[m].area - 1) + 1)
    return -(-side // 10) * 10


def draw(name: str, pts: list, metal: str, w: int, space: int, sw: int, pitch: int, clock: str, ground: str,
         f: Faults) -> Drawn:
    """Draw the line (sizes checked by the caller, in nm)."""
    below = BELOW[metal]
    cut = TIE_CUT[metal]
    cut_size, cut_space = nm(CUT[cut][0]), nm(CUT_SPACE[cut])
    along_enc = max(nm(CUT[cut][2]), nm(CUT[cut][4]))
    if f.space is not None:
        space = nm(f.space)
    a = w // 2 + space
    h = a + sw
    route = sum(abs(q[0] - p[0]) + abs(q[1] - p[1]) for p, q in zip(pts, pts[1:]))

    # the pin stubs: strip end -> (wide spacing of the metal below) -> a via pad; the clock runs on to it
    pad = _pad_size(below, metal, cut)
    gap = max(METAL_RULES[below].wide_space, METAL_RULES[metal].space)
    stub = gap + pad

    clock_band = db.Region([pc.box for pc in band(pts, -(w // 2), w // 2)])
    clock_r = db.Region([pc.box for pc in band(pts, -(w // 2), w // 2, (stub, stub))])
    left = band(pts, a, h)
    right = band(pts, -h, -a)
    shield_r = db.Region([pc.box for pc in left + right])
    strip_r = db.Region([pc.box for pc in band(pts, -h, h)])

    # the stubs' pads (both metals) at each end, centred on the stub's far end
    first_u, last_u = _dir(pts[0], pts[1]), _dir(pts[-2], pts[-1])
    pin_boxes = []
    pads = []
    for end, u in ((pts[0], (-first_u[0], -first_u[1])), (pts[-1], last_u)):
        c = (end[0] + u[0] * (gap + pad // 2), end[1] + u[1] * (gap + pad // 2))
        pads.append(db.Box(c[0] - pad // 2, c[1] - pad // 2, c[0] + pad // 2, c[1] + pad // 2))
        # the pin: the stub from the route's end on (Magic reads a pin box as metal, so it covers
        # only metal: the stub, and the pad where that is wider than the wire)
        far = (end[0] + u[0] * stub, end[1] + u[1] * stub)
        nrm = (-u[1], u[0])
        half = w // 2
        xs = [end[0] + nrm[0] * half, end[0] - nrm[0] * half, far[0] + nrm[0] * half, far[0] - nrm[0] * half]
        ys = [end[1] + nrm[1] * half, end[1] - nrm[1] * half, far[1] + nrm[1] * half, far[1] - nrm[1] * half]
        pin_boxes.append([db.Box(min(xs), min(ys), max(xs), max(ys))] + ([pads[-1]] if pad > w else []))
    clock_r += db.Region(pads)
    pad_lo = db.Region(pads)
    cuts = []
    for p in pads:
        cc = p.center()
        cuts.append(db.Box(cc.x - cut_size // 2, cc.y - cut_size // 2, cc.x + cut_size // 2, cc.y + cut_size // 2))

    # ties: a row of single cuts along each shield piece, clear of its corner squares (so cuts on the
    # two legs of a bend keep the cut spacing) and, at the route's ends, with the along enclosure
    ties = []
    across = (sw - cut_size) // 2 // GRID_NM * GRID_NM
    for side, pieces in (("left", left), ("right", right)):
        lo_off = a if side == "left" else -h
        n_side = 0
        for pc in pieces:
            m0 = sw + cut_space + cut_size // 2 if pc.start_joined else along_enc + cut_size // 2
            m1 = sw + cut_space + cut_size // 2 if pc.end_joined else along_enc + cut_size // 2
            lo_t, hi_t = pc.t0 + m0, pc.t1 - m1
            if hi_t < lo_t:
                continue
            n = (hi_t - lo_t) // pitch + 1
            first = lo_t + ((hi_t - lo_t) - (n - 1) * pitch) // 2 // GRID_NM * GRID_NM
            for k in range(n):
                t = first + k * pitch
                o0 = lo_off + across
                ties.append((side, pc.seg, t,
                             frame_box(pts, pc.seg, t - cut_size // 2, t + cut_size // 2, o0, o0 + cut_size)))
                n_side += 1
        if n_side == 0:
            raise NestedError(f"clockline: no room for a tie via on the {side} shield (its pieces are too short "
                              f"for a {cut} with its enclosure and spacing)")

    # the path must not come back near itself: the clock keeps its spacing to every shield, and the
    # shields and the strip keep their metal's spacing (a bend's notches are held by the caller)
    if not (clock_band & shield_r).is_empty() or not clock_band.separation_check(shield_r, space).is_empty():
        raise NestedError("clockline path comes back within the shield spacing of itself")
    if not shield_r.space_check(METAL_RULES[metal].space).is_empty() or \
            not strip_r.space_check(METAL_RULES[below].wide_space).is_empty():
        raise NestedError(f"clockline path comes back too close to itself: its shields or its strip would be "
                          f"closer than {metal}'s / {below}'s spacing")

    # --- planted faults
    if f.gap is not None:
        part, start, length = f.gap
        offs = {"left": (a, h), "right": (-h, -a), "strip": (-h, h)}
        if part not in offs:
            raise NestedError(f"fault gap part must be left, right or strip, got {part!r}")
        seg, t = locate(pts, nm(start), nm(length), "fault gap")
        hole = frame_box(pts, seg, t, t + nm(length), *offs[part])
        hole_r = db.Region(hole)
        if part == "strip":
            strip_r -= hole_r
        else:
            shield_r -= hole_r
        ties = [tie for tie in ties if not db.Region(tie[3]).overlapping(hole_r)]
    intruder_r = db.Region()
    if f.intruder is not None:
        start, length = f.intruder
        seg, t = locate(pts, nm(start), nm(length), "fault intruder")
        iw = METAL_RULES[metal].width
        mid = w // 2 + space // 2
        if space < iw + 2 * METAL_RULES[metal].space:
            raise NestedError(f"fault intruder: space {space / NM:g} um cannot hold a {iw / NM:g} um wire at the "
                              f"metal's spacing on both sides")
        lo_o = (mid - iw // 2) // GRID_NM * GRID_NM
        intruder_r = db.Region(frame_box(pts, seg, t, t + nm(length), lo_o, lo_o + iw))
    if f.short:
        seg, t = locate(pts, route // 2 - 500, 1000, "fault short")
        clock_r += db.Region(frame_box(pts, seg, t, t + 1000, 0, h))
    if f.open:
        seg, t = locate(pts, route // 2 - 500, 1000, "fault open")
        clock_r -= db.Region(frame_box(pts, seg, t, t + 1000, -(w // 2), w // 2))

    ly = db.Layout()
    ly.dbu = 1.0 / NM
    top = ly.create_cell(name)

    def put(layer: str, r: db.Region):
        top.shapes(ly.layer(*LAYERS[layer])).insert(r.merged())

    put(metal, clock_r + shield_r + intruder_r)
    put(below, strip_r + pad_lo)
    put(cut, db.Region(cuts + [tie[3] for tie in ties]))

    pins = {clock: [], ground: []}

    def pin(metal_: str, net: str, box: db.Box):
        top.shapes(ly.layer(*PIN_PURPOSE[metal_])).insert(box)
        c = box.center()
        for purpose in (PIN_PURPOSE[metal_], LABEL_PURPOSE[metal_]):
            top.shapes(ly.layer(*purpose)).insert(db.Text(net, db.Trans(c.x, c.y)))
        pins[net].append((metal_, db.DBox(box.left / NM, box.bottom / NM, box.right / NM, box.top / NM)))

    for boxes in pin_boxes:
        for b in boxes:
            pin(metal, clock, b)
    # ground pin: on the shield that is outside the first bend (the longer first piece), at the start
    pick = left if len(pts) == 2 or left[0].t1 >= right[0].t1 else right
    pc = pick[0]
    lo_off = a if pick is left else -h
    glen = min(1000, pc.t1 - pc.t0)
    pin(metal, ground, frame_box(pts, 0, 0, glen, lo_off, lo_off + sw))
    return Drawn(ly, top, pins, len(ties), route, pts)
