"""The ladder's layout: one row of identical res_xhigh_po units from Magic's generator, wired in series.

Every unit is the same cell (nx = 1, no guard ring of its own), in one orientation, at one pitch:
the resistor body runs vertically, with a met1 contact strip at each end. A row, bottom to top:

    sub rail (met1) | bottom tracks (met2) | units (and a dummy at each end) | top tracks (met2) | sub rail

The string alternates ends: node k (between the k-th and the (k+1)-th unit from bot) is at the
units' bottom ends for even k and at their top ends for odd k, so every series connection joins two
ends on the same side. Two neighbours are joined by a short met1 bar across their strips; any other
connection (a segment's jump between its two runs, the step to the next segment) and every pin net
(bot, top, taps) rises on met1 from each strip it joins to a met2 track on its side. Pin tracks run
out to the right of the row, where the pin is. Dummies tie both ends on met1 to the sub rails, which
vertical met1 bars at both row ends join; `guard_ring(c, "p")` ties every rail end to its strap.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.devices import check_size, device
from ...kit.layers import LAYERS
from ..component import Component, Pin, Res
from ..device import device_cell
from ..draw import bridge_layers, new_canvas, snap
from .placement import Plan

# the resistor's own layers (kit.layers): urpm the xhigh_po implant, poly_res the body id, rpm the
# rppd marker, which must not appear in the ladder
URPM, POLY_RES, RPM = LAYERS["urpm"], LAYERS["poly_res"], LAYERS["rpm"]

# the generator's own resistor-to-resistor spacing (sky130A.tcl res_xhigh_po draw: res_spacing 0.48):
# the units sit at the pitch its nx > 1 array uses, body width + 0.48
RES_SPACING = 0.48
BAR_W = 0.25           # met1 bar joining two neighbours' strips, at the strips' outer end
TRACK_W = 0.40         # met2 track width
TRACK_PITCH = 0.80
TRACK_CLEAR = 0.50     # the strips' outer end to the nearest track edge
TRACK_GAP = 0.80       # end to end of two nets on the same track
TRACK_OVERHANG = 0.25  # a track past its outermost via centre
RAIL_W = 0.50          # met1 sub rail / end bar width
RAIL_CLEAR = 0.55      # last track centre to rail edge
BAR_CLEAR = 0.60       # unit outline to the end bars
PIN_CLEAR = 0.80       # right end bar to the pin boxes
PIN_LEN = 1.00         # met2 pin box length: 0.4 um2, above m2 min area (m2.6)
# implant and marker layers each unit draws with gaps below their spacing rule: bridged along the row
BRIDGED = ("psdm", "urpm")


@dataclass
class Faults:
    """Layout faults the tests plant through the real generator (the netlist stays the intended one)."""
    length: tuple[str, float] | None = None    # (unit name, um): that unit drawn at another length
    swap: tuple[int, int] | None = None        # two row positions (0 = leftmost unit) whose units trade places
    shift: tuple[int, float, float] | None = None   # (segment, dx, dy um): every unit of that segment moved
    drop_dummy: bool = False                   # the leftmost dummy left out

    def label(self) -> str:
        on = {k: v for k, v in self.__dict__.items() if v not in (None, False)}
        return ",".join(f"{k}={v}" for k, v in on.items()) or "none"


def unit_params(l: float) -> dict:
    """The generator's parameters of one unit: one body (nx = m = 1), no ring of its own (the
    ladder's ring is guard_ring's), the generator's own end contacts and metal."""
    return {"l": l, "nx": 1, "m": 1, "guard": 0}


def cell_name(dev: str, l: float) -> str:
    return f"unit_{dev}_l{l:g}".replace(".", "p")


@dataclass
class _Unit:
    """A unit cell's terminals and body, relative to its origin."""
    cell: db.Cell
    strip_top: db.DBox
    strip_bot: db.DBox
    body: db.DBox


def _unit(ly: db.Layout, wd: Path, dev: str, l: float) -> _Unit:
    cell = device_cell(ly, wd, dev, unit_params(l), cell_name(dev, l))
    m1 = [s.dbbox() for s in cell.shapes(ly.layer(*LAYERS["met1"])).each()]
    body = [s.dbbox() for s in cell.shapes(ly.layer(*POLY_RES)).each()]
    if len(m1) != 2 or len(body) != 1:
        raise NestedError(f"Magic's {dev} cell has {len(m1)} met1 strips and {len(body)} bodies; "
                          "the ladder expects one body with a met1 strip at each end")
    m1.sort(key=lambda b: b.center().y)
    return _Unit(cell, m1[1], m1[0], body[0])


def _check_layers(ly: db.Layout, cell: db.Cell, dev: str) -> None:
    """The generator drew an xhigh_po body (urpm), not an rppd one (rpm)."""
    rpm = ly.find_layer(*RPM)
    if rpm is not None and not cell.shapes(rpm).is_empty():
        raise NestedError(f"Magic's {dev} cell holds rpm (86/20): an rppd (high_po) resistor, not xhigh_po")
    urpm = ly.find_layer(*URPM)
    if urpm is None or cell.shapes(urpm).is_empty():
        raise NestedError(f"Magic's {dev} cell holds no urpm (79/20): not an xhigh_po resistor")


def net_name(k: int, n: int, taps: tuple[int, ...]) -> str:
    """Node k of the string: between the k-th and (k+1)-th unit from bot."""
    if k == 0:
        return "bot"
    if k == n:
        return "top"
    return f"tap{k}" if k in taps else f"n{k}"


def node_side(k: int) -> str:
    return "bot" if k % 2 == 0 else "top"


def build(name: str, dev: str, l: float, plan: Plan, dummies: int, info: dict, faults: Faults | None,
          workdir: Path | None) -> Component:
    f = faults or Faults()
    n = plan.units
    if f.swap is not None:
        i, j = f.swap
        if not (0 <= i < n and 0 <= j < n) or i == j:
            raise NestedError(f"fault swap {f.swap}: two different row positions in [0, {n}) needed")
    if f.shift is not None and not 0 <= f.shift[0] < len(plan.counts):
        raise NestedError(f"fault shift names segment {f.shift[0]}; the ladder has {len(plan.counts)}")
    if f.length is not None:
        if not (isinstance(f.length[0], str) and f.length[0].startswith("R") and f.length[0][1:].isdigit()
                and int(f.length[0][1:]) < n):
            raise NestedError(f"fault length names unit {f.length[0]!r}; the units are R0 .. R{n - 1}")
        check_size(dev, device(dev).wmin, float(f.length[1]))
    with tempfile.TemporaryDirectory(prefix="nested_units_") as tmp:
        wd = Path(workdir) if workdir else Path(tmp)
        return _draw(name, dev, l, plan, dummies, info, f, wd)


def _draw(name, dev, l, plan: Plan, dummies, info, f: Faults, wd) -> Component:
    ly, top, cv = new_canvas(name)
    n, taps = plan.units, plan.taps
    unit = _unit(ly, wd, dev, l)
    _check_layers(ly, unit.cell, dev)
    odd = None
    if f.length is not None:
        odd = _unit(ly, wd, dev, float(f.length[1]))
        _check_layers(ly, odd.cell, dev)
    pitch = snap(unit.body.width() + RES_SPACING)

    # position of each unit in the row (after a planted swap) and its x
    pos_of = list(plan.order)                     # k-th unit from bot -> row position
    if f.swap is not None:
        i, j = f.swap
        pos_of = [j if p == i else i if p == j else p for p in pos_of]
    seg_of = plan.segment_of_unit

    def moved(seg: int) -> tuple[float, float]:
        return (f.shift[1], f.shift[2]) if (f.shift is not None and seg == f.shift[0]) else (0.0, 0.0)

    comp = Component(name, ly, top, ports=[], info=dict(info))
    ends: dict[tuple[int, str], db.DBox] = {}     # (unit k, side) -> its met1 strip, placed
    placed: list[tuple[str, _Unit, float]] = []
    for k in range(n):
        uname = f"R{k}"
        u = odd if (f.length is not None and f.length[0] == uname) else unit
        dx, dy = moved(seg_of[k])
        x, y = snap((pos_of[k] + dummies) * pitch + dx), snap(dy)
        top.insert(db.DCellInstArray(u.cell.cell_index(), db.DCplxTrans(x, y)))
        ends[(k, "top")] = u.strip_top.moved(x, y)
        ends[(k, "bot")] = u.strip_bot.moved(x, y)
        r0 = net_name(k, n, taps)
        r1 = net_name(k + 1, n, taps)
        comp.devices.append(Res(uname, dev, device(dev).wmin, l, r0=r0, r1=r1, sub="sub", role=f"seg{seg_of[k]}",
                                row=0, col=pos_of[k] + dummies, center=(x, y + unit.body.center().y)))
        placed.append((uname, u, x, y))
    dummy_x = [snap(c * pitch) for c in range(dummies)] + [snap((n + dummies + c) * pitch) for c in range(dummies)]
    dummy_cols = list(range(dummies)) + [n + dummies + c for c in range(dummies)]
    for d, (x, col) in enumerate(zip(dummy_x, dummy_cols)):
        comp.devices.append(Res(f"D{d}", dev, device(dev).wmin, l, r0="sub", r1="sub", sub="sub", role="dummy",
                                row=0, col=col, center=(x, unit.body.center().y)))
        if f.drop_dummy and d == 0:
            continue       # left out of the layout only: the netlist still holds it
        top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DCplxTrans(x, 0.0)))
        placed.append((f"D{d}", unit, x, 0.0))
    comp.devices.sort(key=lambda r: r.col)

    # the strips' outer ends, common to every unit (a unit of another length reaches them on met1)
    y_end = {"top": max(u.strip_top.top + y for _, u, _, y in placed),
             "bot": min(u.strip_bot.bottom + y for _, u, _, y in placed)}
    sgn = {"top": 1.0, "bot": -1.0}
    for k in range(n):
        for side in ("top", "bot"):
            s = ends[(k, side)]
            if side == "top":
                ends[(k, side)] = cv.box("met1", s.left, s.bottom, s.right, y_end["top"])
            else:
                ends[(k, side)] = cv.box("met1", s.left, y_end["bot"], s.right, s.top)

    # each node: the two strips it joins; a bar between neighbours, otherwise a track
    pins = {net_name(k, n, taps) for k in [0, n, *taps]}
    tracked: dict[str, list] = {"top": [], "bot": []}    # (net, side, [strip boxes])
    for k in range(n + 1):
        net = net_name(k, n, taps)
        side = node_side(k)
        strips = [ends[(j, side)] for j in (k - 1, k) if 0 <= j < n]
        adjacent = len(strips) == 2 and abs(pos_of[k - 1] - pos_of[k]) == 1
        if net not in pins and adjacent:
            a, b = sorted(strips, key=lambda s: s.left)
            y = y_end[side]
            cv.box("met1", a.left, y - sgn[side] * BAR_W, b.right, y)
        else:
            tracked[side].append((net, strips))

    # dummies' ends rise to the rails; end bars; rails above and below the tracks
    x_first = min(x for _, _, x, _ in placed)
    x_last = max(x for _, _, x, _ in placed)
    half_w = unit.cell.dbbox().width() / 2
    x_lb = snap(min(0.0, x_first) - half_w - BAR_CLEAR - RAIL_W / 2)
    x_rb = snap(max(x_last, (n + 2 * dummies - 1) * pitch) + half_w + BAR_CLEAR + RAIL_W / 2)
    x_pin0 = snap(x_rb + RAIL_W / 2 + PIN_CLEAR)
    track_y: dict[str, list[float]] = {}
    assign: dict[str, dict[str, int]] = {}
    for side in ("top", "bot"):
        assign[side], n_tracks = _tracks(tracked[side], pins, x_pin0 + PIN_LEN)
        track_y[side] = [snap(y_end[side] + sgn[side] * (TRACK_CLEAR + TRACK_W / 2 + t * TRACK_PITCH))
                         for t in range(max(n_tracks, 1))]
    rail_y = {side: snap(track_y[side][-1] + sgn[side] * (RAIL_CLEAR + RAIL_W / 2)) for side in ("top", "bot")}

    for side in ("top", "bot"):
        for net, strips in tracked[side]:
            y = track_y[side][assign[side][net]]
            xs = []
            for s in strips:
                cx = s.center().x
                if side == "top":
                    cv.box("met1", s.left, s.top - 0.05, s.right, y)
                else:
                    cv.box("met1", s.left, y, s.right, s.bottom + 0.05)
                cv.via_pad("via1", cx, y)
                xs.append(cx)
            x1 = min(xs) - TRACK_OVERHANG
            x2 = (x_pin0 + PIN_LEN) if net in pins else max(xs) + TRACK_OVERHANG
            cv.box("met2", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)
            if net in pins:
                comp.pins[net] = Pin(net, "met2", cv.pin("met2", net, x_pin0, y - TRACK_W / 2, x_pin0 + PIN_LEN,
                                                         y + TRACK_W / 2))
    for uname, u, x, y in placed:
        if not uname.startswith("D"):
            continue
        st, sb = u.strip_top.moved(x, y), u.strip_bot.moved(x, y)
        cv.box("met1", st.left, st.bottom, st.right, rail_y["top"])
        cv.box("met1", sb.left, rail_y["bot"], sb.right, sb.top)
    for y in rail_y.values():
        cv.box("met1", x_lb - RAIL_W / 2, y - RAIL_W / 2, x_rb + RAIL_W / 2, y + RAIL_W / 2)
    for xb in (x_lb, x_rb):
        cv.box("met1", xb - RAIL_W / 2, rail_y["bot"] - RAIL_W / 2, xb + RAIL_W / 2, rail_y["top"] + RAIL_W / 2)
    comp.pins["sub"] = Pin("sub", "met1", cv.pin("met1", "sub", x_lb - RAIL_W / 2, rail_y["bot"] + 0.5,
                                                 x_lb + RAIL_W / 2, rail_y["bot"] + 1.5))
    comp.info["body_net"] = "sub"
    comp.info["body_ties"] = [(side, xe, y, RAIL_W) for y in rail_y.values()
                              for side, xe in (("left", x_lb - RAIL_W / 2), ("right", x_rb + RAIL_W / 2))]

    bridge_layers(cv, unit.cell, BRIDGED, (n + 2 * dummies - 1) * pitch)
    comp.ports = ["bot", *[f"tap{t}" for t in taps], "top", "sub"]
    long_wires = sum(1 for a, b in zip(pos_of, pos_of[1:]) if abs(a - b) != 1)
    comp.info.update({"pitch_um": pitch, "columns": n + 2 * dummies, "long_wires": long_wires,
                      "tracks": {"top": len(track_y["top"]), "bottom": len(track_y["bot"])},
                      "faults": f.label()})
    return comp


def _tracks(nets: list, pins: set[str], x_pin_end: float) -> tuple[dict[str, int], int]:
    """Tracks for the nets of one side (interval colouring, first fit from the units outwards)."""
    spans = []
    for net, strips in nets:
        xs = [s.center().x for s in strips]
        lo = min(xs) - TRACK_OVERHANG
        hi = x_pin_end if net in pins else max(xs) + TRACK_OVERHANG
        spans.append((lo, hi, net))
    # pin nets run to the right edge: give them the outer tracks, so inner jumps stay short
    spans.sort(key=lambda s: (s[2] in pins, s[0], s[1]))
    last_end: list[float] = []
    out = {}
    for lo, hi, net in spans:
        for t, end in enumerate(last_end):
            if lo >= end + TRACK_GAP:
                last_end[t] = hi
                out[net] = t
                break
        else:
            last_end.append(hi)
            out[net] = len(last_end) - 1
    return out, len(last_end)
