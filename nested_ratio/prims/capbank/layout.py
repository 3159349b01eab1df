"""The MiM bank drawn: units from Magic's generator on one grid, a ring of dummies, and routing that
is the same for every capacitor.

Every unit is the same cell (Magic's cap_mim_m3_1 of W x L, nx = ny = 1), in one orientation, at one
pitch in x and one in y; each unit keeps its own met3 bottom plate (c1, the plate toward the
substrate), so no two capacitors share met3. The bottom-plate net stays at met3 and below: each
unit's plate comes down as a met3 stub, and the bottom nets run on met2 tracks. The top plates
(capm, met4 above it) come down as met4 stubs onto met5 tracks.

Below every row of active units runs a channel of tracks, one met2 (bottom) and one met5 (top)
track a capacitor, stacked. Every unit has the same two stubs, and each crosses every track of its
channel; only the via moves (via2 onto its own bottom track, via4 onto its own top track). The track
order is rotated by one place from one channel to the next, so each net takes each place in a
channel equally often when the rows are a multiple of the capacitors (two capacitors: an even row
count, as the brief's 4 x 4 and the 2 x 4 banks). All tracks run the same length, from the left of the first
active column to beyond the spines: one vertical spine a net right of the array (met3 for a bottom
net, met4 for a top net; the spines are the pins), each as long as the others.

Dummies (`--dummies edge`): a complete ring of units at the same pitch around the active array. Their
met3 plates are joined into one sheet along the ring, and each one's top plate is tied to its own
bottom plate by a met4 bridge onto the generator's bottom-plate contact strip: both plates on the
dummy net, whose pin is a met3 tab on the ring.

Spacings (the kit's rules; each is checked by the DRC step): units of different capacitors sit on
separate met3, so capm to capm across a gap needs capm.2b (1.2 um between the plates' capm + 0.14 um
regions, sky130A_mr.drc) and Magic's capm.11 (1.34 um from a capm to any other met3, sky130A.tech):
the generator's plate reaches 1.66 um beyond capm on its contact side, so the column gap is set by
that. A stub's end keeps Magic's 1.34 um from the capm of the row below.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.devices import check_size
from ..component import Cap, Component, Pin, unit_names
from ..device import Placed, device_cell, place, probe, unit_cell_name
from ..draw import Canvas, new_canvas, snap
from .patterns import DUMMY

# --- drawing numbers (um); the rule each one serves is named, the deck checks every one
COLUMN_GAP = 1.5        # met3 plate to met3 plate across columns: the next capm is then 1.7 um from a
                        # plate (Magic capm.11 1.34) and 3.36 um from the capm beside it (capm.2b 1.48)
CAPM_M3_CLEAR = 1.34    # Magic capm.11: a capm to unrelated met3
STUB_END_MARGIN = 0.10  # beyond capm.11, so a 5 nm move of a unit (the centroid limit cases) stays clean
M5_W, M5_SPACE = 1.6, 1.6          # m5.1, m5.2
VIA4, VIA4_M4, VIA4_M5 = 0.8, 0.19, 0.31   # via4.1_a size, via4.4 met4 enclosure, m5.3 met5 enclosure
M2_TRACK_W = 0.5
M3_STUB_W = 1.0
M4_STUB_W = M5_W        # the via4 landing (0.8 + 2 x 0.19) fits with room
TRACK_TOP_CLEAR = 0.30  # top track's met5 edge below the plate row above it
SPINE_CLEAR = 1.0       # the last unit's met3 edge to the first spine
M3_SPINE_W = 1.0
FRINGE_HALO = 8.5       # > fringeshieldhalo 8 (sky130A.tech, extract section): met3 farther away than
                        # that shields no fringe to the substrate in Magic's extraction
SPINE_PITCH = 2.8       # a met4 spine (1.6) and a met3 spine (1.0) side by side with room
TRACK_OVERHANG = 1.0    # tracks beyond the last spine / before the first stub
DUMMY_BRIDGE_H = 2.0    # met4 bridge of a dummy's top plate to its bottom contact
PIN_H = 2.0


@dataclass
class Faults:
    """Layout faults the tests plant through the real generator (the netlist stays the intended one).
    Grid positions (row, col) count the whole array, ring included, bottom-left (0, 0)."""
    squeeze: tuple[int, int, float] | None = None   # (row, col, gap um): that unit moved down until its
                                                    # capm is `gap` above the capm of the unit below it
    move: tuple[str, int, int] | None = None       # (unit, row, col): the unit drawn at that free position
    drop_dummy: tuple[int, int] | None = None      # the ring's dummy at (row, col) left out
    untie_dummy: tuple[int, int] | None = None     # that dummy's top plate left floating (no bridge)
    shift: tuple[float, float] = (0.0, 0.0)        # every unit of capacitor a moved by (dx, dy) um
    resize: tuple[str, float] | None = None        # (unit, w um): that unit drawn at width w (same L)

    def label(self) -> str:
        on = {k: v for k, v in self.__dict__.items() if v not in (None, False, (0.0, 0.0))}
        return ",".join(f"{k}={v}" for k, v in on.items()) or "none"


def _unit_params(w: float, l: float) -> dict:
    # one unit a cell: separate plates per unit are what keeps the capacitors' bottom plates apart
    return {"w": w, "l": l, "nx": 1, "ny": 1}


def build(name: str, dev: str, w: float, l: float, placement: list[str], letters: list[str],
          dummies: str, info: dict, faults: Faults | None = None, workdir: Path | None = None) -> Component:
    """Draw `placement` (rows bottom first, the ring included when `dummies` is edge)."""
    f = faults or Faults()
    _check_faults(f, placement, letters, dummies)
    with tempfile.TemporaryDirectory(prefix="nested_units_") as tmp:
        wd = Path(workdir) if workdir else Path(tmp)
        return _draw(name, dev, w, l, placement, letters, dummies, info, f, wd)


def check_on_grid(rc, rows: int, cols: int, what: str) -> None:
    """A fault's unit (row, col) inside a rows x cols array of MiM units."""
    r, c = rc
    if not (0 <= r < rows and 0 <= c < cols):
        raise NestedError(f"fault {what}: ({r}, {c}) is outside the {rows} x {cols} array")


def check_squeeze(sq, rows: int, cols: int, what: str = "squeeze", along: str = "y") -> None:
    """A squeeze fault (row, col, gap) of a MiM array: the unit at (row, col) moved gap um toward its
    neighbour below (along y) or on its left (along x), so that neighbour must exist."""
    r, c, gap = sq
    check_on_grid((r, c), rows, cols, what)
    if along == "y" and r < 1:
        raise NestedError(f"fault {what}: the unit moved needs a unit below it (row >= 1)")
    if along == "x" and c < 1:
        raise NestedError(f"fault {what}: the unit moved needs a unit left of it (col >= 1)")
    if not gap > 0:
        raise NestedError(f"fault {what}: gap must be > 0 um, got {gap}")


def _check_faults(f: Faults, placement: list[str], letters: list[str], dummies: str) -> None:
    n_rows, n_cols = len(placement), len(placement[0])
    ring = 1 if dummies == "edge" else 0

    def on_grid(rc, what):
        check_on_grid(rc, n_rows, n_cols, what)

    if f.squeeze is not None:
        check_squeeze(f.squeeze, n_rows, n_cols)
    for what, rc in (("drop_dummy", f.drop_dummy), ("untie_dummy", f.untie_dummy)):
        if rc is not None:
            on_grid(rc, what)
            if placement[rc[0]][rc[1]] != DUMMY:
                raise NestedError(f"fault {what}: position {tuple(rc)} holds no dummy")
    names = {n for row in unit_names(placement) for n in row}
    if f.resize is not None and f.resize[0] not in names:
        raise NestedError(f"fault resize: {f.resize[0]!r} is not a unit of the placement")
    if f.move is not None:
        unit, r, c = f.move
        if unit not in names or unit.startswith(DUMMY):
            raise NestedError(f"fault move: {unit!r} is not an active unit of the placement")
        if 0 <= r < n_rows and 0 <= c < n_cols:
            raise NestedError(f"fault move: position ({r}, {c}) is taken; give a free grid position")
        if not ring <= r < n_rows - ring:
            raise NestedError(f"fault move: row {r} has no channel of tracks; give an active row")


def _draw(name, dev, w, l, placement, letters, dummies, info, f: Faults, wd: Path) -> Component:
    ly, top, cv = new_canvas(name)
    ucell = device_cell(ly, wd, dev, _unit_params(w, l), unit_cell_name(dev, w, l))
    u = probe(top, ucell)
    m3, capm, tplate = u.bbox, u.capm, u.top_plate
    k_tracks = len(letters)
    ring = 1 if dummies == "edge" else 0
    n_rows, n_cols = len(placement), len(placement[0])

    # pitches: columns by the plate gap, rows by the channel below each row
    pitch_x = snap(m3.width() + COLUMN_GAP)
    # the stubs end CAPM_M3_CLEAR (+ margin) above the capm top of the row below
    capm_top_below_m3top = m3.top - capm.top          # 0.2 for the generator's plates
    channel_h = snap(-capm_top_below_m3top + CAPM_M3_CLEAR + STUB_END_MARGIN
                     + M5_W / 2 + (k_tracks - 1) * (M5_W + M5_SPACE) + M5_W / 2 + TRACK_TOP_CLEAR)
    pitch_y = snap(m3.height() + channel_h)
    # in a unit's frame (origin at the cell's origin): where its stubs end and its tracks lie
    stub_lo = snap(m3.bottom - channel_h - capm_top_below_m3top + CAPM_M3_CLEAR + STUB_END_MARGIN)
    track_y = [snap(stub_lo + M5_W / 2 + k * (M5_W + M5_SPACE)) for k in range(k_tracks)]
    stub_drop_below_m3 = m3.bottom - stub_lo

    names = unit_names(placement)
    nets_of = {x: (f"top_{x}", f"bot_{x}") for x in letters}
    dummy_net = "dummy"

    # where each unit is drawn
    pos: dict[tuple[int, int], tuple[float, float]] = {}
    for r in range(n_rows):
        for c in range(n_cols):
            pos[(r, c)] = (c * pitch_x, r * pitch_y)
    drawn_at = dict(pos)
    if f.squeeze is not None:
        r, c, gap = f.squeeze
        x, y = pos[(r, c)]
        # the capm gap to the unit below is pitch_y - capm height; move down by the difference
        drawn_at[(r, c)] = (x, snap(y - (pitch_y - capm.height() - gap)))
    if f.move is not None:
        unit, r, c = f.move
        src = next((rc for rc in pos if names[rc[0]][rc[1]] == unit))
        drawn_at[src] = (c * pitch_x, r * pitch_y)
    for (r, c), (x, y) in list(drawn_at.items()):
        if placement[r][c] == letters[0]:
            drawn_at[(r, c)] = (snap(x + f.shift[0]), snap(y + f.shift[1]))

    other_cell = None
    if f.resize is not None:
        check_size(dev, f.resize[1], l)
        other_cell = device_cell(ly, wd, dev, _unit_params(f.resize[1], l), unit_cell_name(dev, f.resize[1], l))
    comp = Component(name, ly, top, ports=[], info=dict(info))
    placed: dict[tuple[int, int], Placed] = {}
    for (r, c), (x, y) in sorted(drawn_at.items()):
        ch = placement[r][c]
        if f.drop_dummy == (r, c):
            pass
        else:
            cell = other_cell if f.resize is not None and names[r][c] == f.resize[0] else ucell
            placed[(r, c)] = place(top, cell, names[r][c], x, y)
        topnet, botnet = (dummy_net, dummy_net) if ch == DUMMY else nets_of[ch]
        pc = capm.center()
        comp.devices.append(Cap(names[r][c], dev, w, l, top=topnet, bot=botnet,
                                role="dummy" if ch == DUMMY else ch, row=r, col=c,
                                center=(round(x + pc.x, 4), round(y + pc.y, 4))))

    # --- active units: stubs across their row's channel, the via only at their own tracks
    channel_rows = range(ring, n_rows - ring)
    orders = {r: _order(letters, i) for i, r in enumerate(channel_rows)}
    stub_xs, active_cx = [], []
    for (r, c), p in placed.items():
        ch = placement[r][c]
        if ch == DUMMY:
            continue
        x, y = drawn_at[(r, c)]
        row_y = r * pitch_y                     # the channel belongs to the row, not to the unit
        if f.move is not None and names[r][c] == f.move[0]:
            row_y = f.move[1] * pitch_y
        order = orders[round(row_y / pitch_y)]
        k = order.index(ch)
        # the stubs leave the unit's own plates (a resized unit's are not the others')
        xs3, xs4 = snap(p.bbox.right - M3_STUB_W / 2), snap(p.top_plate.center().x)
        active_cx.append(x + capm.center().x)
        stub_xs += [xs3 - M3_STUB_W / 2, xs4 - M4_STUB_W / 2]
        # bottom plate: met3 stub down from the plate, via2 onto its own met2 track
        cv.box("met3", xs3 - M3_STUB_W / 2, y + stub_lo, xs3 + M3_STUB_W / 2, p.bbox.bottom + 0.1)
        cv.via_pad("via2", xs3, row_y + track_y[k])
        # top plate: met4 stub down from the plate, via4 onto its own met5 track
        cv.box("met4", xs4 - M4_STUB_W / 2, y + stub_lo, xs4 + M4_STUB_W / 2, p.top_plate.bottom + 0.1)
        _via4(cv, xs4, row_y + track_y[k])

    # --- dummies: top plate bridged to the bottom contact; plates joined along the ring
    if ring:
        for (r, c), p in placed.items():
            if placement[r][c] != DUMMY or f.untie_dummy == (r, c):
                continue
            tp, bc = p.top_plate, p.bot_contact
            yc = tp.center().y
            cv.box("met4", tp.right - 0.1, yc - DUMMY_BRIDGE_H / 2, bc.left + 0.1, yc + DUMMY_BRIDGE_H / 2)
        ring_pos = _ring_positions(n_rows, n_cols)
        for a, b in zip(ring_pos, ring_pos[1:] + ring_pos[:1]):
            if a not in placed or b not in placed:
                continue
            pa, pb = placed[a].bbox, placed[b].bbox
            if a[0] == b[0]:     # along a row: the gap between the plates, full height
                lo, hi = sorted((pa, pb), key=lambda q: q.left)
                cv.box("met3", lo.right - 0.1, max(lo.bottom, hi.bottom), hi.left + 0.1, min(lo.top, hi.top))
            else:                # along a column
                lo, hi = sorted((pa, pb), key=lambda q: q.bottom)
                cv.box("met3", max(lo.left, hi.left), lo.top - 0.1, min(lo.right, hi.right), hi.bottom + 0.1)
        # the dummy pin: on the sheet between the two lowest units of the left column
        if (0, 0) in placed and (1, 0) in placed:
            lo, hi = placed[(0, 0)].bbox, placed[(1, 0)].bbox
            yc = (lo.top + hi.bottom) / 2
            comp.pins[dummy_net] = Pin(dummy_net, "met3", cv.pin("met3", dummy_net, lo.left, yc - PIN_H / 2,
                                                                 lo.left + 2 * PIN_H, yc + PIN_H / 2))
        else:
            # the pin's own corner is a fault's victim: put it on any dummy left
            p = next(placed[rc] for rc in ring_pos if rc in placed)
            b = p.bbox
            comp.pins[dummy_net] = Pin(dummy_net, "met3", cv.pin("met3", dummy_net, b.left, b.bottom,
                                                                 b.left + 2 * PIN_H, b.bottom + PIN_H))

    # --- tracks and spines
    # the top spines (met4) first, then the bottom spines (met3) beyond Magic's fringe-shield halo
    # from the array's met3: each bottom spine then sees the same met3 beside it (the other bottom
    # spines at one pitch), and none the ring's sheet, which would shield one of them alone from the
    # substrate and tilt the alphas
    units_right = max(p.bbox.right for p in placed.values())
    spine_x = {}
    for k, x in enumerate(letters):
        spine_x[nets_of[x][0]] = snap(units_right + SPINE_CLEAR + M4_STUB_W / 2 + k * SPINE_PITCH)
    bot0 = max(max(spine_x.values()) + SPINE_PITCH, units_right + FRINGE_HALO + M3_SPINE_W / 2)
    for k, x in enumerate(letters):
        spine_x[nets_of[x][1]] = snap(bot0 + k * SPINE_PITCH)
    # tracks start half a pitch left of the first active column: every active unit's slice of the
    # array holds whole tracks, the first column's as much as the others'
    x_start = snap(min(min(stub_xs) - TRACK_OVERHANG, min(active_cx) - pitch_x / 2))
    x_end = snap(max(spine_x.values()) + M4_STUB_W / 2 + TRACK_OVERHANG)
    all_track_y = []
    for r in channel_rows:
        for k, x in enumerate(orders[r]):
            yk = r * pitch_y + track_y[k]
            all_track_y.append(yk)
            cv.box("met2", x_start, yk - M2_TRACK_W / 2, x_end, yk + M2_TRACK_W / 2)
            cv.box("met5", x_start, yk - M5_W / 2, x_end, yk + M5_W / 2)
            topnet, botnet = nets_of[x]
            cv.via_pad("via2", spine_x[botnet], yk)
            _via4(cv, spine_x[topnet], yk)
    y_lo, y_hi = snap(min(all_track_y) - M5_W / 2), snap(max(all_track_y) + M5_W / 2)
    for x in letters:
        topnet, botnet = nets_of[x]
        xb, xt = spine_x[botnet], spine_x[topnet]
        cv.box("met3", xb - M3_SPINE_W / 2, y_lo, xb + M3_SPINE_W / 2, y_hi)
        cv.box("met4", xt - M4_STUB_W / 2, y_lo, xt + M4_STUB_W / 2, y_hi)
        comp.pins[botnet] = Pin(botnet, "met3", cv.pin("met3", botnet, xb - M3_SPINE_W / 2, y_hi - PIN_H,
                                                       xb + M3_SPINE_W / 2, y_hi))
        comp.pins[topnet] = Pin(topnet, "met4", cv.pin("met4", topnet, xt - M4_STUB_W / 2, y_hi - PIN_H,
                                                       xt + M4_STUB_W / 2, y_hi))

    comp.devices.sort(key=lambda d: (d.row, d.col))
    comp.ports = [n for x in letters for n in nets_of[x]] + ([dummy_net] if ring else [])
    grid_centre = ((n_cols - 1) * pitch_x / 2 + capm.center().x, (n_rows - 1) * pitch_y / 2 + capm.center().y)
    comp.info.update({
        "rows": n_rows, "columns": n_cols, "pitch_um": [round(pitch_x, 4), round(pitch_y, 4)],
        "channel_um": round(channel_h, 4),
        "stub_um": {"met3": round(stub_drop_below_m3 + 0.1, 4), "met4": round(tplate.bottom - stub_lo + 0.1, 4)},
        "track_length_um": round(x_end - x_start, 4), "tracks_per_channel": 2 * k_tracks,
        "centre_um": [round(grid_centre[0], 4), round(grid_centre[1], 4)],
        "faults": f.label()})
    return comp


def _order(letters: list[str], i: int) -> list[str]:
    """Track order of the i-th channel (bottom to top): rotated by one place a channel."""
    s = i % len(letters)
    return letters[s:] + letters[:s]


def _ring_positions(n_rows: int, n_cols: int) -> list[tuple[int, int]]:
    """The outer ring of the grid, in order around it (bottom row left to right, right column up, top
    row right to left, left column down)."""
    out = [(0, c) for c in range(n_cols)]
    out += [(r, n_cols - 1) for r in range(1, n_rows)]
    out += [(n_rows - 1, c) for c in range(n_cols - 2, -1, -1)]
    out += [(r, 0) for r in range(n_rows - 2, 0, -1)]
    return out


def _via4(cv: Canvas, cx: float, cy: float) -> None:
    """One via4 with its met4 (via4.4) and met5 (m5.3) landings."""
    h = VIA4 / 2
    cv.box("via4", cx - h, cy - h, cx + h, cy + h)
    e4, e5 = h + VIA4_M4, h + VIA4_M5
    cv.box("met4", cx - e4, cy - e4, cx + e4, cy + e4)
    cv.box("met5", cx - e5, cy - M5_W / 2, cx + e5, cy + M5_W / 2)
