"""Layout generator of sc21_unit: a column of MiM units (the flying cap) above a row of four switches.

Floor plan, bottom to top: gate pins (met2) | switches, the PMOS in an n-well ring and the three NMOS
in a p+ tap ring | five met3 buses (vss, vout, vin, bot, top) | the flying-cap column. Both rings are
the library's one ring (`draw_ring`): tap, li and a met1 strap with mcons on all four sides, so no
signal may cross a ring on met1. Every switch terminal rises on met1 inside its ring and steps up a
via1 to a vertical met2 riser that crosses the ring's top side and lands on its met3 bus with a via2;
each gate goes down on met1, steps up a via1 inside the ring, and crosses the ring's bottom side on
met2 to its met2 pin. Each ring is tied to its rail (n ring -> vin, p ring -> vss) at both ends of
its top side: a via1 on the strap (`ring_via`) and a met2 riser up to the bus with a via2. The flying
cap's top plates are joined on met4 and a met4 tab comes down to the `top` bus through a via3 row; the
bottom plates share one met3 sheet whose met4 contact strip comes down to the `bot` bus the same way.
The supply pins vin, vout and vss are met3 pins at the left end of their buses.

Planted faults (tests build them from this same generator): `mim_gap` below the capm spacing,
`open_plate` (the top plate cut off from its bus), `half_width` (one switch at half width),
`short_vout_top` (a met2 strap from the vout bus to the top bus), `no_ring` (the NMOS guard ring
left out, with its ties).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ..common import Built, FaultSet, start_build
from ...kit.devices import check_size
from ...kit.layers import CUT, CUT_SPACE
from ...prims.device import Placed, device_cell, place, probe
from ...prims.draw import Canvas, snap
from ...prims.guard_ring import RING_WIDTH, draw_ring, ring_via

CELL = "sc21_unit"

# name, device, W (um), nets of the left and right source/drain strips, gate pin
SWITCHES = (
    ("S1", "pfet_01v8", 8.0, ("vin", "top"), "sw_in_top_b"),
    ("S2", "nfet_01v8", 8.0, ("top", "vout"), "sw_top_out"),
    ("S3", "nfet_01v8", 8.0, ("bot", "vout"), "sw_bot_out"),
    ("S4", "nfet_01v8", 4.0, ("bot", "vss"), "sw_bot_vss"),
)
L_SWITCH = 0.15
MIM = {"w": 30.0, "l": 30.0, "units": 6}
MIM_GAP = 1.0          # um between capm of stacked units (capm.2a asks 0.84)
BUSES = ("vss", "vout", "vin", "bot", "top")   # bottom to top, met3
BUS_WIDTH = 0.5
BUS_PITCH = 1.0
DEV_PITCH = 1.6        # switch centre to centre inside a group
RING_MARGIN = 0.4      # device outline to ring
GROUP_GAP = 1.6        # n-well ring to p ring
PIN_SIZE = 0.6
# A switch's two source/drain strips are 0.44 um apart (centres), too close for two library via
# pads (0.32/0.37 um, equal enclosure all round) side by side. A terminal's riser is therefore one
# met2 strip RISER_WIDTH wide that is itself the landing of its via1 and its via2: across the strip
# the enclosures are the rules' minimum (via1 0.065 >= m2.4 0.055, via2 0.04 = via2.4 0.04), at its
# ends the one-direction ones (0.085, m2.5 and via2.5). Risers then clear each other by 0.16 um.
TERM_VIA_Y = 0.30      # via1 centre of every terminal, above the diff's top (y = 0), inside the ring
RISER_WIDTH = 0.28     # met2 riser and the met1 landing under its via1 (via.4a 0.055 across)
RISER_END = 0.085      # riser past its via1 and via2 cuts (m2.5, via2.5)
GATE_VIA_DROP = 0.25   # gate pad's bottom edge to the centre of its via1 pad below it
GATE_WIDTH = 0.3       # met2 from a gate's via1 down to its pin
VIA_CLEAR = 0.3        # via1 pad inside a ring to the ring's strap (met1 spacing 0.14 um)
TIE_INSET = 0.3        # ring tie via1: from the end of the ring's top side
TIE_WIDTH = 0.3        # met2 from a ring tie up to its rail
LEFT_ROOM = 2.0        # left of the rings: the supply pins (1 um) and the short_vout_top strap


@dataclass
class Faults(FaultSet):
    mim_gap: float | None = None
    open_plate: bool = False
    half_width: str | None = None       # switch name
    short_vout_top: bool = False
    no_ring: bool = False


def build(workdir: Path, faults: Faults | None = None) -> Built:
    """Build the cell in memory (device GDS from Magic are cached in `workdir`)."""
    f = faults or Faults()
    if f.half_width and f.half_width not in {s[0] for s in SWITCHES}:
        raise NestedError(f"half_width fault names an unknown switch {f.half_width!r}")
    if f.mim_gap is not None and f.mim_gap <= 0:
        raise NestedError(f"MiM gap must be positive, got {f.mim_gap}")
    workdir, ly, top, cv, built = start_build(workdir, CELL)

    # --- switches: diff tops aligned at y = 0
    placed: dict[str, Placed] = {}
    x = 0.0
    groups = {"p": [], "n": []}
    for i, (name, dev, w, nets, gate) in enumerate(SWITCHES):
        if f.half_width == name:
            w = w / 2
        check_size(dev, w, L_SWITCH)
        params = {"w": w, "l": L_SWITCH, "nf": 1, "guard": 0, "topc": 0, "botc": 1}
        dcell = device_cell(ly, workdir, dev, params, f"{CELL}_{dev}_w{w:g}".replace(".", "p"))
        dy = -probe(top, dcell).diff.top
        kind = "n" if dev.startswith("pfet") else "p"
        if groups[kind] == [] and i > 0:
            x += GROUP_GAP + 2 * RING_WIDTH + 2 * RING_MARGIN
        p = place(top, dcell, name, x, dy)
        placed[name] = p
        groups[kind].append(p)
        x += DEV_PITCH
    built.devices = placed

    # --- guard rings around each group: the one ring of the library (met1-strapped on all sides).
    # Inside, room above the diffs for the terminals' row of via1 and below the gate pads for the
    # gates' via1 pads, each VIA_CLEAR from the strap: signals leave the ring on met2 only.
    via_h = CUT["via1"][0] / 2 + CUT["via1"][3]          # half a via1 pad
    term_top = TERM_VIA_Y + CUT["via1"][0] / 2 + RISER_END
    rings = {}
    for kind, devs in groups.items():
        if not devs:
            continue
        bb = db.DBox()
        for p in devs:
            bb += p.bbox
        gate_bot = min(p.gate.bottom for p in devs) - GATE_VIA_DROP - via_h
        inner = db.DBox(bb.left - RING_MARGIN, min(bb.bottom - RING_MARGIN, gate_bot - VIA_CLEAR),
                        bb.right + RING_MARGIN, max(bb.top + RING_MARGIN, term_top + VIA_CLEAR))
        if kind == "p" and f.no_ring:
            rings[kind] = None
            continue
        rings[kind] = draw_ring(cv, inner, kind)
    ring_top = max(r.outer.top for r in rings.values() if r)
    ring_bot = min(r.outer.bottom for r in rings.values() if r)

    # --- buses (met3: they cross the met2 risers of the other nets)
    all_left = min(p.bbox.left for p in placed.values()) - RING_MARGIN - RING_WIDTH - LEFT_ROOM
    bus_y = {net: snap(ring_top + 1.2 + i * BUS_PITCH) for i, net in enumerate(BUSES)}

    # --- flying cap column above the buses
    mim_params = {"w": MIM["w"], "l": MIM["l"], "nx": 1, "ny": 1}
    mcell = device_cell(ly, workdir, "cap_mim_m3_1", mim_params, f"{CELL}_mim_w{MIM['w']:g}")
    mu = probe(top, mcell)
    unit_h = mu.capm.height()
    met3_below = mu.capm.bottom - mu.bbox.bottom  # met3 margin under capm
    # capm gaps between stacked units; the mim_gap fault moves the two lowest units closer
    gaps = [MIM_GAP] * (MIM["units"] - 1)
    if f.mim_gap is not None:
        gaps[0] = f.mim_gap
    bank_y0 = bus_y["top"] + 4.0          # lowest met3 edge, clear of the bus via pads (capm.2b_a 1.2)
    caps: list[Placed] = []
    cy = bank_y0 + met3_below + unit_h / 2 - mu.capm.center().y
    for j in range(MIM["units"]):
        caps.append(place(top, mcell, f"C{j}", -mu.capm.left + all_left, snap(cy)))
        if j < len(gaps):
            cy += unit_h + gaps[j]
    # one met3 sheet under all units (a single bottom plate: capm.2b then does not apply)
    for a, b in zip(caps, caps[1:]):
        m3l, m3r = a.bbox.left, a.bbox.right
        cv.box("met3", m3l, a.bbox.top - 0.2, m3r, b.bbox.bottom + 0.2)
        tp, tq = a.top_plate, b.top_plate
        cv.box("met4", tp.left, tp.top - 0.1, tp.right, tq.bottom + 0.1)       # top plates joined
        bp, bq = a.bot_contact, b.bot_contact
        cv.box("met4", bp.left, bp.top - 0.1, bp.right, bq.bottom + 0.1)       # bottom contacts joined
    bus_x1 = all_left
    bus_x2 = max(caps[0].bot_contact.right, max(p.bbox.right for p in placed.values()) + 2.0)
    for net, y in bus_y.items():
        cv.box("met3", bus_x1, y - BUS_WIDTH / 2, bus_x2, y + BUS_WIDTH / 2)

    # top plate down to the top bus: met4 tab, via3 row onto the met3 bus
    c0 = caps[0]
    tab_x = snap(c0.top_plate.left + 1.5)
    tab_w = 2.0
    tab_lo = bus_y["top"] - 0.5
    if f.open_plate:
        # the plate's own tab is drawn, but it stops short of the bus, without vias: the plate floats
        cv.box("met4", tab_x, tab_lo + 1.5, tab_x + tab_w, c0.top_plate.bottom + 0.1)
    else:
        cv.box("met4", tab_x, tab_lo, tab_x + tab_w, c0.top_plate.bottom + 0.1)
        _via3_row(cv, tab_x + tab_w / 2, bus_y["top"], tab_w)
    # bottom plate contact strip down to the bot bus (met4 over the top bus, no via there)
    bc = c0.bot_contact
    cv.box("met4", bc.left, bus_y["bot"] - 0.5, bc.right, bc.bottom + 0.1)
    cv.box("met4", bc.left - 0.76, bus_y["bot"] - 0.5, bc.right, bus_y["bot"] + 0.5)
    _via3_row(cv, bc.right - 0.62, bus_y["bot"], 1.24)

    # --- switch terminals up to their buses, gates down to pins; every ring crossing is on met2
    pin_y = snap(ring_bot - 1.2)
    for name, dev, w, nets, gate in SWITCHES:
        p = placed[name]
        for strip, net in zip(p.strips, nets):
            _riser(cv, strip, bus_y[net])
        g = p.gate
        gx, gy = g.center().x, g.bottom - GATE_VIA_DROP
        cv.box("met1", g.left, gy, g.right, g.top - 0.05)
        cv.via_pad("via1", gx, gy)
        cv.box("met2", gx - GATE_WIDTH / 2, pin_y, gx + GATE_WIDTH / 2, gy)
        h = PIN_SIZE / 2
        built.pins[gate] = ("met2", cv.pin("met2", gate, gx - h, pin_y - h, gx + h, pin_y + h))

    # ring ties: a via1 on the strap at both ends of each ring's top side, met2 up to its rail.
    # The strap holds the whole ring at the rail; two ties, not one corner, so no single via or
    # riser carries the ring's current alone.
    for kind, net in (("n", "vin"), ("p", "vss")):
        r = rings.get(kind)
        if r is None:
            continue
        for tx in (r.outer.left + TIE_INSET, r.outer.right - TIE_INSET):
            pad = ring_via(cv, r, "top", tx)
            cv.box("met2", tx - TIE_WIDTH / 2, pad.center().y, tx + TIE_WIDTH / 2, bus_y[net])
            cv.via_pad("via2", tx, bus_y[net])

    # supply pins (met3) at the left end of their buses
    for net in ("vin", "vout", "vss"):
        y = bus_y[net]
        built.pins[net] = ("met3", cv.pin("met3", net, bus_x1, y - BUS_WIDTH / 2, bus_x1 + 1.0, y + BUS_WIDTH / 2))

    if f.short_vout_top:
        # met2 from the vout bus up to the top bus, left of the rings' ties; via2 at each end
        sx = bus_x1 + 1.4
        cv.box("met2", sx - 0.15, bus_y["vout"], sx + 0.15, bus_y["top"])
        cv.via_pad("via2", sx, bus_y["vout"])
        cv.via_pad("via2", sx, bus_y["top"])
    return built


def _riser(cv: Canvas, strip: db.DBox, y_bus: float) -> None:
    """A switch terminal to its bus: met1 up from the strip to a via1 inside the ring, one met2 strip
    from there across the ring's top side to the met3 bus, and a via2 onto the bus."""
    cx, vy = strip.center().x, TERM_VIA_Y
    v1, v2 = CUT["via1"][0] / 2, CUT["via2"][0] / 2
    h = RISER_WIDTH / 2
    cv.box("met1", strip.left, strip.top - 0.1, strip.right, vy + v1 + RISER_END)   # met1 stays in the ring
    cv.box("met1", cx - h, vy - v1 - RISER_END, cx + h, vy + v1 + RISER_END)
    cv.box("via1", cx - v1, vy - v1, cx + v1, vy + v1)
    cv.box("met2", cx - h, vy - v1 - RISER_END, cx + h, y_bus + v2 + RISER_END)
    cv.box("via2", cx - v2, y_bus - v2, cx + v2, y_bus + v2)


def _via3_row(cv: Canvas, cx: float, cy: float, w: float) -> None:
    """A row of via3 across width w centred on (cx, cy): a met4 tab onto a met3 bus (both drawn)."""
    size3, space3 = CUT["via3"][0], CUT_SPACE["via3"]
    pitch = size3 + space3
    n3 = max(1, int((w - 2 * CUT["via3"][1] + space3) // pitch))
    for i in range(n3):
        x0 = cx - (n3 * pitch - space3) / 2 + i * pitch
        cv.box("via3", x0, cy - size3 / 2, x0 + size3, cy + size3 / 2)


