"""Rows of single kit devices for the window comparators: placed side by side, tracked, ringed.

A row is its own klayout cell, drawn with every device's diff bottom at y = 0: above the devices a
channel of met2 tracks for the source/drain nets, below them a channel of met2 tracks for the gates,
the whole inside one guard ring (`draw_ring`). Each source/drain strip rises on met1 to its net's
track and lands with a via1; a strip on the row's supply rises through the channel onto the ring's
top strap instead. Each gate falls on met1 to its net's track. Nets that share a channel line have
disjoint spans (interval colouring). A net that leaves the row (another row, a primitive, a pin) has
a met3 vertical at an x given by the caller; its tracks run to that x and take a via2 there, and
`route` reports the y of each such via2 so the caller can draw the vertical. For mirror-symmetric
groups the caller can give a net's track in one channel its own vertical(s), a fixed channel line,
extra x it must reach (a span symmetric about an axis) and line intervals other nets keep off.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ...kit.layers import LAYERS
from ...prims.device import device_cell, unit_cell_name
from ...prims.draw import Canvas, snap
from ...prims.guard_ring import Ring, draw_ring

LVTN = (125, 44)       # the lvt devices' implant (not in kit.layers: only these rows draw it)
TRACK_W = 0.40
PITCH = 0.80
CLEAR = 0.60           # device metal to the nearest track centre
TRACK_END = 0.25       # a track past its outermost via centre
SPAN_GAP = 0.60        # end to end of two nets on one channel line
GATE_STUB = 0.30       # met1 from a gate pad down to its track
RING_CLEAR = 0.45      # outermost track centre to the ring's inner edge
GAP = 0.45             # device outline to device outline in a row
LVT_GAP = 0.90         # around a group of lvt devices (lvtn spacing to the others' diff)


@dataclass
class RowDev:
    name: str
    dev: str
    w: float
    l: float
    left: str      # net of the left source/drain strip as placed
    gate: str
    right: str
    mirror: bool = False
    topc: bool = False


@dataclass
class Term:
    net: str
    x: float
    box: db.DBox


@dataclass
class DevPlaced:
    spec: RowDev
    bbox: db.DBox
    diff: db.DBox
    strips: list
    gate: db.DBox
    layers: dict = field(default_factory=dict)    # implant name -> DBox (placed)


def dev_cell(ly: db.Layout, wd: Path, dev: str, w: float, l: float, topc: bool = False) -> db.Cell:
    params = {"w": w, "l": l, "nf": 1, "guard": 0, "topc": 1 if topc else 0, "botc": 0 if topc else 1}
    name = unit_cell_name(dev, w, l) + ("_tc" if topc else "")
    return device_cell(ly, wd, dev, params, name)


def _shapes(ly: db.Layout, cell: db.Cell, layer) -> list[db.DBox]:
    idx = ly.find_layer(*(LAYERS[layer] if isinstance(layer, str) else layer))
    if idx is None:
        return []
    return [s.dbbox() for s in cell.shapes(idx).each()]


def place_dev(parent: db.Cell, dcell: db.Cell, spec: RowDev, x: float, y: float) -> DevPlaced:
    """Instantiate a device (mirrored about its own vertical axis when spec.mirror) and find its
    diff, its two source/drain strips (left, right as placed) and its gate pad."""
    ly = parent.layout()
    t = db.DCplxTrans(1.0, 180.0, True, x, y) if spec.mirror else db.DCplxTrans(x, y)
    parent.insert(db.DCellInstArray(dcell.cell_index(), t))
    diff = _shapes(ly, dcell, "diff")[0].transformed(t)
    m1 = [b.transformed(t) for b in _shapes(ly, dcell, "met1")]
    strips = sorted([b for b in m1 if b.top > diff.bottom + 1e-6 and b.bottom < diff.top - 1e-6], key=lambda b: b.left)
    gates = [b for b in m1 if not (b.top > diff.bottom + 1e-6 and b.bottom < diff.top - 1e-6)]
    if len(strips) != 2 or len(gates) != 1:
        raise RuntimeError(f"{spec.name}: expected 2 strips and 1 gate pad, got {len(strips)} and {len(gates)}")
    p = DevPlaced(spec, dcell.dbbox().transformed(t), diff, strips, gates[0])
    for lname in ("nsdm", "psdm", "nwell"):
        bs = _shapes(ly, dcell, lname)
        if bs:
            bb = db.DBox()
            for b in bs:
                bb += b.transformed(t)
            p.layers[lname] = bb
    bs = _shapes(ly, dcell, LVTN)
    if bs:
        bb = db.DBox()
        for b in bs:
            bb += b.transformed(t)
        p.layers["lvtn"] = bb
    return p


def colour(spans: list[tuple[float, float, str]], gap: float = SPAN_GAP,
           fixed: dict[str, int] | None = None, reserve: list[tuple[int, float, float]] | None = None
           ) -> dict[str, int]:
    """Channel line of each net: the nets of `fixed` on their given line, the others first fit by
    left end (interval colouring) on lines where they clear every span already there and every
    reserved interval (line, lo, hi) by `gap`."""
    fixed = fixed or {}
    lines: dict[int, list[tuple[float, float]]] = {}
    out = {}
    for lo, hi, net in sorted(spans):
        if net in fixed:
            k = fixed[net]
            if any(lo < e + gap - 1e-6 and s < hi + gap - 1e-6 for s, e in lines.get(k, [])):
                raise RuntimeError(f"fixed channel line {k} of {net} overlaps another fixed net")
            lines.setdefault(k, []).append((lo, hi))
            out[net] = k
    busy = {k: list(v) for k, v in lines.items()}
    for k, lo, hi in reserve or []:
        busy.setdefault(k, []).append((lo, hi))
    for lo, hi, net in sorted(spans):
        if net in fixed:
            continue
        k = 0
        while any(lo < e + gap - 1e-6 and s < hi + gap - 1e-6 for s, e in busy.get(k, [])):
            k += 1
        busy.setdefault(k, []).append((lo, hi))
        out[net] = k
    return out


class Row:
    """Devices of one kind in a row (diff bottoms at y = 0), routed and ringed in its own cell."""

    def __init__(self, ly: db.Layout, wd: Path, name: str, kind: str, supply: str):
        self.ly = ly
        self.wd = wd
        self.cell = ly.create_cell(name)
        self.cv = Canvas(ly, self.cell)
        self.kind = kind            # ring kind: p (NMOS) or n (PMOS)
        self.supply = supply
        self.devs: list[DevPlaced] = []
        self.ring: Ring | None = None

    def width_of(self, spec: RowDev) -> float:
        return dev_cell(self.ly, self.wd, spec.dev, spec.w, spec.l, spec.topc).dbbox().width()

    def pack(self, specs: list[RowDev], x0: float, dry: bool = False) -> float:
        """Place `specs` left to right from x0 (outline edges); returns the right outline edge
        (`dry`: place nothing, only measure)."""
        x = x0
        prev_lvt = None
        for s in specs:
            lvt = s.dev.endswith("_lvt")
            if prev_lvt is not None:
                x += LVT_GAP if (lvt or prev_lvt) and lvt != prev_lvt else GAP
            c = dev_cell(self.ly, self.wd, s.dev, s.w, s.l, s.topc)
            bb = c.dbbox()
            diff = _shapes(self.ly, c, "diff")[0]
            cx = snap(x + bb.width() / 2)
            if not dry:
                self.devs.append(place_dev(self.cell, c, s, cx, snap(-diff.bottom)))
            x = cx + bb.width() / 2
            prev_lvt = lvt
        return x

    def width(self, specs: list[RowDev]) -> float:
        """Outline width of `specs` packed (as `pack` would place them)."""
        return self.pack(specs, 0.0, dry=True)

    def terms(self) -> tuple[list[Term], list[Term]]:
        """(source/drain strips, gate pads) with their nets."""
        sd, g = [], []
        for p in self.devs:
            for strip, net in zip(p.strips, (p.spec.left, p.spec.right)):
                sd.append(Term(net, snap(strip.center().x), strip))
            g.append(Term(p.spec.gate, snap(p.gate.center().x), p.gate))
        return sd, g

    def bridge(self) -> None:
        """One box of each implant over the row (the units' own leave gaps below spacing); lvtn over
        each run of neighbouring lvt devices only."""
        for lname in ("nsdm", "psdm"):
            bb = db.DBox()
            for p in self.devs:
                if lname in p.layers:
                    bb += p.layers[lname]
            if not bb.empty():
                self.cv.box(lname, bb.left, bb.bottom, bb.right, bb.top)
        run = db.DBox()
        for p in self.devs + [None]:
            if p is not None and "lvtn" in p.layers:
                run += p.layers["lvtn"]
                continue
            if not run.empty():
                self.cv.box(LVTN, run.left, run.bottom, run.right, run.top)
                run = db.DBox()

    def route(self, vx: dict[str, float], x_lo: float, x_hi: float, keys: dict | None = None,
              fixed: dict | None = None, extend: dict | None = None, reserve: dict | None = None
              ) -> dict[str, list[float]]:
        """Tracks, risers, gate stubs and the ring (inner edges x_lo .. x_hi). `vx`: the x of each
        met3 vertical, by key; a net's track in a channel ("sd" above the devices, "g" below) joins
        the vertical(s) `keys[(net, channel)]` (a key or a tuple of keys), else the one keyed by the
        net's name, if any. `fixed`:
        (net, channel) -> channel line, for tracks drawn mirror-symmetric by the caller's choice;
        `extend`: (net, channel) -> extra x the track reaches (a symmetric span); `reserve`:
        channel -> [(line, lo, hi)] kept free of every other net. Returns vertical key -> y of
        each via2 drawn (row coordinates)."""
        cv = self.cv
        keys, fixed, extend, reserve = keys or {}, fixed or {}, extend or {}, reserve or {}
        self.bridge()
        sd, gates = self.terms()
        top0 = max(t.box.top for t in sd)
        gbot = min(t.box.bottom for t in gates)
        via2: dict[str, list[float]] = {}

        def key(net, ch):
            k = keys.get((net, ch), net)
            ks = [x for x in ((k,) if isinstance(k, str) else k) if x in vx]
            return ks or None

        def spans(terms, ch):
            xs: dict[str, list[float]] = {}
            for t in terms:
                xs.setdefault(t.net, []).append(t.x)
            for net in xs:
                for k in key(net, ch) or ():
                    xs[net].append(vx[k])
                xs[net].extend(extend.get((net, ch), []))
            return xs, [(min(v) - TRACK_END, max(v) + TRACK_END, n) for n, v in xs.items()]

        def fixed_of(ch):
            return {n: k for (n, c), k in fixed.items() if c == ch}

        sig = [t for t in sd if t.net != self.supply]
        xs_top, sp_top = spans(sig, "sd")
        line_top = colour(sp_top, fixed=fixed_of("sd"), reserve=reserve.get("sd"))
        y_top = {n: snap(top0 + CLEAR + k * PITCH) for n, k in line_top.items()}
        xs_g, sp_g = spans(gates, "g")
        line_g = colour(sp_g, fixed=fixed_of("g"), reserve=reserve.get("g"))
        y_g = {n: snap(gbot - CLEAR - k * PITCH) for n, k in line_g.items()}
        self.lines = {"sd": line_top, "g": line_g}
        in_top = snap(max(y_top.values(), default=top0) + RING_CLEAR + TRACK_W / 2)
        in_bot = snap(min(y_g.values(), default=gbot) - RING_CLEAR - TRACK_W / 2)

        for t in sd:
            s = t.box
            if t.net == self.supply:
                cv.box("met1", s.left, s.top - 0.05, s.right, in_top + 0.1)
                continue
            y = y_top[t.net]
            cv.box("met1", s.left, s.top - 0.05, s.right, y)
            cv.via_pad("via1", t.x, y)
        for t in gates:
            y = y_g[t.net]
            cv.box("met1", t.x - GATE_STUB / 2, y, t.x + GATE_STUB / 2, t.box.bottom + 0.05)
            cv.via_pad("via1", t.x, y)
        for ch, xs, ys in (("sd", xs_top, y_top), ("g", xs_g, y_g)):
            for net, v in xs.items():
                y = ys[net]
                cv.box("met2", min(v) - TRACK_END, y - TRACK_W / 2, max(v) + TRACK_END, y + TRACK_W / 2)
                for k in key(net, ch) or ():
                    cv.via_pad("via2", vx[k], y)
                    via2.setdefault(k, []).append(y)
        self.ring = draw_ring(cv, db.DBox(x_lo, in_bot, x_hi, in_top), self.kind)
        return via2
