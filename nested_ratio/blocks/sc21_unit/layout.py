"""Layout generator of sc21_unit: a column of MiM units (the flying cap) above a row of four switches.

Floor plan, bottom to top: gate pins (met2) | switches, the PMOS in an n-well ring and the three NMOS
in a p+ tap ring | five met2 buses (vss, vout, vin, bot, top) | the flying-cap column. Every switch
terminal rises on met1 to its bus and lands there with one via1; met1 crosses the li-only rings
freely. The flying cap's top plates are joined on met4 and come down to the `top` bus; the bottom
plates share one met3 sheet whose met4 contact strip comes down to the `bot` bus.

Planted faults (tests build them from this same generator): `mim_gap` below the capm spacing,
`open_plate` (the top plate cut off from its bus), `half_width` (one switch at half width),
`short_vout_top` (vout strapped to the top plate), `no_ring` (the NMOS guard ring left out).
"""
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.devices import check_size
from ...kit.layers import CUT, LAYERS
from ...prims.device import Placed, device_cell, place
from ...prims.draw import Canvas, snap
from ...prims.guard_ring import RING_WIDTH, draw_ring, ring_tie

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
BUSES = ("vss", "vout", "vin", "bot", "top")   # bottom to top
BUS_WIDTH = 0.5
BUS_PITCH = 1.0
DEV_PITCH = 1.6        # switch centre to centre inside a group
RING_MARGIN = 0.4      # device outline to ring
RING_TIE_MARGIN = 0.9  # left margin of a ring, where its tie rises
GROUP_GAP = 1.6        # n-well ring to p ring
PIN_SIZE = 0.6


@dataclass
class Faults:
    mim_gap: float | None = None
    open_plate: bool = False
    half_width: str | None = None       # switch name
    short_vout_top: bool = False
    no_ring: bool = False

    def label(self) -> str:
        on = [k for k, v in self.__dict__.items() if v not in (None, False)]
        return ",".join(f"{k}={getattr(self, k)}" for k in on) or "none"


@dataclass
class Built:
    layout: db.Layout
    cell: db.Cell
    pins: dict = field(default_factory=dict)   # name -> (metal, DBox)
    devices: dict = field(default_factory=dict)


def build(workdir: Path, faults: Faults | None = None) -> Built:
    """Build the cell in memory (device GDS from Magic are cached in `workdir`)."""
    f = faults or Faults()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if f.half_width and f.half_width not in {s[0] for s in SWITCHES}:
        raise NestedError(f"half_width fault names an unknown switch {f.half_width!r}")
    if f.mim_gap is not None and f.mim_gap <= 0:
        raise NestedError(f"MiM gap must be positive, got {f.mim_gap}")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    cv = Canvas(ly, top)
    built = Built(ly, top)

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
        probe = place(top, dcell, name, 0, 0)
        dy = -probe.diff.top
        probe.inst.delete()
        kind = "n" if dev.startswith("pfet") else "p"
        if groups[kind] == [] and i > 0:
            x += GROUP_GAP + 2 * RING_WIDTH + RING_MARGIN + RING_TIE_MARGIN
        p = place(top, dcell, name, x, dy)
        placed[name] = p
        groups[kind].append(p)
        x += DEV_PITCH
    built.devices = placed

    # --- guard rings around each group
    rings = {}
    for kind, devs in groups.items():
        if not devs:
            continue
        bb = db.DBox()
        for p in devs:
            bb += p.bbox
        inner = db.DBox(bb.left - RING_TIE_MARGIN, bb.bottom - RING_MARGIN, bb.right + RING_MARGIN, bb.top + RING_MARGIN)
        if kind == "p" and f.no_ring:
            rings[kind] = None
            continue
        rings[kind] = draw_ring(cv, inner, kind)
    ring_top = max(r.outer.top for r in rings.values() if r)
    ring_bot = min(r.outer.bottom for r in rings.values() if r)

    # --- buses
    all_left = min(p.bbox.left for p in placed.values()) - RING_TIE_MARGIN - RING_WIDTH - 1.0
    bus_y = {net: snap(ring_top + 1.2 + i * BUS_PITCH) for i, net in enumerate(BUSES)}

    # --- flying cap column above the buses
    mim_params = {"w": MIM["w"], "l": MIM["l"], "nx": 1, "ny": 1}
    mcell = device_cell(ly, workdir, "cap_mim_m3_1", mim_params, f"{CELL}_mim_w{MIM['w']:g}")
    probe = place(top, mcell, "probe", 0, 0)
    unit_h = probe.capm.height()
    met3_below = probe.capm.bottom - probe.bbox.bottom  # met3 margin under capm
    probe.inst.delete()
    # capm gaps between stacked units; the mim_gap fault moves the two lowest units closer
    gaps = [MIM_GAP] * (MIM["units"] - 1)
    if f.mim_gap is not None:
        gaps[0] = f.mim_gap
    bank_y0 = bus_y["top"] + 4.0          # lowest met3 edge, clear of the bus via pads (capm.2b_a 1.2)
    caps: list[Placed] = []
    cy = bank_y0 + met3_below + unit_h / 2 - probe.capm.center().y
    for j in range(MIM["units"]):
        caps.append(place(top, mcell, f"C{j}", -probe.capm.left + all_left, snap(cy)))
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
        cv.box("met2", bus_x1, y - BUS_WIDTH / 2, bus_x2, y + BUS_WIDTH / 2)

    # top plate down to the top bus: met4 tab, via3 + via2 stack
    c0 = caps[0]
    tab_x = snap(c0.top_plate.left + 1.5)
    tab_w = 2.0
    tab_lo = bus_y["top"] - 0.5
    if f.open_plate:
        # the plate's own tab is drawn, but the stack to the bus is left out: the plate floats
        cv.box("met4", tab_x, tab_lo + 1.5, tab_x + tab_w, c0.top_plate.bottom + 0.1)
    else:
        cv.box("met4", tab_x, tab_lo, tab_x + tab_w, c0.top_plate.bottom + 0.1)
        _stack_m4_m2(cv, tab_x + tab_w / 2, bus_y["top"], tab_w)
    # bottom plate contact strip down to the bot bus
    bc = c0.bot_contact
    cv.box("met4", bc.left, bus_y["bot"] - 0.5, bc.right, bc.bottom + 0.1)
    cv.box("met4", bc.left - 0.76, bus_y["bot"] - 0.5, bc.right, bus_y["bot"] + 0.5)
    _stack_m4_m2(cv, bc.right - 0.62, bus_y["bot"], 1.24)

    # --- switch terminals up to their buses, gates down to pins
    pin_y = snap(ring_bot - 1.2)
    for name, dev, w, nets, gate in SWITCHES:
        p = placed[name]
        for strip, net in zip(p.strips, nets):
            cx = strip.center().x
            cv.box("met1", strip.left, strip.top - 0.1, strip.right, bus_y[net])
            cv.via_pad("via1", cx, bus_y[net])
        g = p.gate
        cv.box("met1", g.left, pin_y, g.right, g.top - 0.05)
        cv.via_pad("via1", g.center().x, pin_y)
        h = PIN_SIZE / 2
        built.pins[gate] = ("met2", cv.pin("met2", gate, g.center().x - h, pin_y - h, g.center().x + h, pin_y + h))

    # ring ties: at each ring's top-left corner, on met1 up to the rail bus
    for kind, net in (("n", "vin"), ("p", "vss")):
        r = rings.get(kind)
        if r is None:
            continue
        tx, ty = r.outer.left + r.width / 2, r.outer.top - r.width / 2
        ring_tie(cv, tx, ty)
        cv.box("met1", tx - 0.145, ty, tx + 0.145, bus_y[net])
        cv.via_pad("via1", tx, bus_y[net])

    # supply pins at the left end of their buses
    for net in ("vin", "vout", "vss"):
        y = bus_y[net]
        built.pins[net] = ("met2", cv.pin("met2", net, bus_x1, y - BUS_WIDTH / 2, bus_x1 + 1.0, y + BUS_WIDTH / 2))

    if f.short_vout_top:
        sx = bus_x1 + 1.6
        cv.box("met1", sx - 0.16, bus_y["vout"], sx + 0.16, bus_y["top"])
        cv.via_pad("via1", sx, bus_y["vout"])
        cv.via_pad("via1", sx, bus_y["top"])
    return built


def _stack_m4_m2(cv: Canvas, cx: float, cy: float, w: float) -> None:
    """met4 -> via3 -> met3 pad -> via2 -> met2 at (cx, cy), cuts side by side across width w."""
    n3 = max(1, int((w - 2 * CUT["via3"][1] + 0.2) // 0.4))
    cv.box("met3", cx - w / 2, cy - 0.3, cx + w / 2, cy + 0.3)
    size3, size2 = CUT["via3"][0], CUT["via2"][0]
    for i in range(n3):
        x0 = cx - (n3 * 0.4 - 0.2) / 2 + i * 0.4
        cv.box("via3", x0, cy - size3 / 2, x0 + size3, cy + size3 / 2)
    for i in range(n3):
        x0 = cx - (n3 * 0.4 - 0.2) / 2 + i * 0.4
        cv.box("via2", x0, cy - size2 / 2, x0 + size2, cy + size2 / 2)


def write_gds(built: Built, out: Path) -> Path:
    """Write the cell flat (one level: no black box of own cells in LVS); atomically."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly = built.layout
    top = built.cell
    top.flatten(-1, True)
    # the generators' placement boundaries (one per device) would each redefine the cell's own
    bnd = ly.find_layer(*LAYERS["prbndry"])
    if bnd is not None:
        top.shapes(bnd).clear()
    for c in list(ly.each_cell()):
        if c.cell_index() != top.cell_index() and c.parent_cells() == 0:
            ly.delete_cell(c.cell_index())
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=".tmp_", suffix=".gds")
    os.close(fd)
    try:
        ly.write(tmp)
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
    return out
