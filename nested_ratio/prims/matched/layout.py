"""Rows of matched units, placed and wired symmetrically: the layout behind `pair` and `mirror`.

Every unit is the same cell from Magic's generator (nf = 1, gate contact below, no ring), all in one
orientation (source strip left, drain strip right), at one pitch. A row, bottom to top:

    body rail (met1) | gate tracks (met2) | units | source/drain tracks (met2) | body rail (met1)

Rows stack so that neighbouring rows share a body rail. Each unit's source and drain strips rise on
met1 through every source/drain track of its row and land with a via1 on their own; its gate falls
on met1 through every gate track. So every unit of either device carries the same met1 and sees the
same crossings, only the via moves. Tracks of A and B swap places from one row to the next, so each
net has the same neighbours on average. All tracks run the same length, out to a column of met3
spines (one a net) beyond the units, where via2 joins a net's tracks of all rows; the spines are the
pins. Dummies tie gate, source and drain to the body rails; vertical met1 bars at both row ends join
the rails, and `guard_ring` ties every rail end to its strap.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.devices import check_size
from ..component import Component, Dev, Pin, unit_names
from ..device import device_cell, place, probe, unit_cell_name
from ..draw import bridge_layers, new_canvas, snap

UNIT_GAP = 0.30        # um between unit outlines (diff-to-diff well above difftap.3)
TRACK_W = 0.40         # met2 track width
TRACK_PITCH = 0.80
TRACK_CLEAR = 0.50     # unit outline to the nearest track edge
RAIL_W = 0.50          # met1 body rail / bar width
RAIL_CLEAR = 0.55      # last track centre to rail edge
BAR_CLEAR = 0.60       # unit outline to the end bars
SPINE_W = 0.40         # met3
SPINE_PITCH = 0.80
SPINE_CLEAR = 1.20     # right bar to the first spine
SPINE_MIN_LEN = 1.0    # um: 0.4 um2, above met3's minimum area (m3.6)
RISER_GATE_W = 0.30
# implant, well and thick-oxide layers the units draw with gaps between them: bridged along a row
BRIDGED = ("nsdm", "psdm", "nwell", "hvi", "hvntm")


@dataclass
class Faults:
    """Layout faults the tests plant through the real generator (the netlist stays the intended one)."""
    swap: tuple[int, int, int] | None = None    # (row, col, col) of the placement: the two units exchanged
    drop_dummy_column: bool = False              # the leftmost dummy of every row left out
    half_width: str | tuple[str, ...] | None = None   # unit name(s) drawn at W/2 (all A units: a device at W/2)
    gate_drain_short: str | None = None          # unit whose gate is strapped to its drain on met1
    shift: tuple[float, float] = (0.0, 0.0)      # every unit of the first device moved by (dx, dy) um
    pitch: float | None = None                   # unit pitch forced (um): the DRC limit cases

    def label(self) -> str:
        on = {k: v for k, v in self.__dict__.items() if v not in (None, False, (0.0, 0.0))}
        return ",".join(f"{k}={v}" for k, v in on.items()) or "none"


@dataclass(frozen=True)
class Role:
    role: str     # A | B | ref | out
    drain: str    # drain net
    gate: str     # gate net


def build(name: str, dev: str, w: float, l: float, rows: list[str], roles: dict[str, Role],
          top_tracks: list[str], gate_tracks: list[str], dummies: int, info: dict, ports: list[str],
          source: str = "s", body: str = "b", faults: Faults | None = None,
          workdir: Path | None = None) -> Component:
    """Draw `rows` (letters keyed in `roles`, bottom row first) of dev W x L units, k dummies a row end.
    The device and its size are checked by the caller (pair, mirror)."""
    f = faults or Faults()
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise NestedError(f"dummies must be a whole number >= 0 a row end, got {dummies!r}")
    if any(len(r) != len(rows[0]) for r in rows):
        raise NestedError("every row of a placement must hold the same number of units")
    rows = [list(r) for r in rows]
    if f.swap is not None:
        r, i, j = f.swap
        rows[r][i], rows[r][j] = rows[r][j], rows[r][i]
    rows = ["D" * dummies + "".join(r) + "D" * dummies for r in rows]
    with tempfile.TemporaryDirectory(prefix="nested_units_") as tmp:
        wd = Path(workdir) if workdir else Path(tmp)
        comp = _draw(name, dev, w, l, rows, roles, top_tracks, gate_tracks, dummies, info, source, body, f, wd)
    if sorted(ports) != sorted(comp.ports):
        raise NestedError(f"ports {ports} are not the drawn nets {comp.ports}")
    comp.ports = list(ports)
    return comp


def _unit_params(w: float, l: float) -> dict:
    return {"w": w, "l": l, "nf": 1, "guard": 0, "topc": 0, "botc": 1}


def _draw(name, dev, w, l, rows, roles, top_tracks, gate_tracks, dummies, info, source, body, f, wd) -> Component:
    ly, top, cv = new_canvas(name)
    ucell = device_cell(ly, wd, dev, _unit_params(w, l), unit_cell_name(dev, w, l))
    u = probe(top, ucell)
    cell_w, cell_top, cell_bot = u.bbox.width(), u.bbox.top, u.bbox.bottom
    pitch = snap(cell_w + UNIT_GAP) if f.pitch is None else snap(f.pitch)
    n_top, n_gate = len(top_tracks), len(gate_tracks)
    yt = [snap(cell_top + TRACK_CLEAR + TRACK_W / 2 + k * TRACK_PITCH) for k in range(n_top)]
    yb = [snap(cell_bot - TRACK_CLEAR - TRACK_W / 2 - k * TRACK_PITCH) for k in range(n_gate)]
    rail_top = snap(yt[-1] + RAIL_CLEAR + RAIL_W / 2)
    rail_bot = snap(yb[-1] - RAIL_CLEAR - RAIL_W / 2)
    row_pitch = rail_top - rail_bot
    n_col = len(rows[0])

    # unit names in placement order (row by row, left to right), per role
    letters = {"D": Role("dummy", body, body), **roles}
    for ch in {ch for row in rows for ch in row} - set(letters):
        raise NestedError(f"placement letter {ch!r} names no device")
    names = unit_names(rows)
    all_names = {n for row in names for n in row}
    half = (f.half_width,) if isinstance(f.half_width, str) else tuple(f.half_width or ())
    for what, unit in [("half_width", u) for u in half] + [("gate_drain_short", f.gate_drain_short)]:
        if unit is not None and unit not in all_names:
            raise NestedError(f"fault {what} names unit {unit!r}, which the placement does not hold")
    half_cell = None
    if half:
        check_size(dev, w / 2, l)
        half_cell = device_cell(ly, wd, dev, _unit_params(w / 2, l), unit_cell_name(dev, w / 2, l))
    first_role = next(iter(roles))

    comp = Component(name, ly, top, ports=[], info=dict(info))
    drawn_cols = [(r, c) for r in range(len(rows)) for c in range(n_col)
                  if not (f.drop_dummy_column and c == 0 and rows[r][c] == "D")]
    for r, c in drawn_cols:
        ch = rows[r][c]
        role = letters[ch]
        uname = names[r][c]
        y0 = r * row_pitch
        dx, dy = (f.shift if ch == first_role else (0.0, 0.0))
        x = snap(c * pitch + dx)
        y = snap(y0 + dy)
        p = place(top, half_cell if uname in half else ucell, uname, x, y)
        s_strip, d_strip = p.strips[0], p.strips[-1]
        g = p.gate
        if ch == "D":
            for strip in (s_strip, d_strip):
                cv.box("met1", strip.left, strip.top - 0.1, strip.right, y0 + rail_top)
            cv.box("met1", g.center().x - RISER_GATE_W / 2, y0 + rail_bot, g.center().x + RISER_GATE_W / 2, g.bottom + 0.05)
        else:
            flip = r % 2 == 1
            tt = _order(top_tracks, flip, source)
            gt = _order(gate_tracks, flip, source)
            for strip, net in ((s_strip, source), (d_strip, role.drain)):
                cv.box("met1", strip.left, strip.top - 0.1, strip.right, y0 + yt[-1] + 0.2)
                cv.via_pad("via1", strip.center().x, y0 + yt[tt.index(net)])
            gx = g.center().x
            cv.box("met1", gx - RISER_GATE_W / 2, y0 + yb[-1] - 0.2, gx + RISER_GATE_W / 2, g.bottom + 0.05)
            cv.via_pad("via1", gx, y0 + yb[gt.index(role.gate)])
        if uname == f.gate_drain_short:
            # a met1 strap from the gate pad to the drain strip's foot
            cv.box("met1", g.center().x, g.bottom, d_strip.right, d_strip.bottom + 0.1)
        centre = (x, (p.diff.top + p.diff.bottom) / 2)     # the channel's centre (poly is centred on x)
        comp.devices.append(Dev(uname, dev, w, l, d=role.drain, g=role.gate, s=body if ch == "D" else source,
                                b=body, role=role.role, row=r, col=c, center=centre))
    # the intended netlist holds every dummy, drawn or not (a missing one is a layout fault)
    if f.drop_dummy_column:
        for r in range(len(rows)):
            if rows[r][0] == "D":
                comp.devices.append(Dev(names[r][0], dev, w, l, d=body, g=body, s=body, b=body, role="dummy",
                                        row=r, col=0, center=(0.0, r * row_pitch)))
    comp.devices.sort(key=lambda d_: (d_.row, d_.col))

    # implants, wells and thick-oxide marks bridged along each row (the units leave gaps below spacing)
    bridge_layers(cv, ucell, BRIDGED, (n_col - 1) * pitch, [r * row_pitch for r in range(len(rows))])

    # body rails and the end bars
    x_lb = snap(-cell_w / 2 - BAR_CLEAR - RAIL_W / 2)
    x_rb = snap((n_col - 1) * pitch + cell_w / 2 + BAR_CLEAR + RAIL_W / 2)
    rails = [r * row_pitch + rail_bot for r in range(len(rows))] + [(len(rows) - 1) * row_pitch + rail_top]
    for y in rails:
        cv.box("met1", x_lb - RAIL_W / 2, y - RAIL_W / 2, x_rb + RAIL_W / 2, y + RAIL_W / 2)
    for xb in (x_lb, x_rb):
        cv.box("met1", xb - RAIL_W / 2, rails[0] - RAIL_W / 2, xb + RAIL_W / 2, rails[-1] + RAIL_W / 2)
    comp.info["body_net"] = body
    comp.info["body_ties"] = [(side, xe, y, RAIL_W) for y in rails
                              for side, xe in (("left", x_lb - RAIL_W / 2), ("right", x_rb + RAIL_W / 2))]

    # tracks, spines, pins. The spines stand mirrored about the source's: the first device's nets on
    # one side (gate outermost), the second's on the other, so each net of A has the same neighbours
    # as its partner of B (in a StrongARM the drains' coupling to the source node is a systematic
    # offset: 3 fF of difference gave 13 mV), and each matched pair of spines spans the same rows
    ra, rb = list(roles.values())[:2]
    left = ([ra.gate] if ra.gate not in (ra.drain, rb.gate) else []) + [ra.drain]
    right = ([rb.drain] if rb.drain != ra.drain else []) + ([rb.gate] if rb.gate not in (rb.drain, ra.gate) else [])
    nets = list(dict.fromkeys(left + [source] + right + [n for n in top_tracks + gate_tracks]))
    mates = {}
    for a, b in ((ra.drain, rb.drain), (ra.gate, rb.gate)):
        if a != b:
            mates[a], mates[b] = b, a
    spine_x = {n: snap(x_rb + SPINE_CLEAR + k * SPINE_PITCH) for k, n in enumerate(nets)}
    x_start = snap(-pitch / 2)
    x_end = snap(max(spine_x.values()) + 0.5)
    spans: dict[str, list[float]] = {n: [] for n in nets}
    for r in range(len(rows)):
        y0 = r * row_pitch
        flip = r % 2 == 1
        for k, net in enumerate(_order(top_tracks, flip, source)):
            spans[net].append(y0 + yt[k])
        for k, net in enumerate(_order(gate_tracks, flip, source)):
            spans[net].append(y0 + yb[k])
    for net, ys in spans.items():
        for y in ys:
            cv.box("met2", x_start, y - TRACK_W / 2, x_end, y + TRACK_W / 2)
            cv.via_pad("via2", spine_x[net], y)
        both = ys + spans.get(mates.get(net, net), [])
        lo, hi = min(both) - 0.25, max(both) + 0.25
        if hi - lo < SPINE_MIN_LEN:     # m3.6: a net with one track still gets a spine of real area
            lo, hi = snap((lo + hi) / 2 - SPINE_MIN_LEN / 2), snap((lo + hi) / 2 + SPINE_MIN_LEN / 2)
        xs = spine_x[net]
        comp.pins[net] = Pin(net, "met3", cv.pin("met3", net, xs - SPINE_W / 2, lo, xs + SPINE_W / 2, hi))
    comp.pins[body] = Pin(body, "met1", cv.pin("met1", body, x_lb - RAIL_W / 2, rails[0] + 0.5, x_lb + RAIL_W / 2,
                                               rails[0] + 1.5))
    comp.ports = nets + [body]
    comp.info.update({"rows": len(rows), "columns": n_col, "pitch_um": pitch, "row_pitch_um": row_pitch,
                      "rails_um": [rail_bot, rail_top],
                      "dummies": dummies, "faults": f.label()})
    return comp


def _order(tracks: list[str], flip: bool, source: str) -> list[str]:
    """Track order of a row: the two matched nets trade places on odd rows (the source stays)."""
    if not flip or len(tracks) < 2:
        return list(tracks)
    t = list(tracks)
    movable = [i for i, n in enumerate(t) if n != source]
    if len(movable) >= 2:
        i, j = movable[0], movable[-1]
        t[i], t[j] = t[j], t[i]
    return t
